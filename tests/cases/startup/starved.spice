* case of the start-up bench: outputs at the common mode but a supply current of 10 uA
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
* supply draw and a path for the reference sink
rsupply vdd vss 300k
rref vdd ibias 50k
* outputs at the common mode, one of them stepping by the offset at 25 us, after every case's start
vcm mid vss 1.65
vstep step mid pwl(0 0 25u 0 26u 0)
eop voutp step mid vss 0
eon voutn mid mid vss 0
vtail tail vss 2.5
rinp vinp mid 1meg
rinn vinn mid 1meg
.ends aaf
