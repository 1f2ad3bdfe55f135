* case of the loop bench: ideal amplifier A(s) = (900 + 100 (1 + s/p2))/((1 + s/p1)(1 + s/p2)), p1 = 2pi 100 kHz, p2 = 2pi 20 MHz
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1 cut_vinp cut_vinn cut_cm1 cut_cm2 cm1 cm2
* supply draw of 2 mA and a 20 uA path for the reference sink
rsupply vdd vss 1.65k
rref vdd ibias 50k
* output common mode at 1.65 V
vcm mid vss 1.65
* feedback network
rfp voutp vinn 2.5k
rfn voutn vinp 2.5k
* the common-mode cuts see no loop
rcm1 cm1 vss 1meg
rcm1g cut_cm1 vss 1meg
rcm2 cm2 vss 1meg
rcm2g cut_cm2 vss 1meg
* the gate side of the differential cut is held only by its gates
rgp cut_vinp mid 1g
rgn cut_vinn mid 1g
g1 mid n1 cut_vinp cut_vinn 1m
r1 n1 mid 1k
c1 n1 mid 1.59155e-09
g2 mid n2 n1 mid 1m
r2 n2 mid 1k
c2 n2 mid 7.95775e-12
esum sum mid n2 mid 900
rsum sum mid 1g
esum2 sum2 sum n1 mid 100
rsum2 sum2 mid 1g
ep voutp mid sum2 mid 0.5
en voutn mid mid sum2 0.5
.ends aaf
