* case of the closed bench: outputs at vdd, the all-off state
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
* supply draw of 2 mA and a 20 uA path for the reference sink
rsupply vdd vss 1.65k
rref vdd ibias 50k
* output common mode at 1.65 V
vcm mid vdd 0
* feedback network
rfp voutp vinn 2.5k
cfp voutp vinn 7.2p
rfn voutn vinp 2.5k
cfn voutn vinp 7.2p
ep voutp mid vinp vinn 50
en voutn mid vinn vinp 50
.ends aaf
