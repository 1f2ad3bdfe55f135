* case of the closed bench: integrating OTA of 270 MHz around 2.5 kohm and 8.6 pF
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
* supply draw of 2 mA and a 20 uA path for the reference sink
rsupply vdd vss 1.65k
rref vdd ibias 50k
* output common mode at 1.65 V
vcm mid vss 1.65
* feedback network
rfp voutp vinn 2.5k
cfp voutp vinn 8.6p
rfn voutn vinp 2.5k
cfn voutn vinp 8.6p
g1 mid n1 vinp vinn 1m
c1 n1 mid 5.89463e-13
r1 n1 mid 1e12
ep voutp mid n1 mid 0.5
en voutn mid mid n1 0.5
.ends aaf
