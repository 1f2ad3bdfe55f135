* case of the loop bench: outputs at vdd, the all-off state
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1 cut_vinp cut_vinn cut_cm1 cut_cm2 cm1 cm2
* supply draw of 2 mA and a 20 uA path for the reference sink
rsupply vdd vss 1.65k
rref vdd ibias 50k
* output common mode at 1.65 V
vcm mid vdd 0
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
ep voutp mid cut_vinp cut_vinn 500
en voutn mid cut_vinn cut_vinp 500
.ends aaf
