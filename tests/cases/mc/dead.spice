* case of the Monte Carlo bench: outputs at vdd, the all-off state
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
* supply draw of 2.2 mA and a 20 uA path for the reference sink
rsupply vdd vss 1.5k
rref vdd ibias 50k
* output common mode at 1.65 V
vcm mid vdd 0
* feedback network without Cf, so that the signal gain is Rf/Rs at any frequency
rfp voutp vinn 2.5k
rfn voutn vinp 2.5k
* an ideal amplifier of 1e5 whose p input sees vdd/3300 in series: 1 mV at 3.3 V
evx vpx vinp vdd vss 3.0303030303e-4
ep voutp mid vpx vinn 5e4
en voutn mid vinn vpx 5e4
.ends aaf
