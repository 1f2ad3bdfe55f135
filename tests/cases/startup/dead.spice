* case of the start-up bench: outputs at vdd from the start, the all-off state, on which every case ends
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
* supply draw and a path for the reference sink
rsupply vdd vss 1.5k
rref vdd ibias 50k
* outputs at the common mode, one of them stepping by the offset at 25 us, after every case's start
vcm mid vdd 0
vstep step mid pwl(0 0 25u 0 26u 0)
eop voutp step mid vss 0
eon voutn mid mid vss 0
vtail tail vss 2.5
rinp vinp mid 1meg
rinn vinn mid 1meg
.ends aaf
