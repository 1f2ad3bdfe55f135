* ideal single-pole amplifier with the ports of aaf and Rf alone as its network

* one half of the input stage, gm of 1 mS into 100 kohm || 3 pF
.subckt half drain gate source bulk
gstage source drain gate source 1m
rstage drain source 100k noisy=0
cstage drain source 3p
.ends

.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
xM1 xp vinp vss vss half
xM2 xn vinn vss vss half
ep voutp vss xp xn 0.5
en voutn vss xn xp 0.5
rfp voutp vinn 2.5k
rfn voutn vinp 2.5k
rbias ibias vdd 10k noisy=0
.ends
