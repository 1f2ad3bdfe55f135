* cm1 meets its neighbours largest first, o1n meets its own smallest first
.subckt aaf cm1 o1n o1p voutp voutn vss
X0 cm1__label9xn0 o1n__label4xt0 vss__label0xt0 rppd l=48.955u w=0.5u b=0 postsim=1
Rw0 cm1 cm1__label9xn0 0.111233
Rw1 o1n o1n__label4xt0 24.7152
Cw0 o1n__label4xt0 voutp__label5xt0 1e-14
Cw1 cm1__label9xn0 o1n__label4xt0 3e-14
Cw2 cm1__label9xn0 o1p__label2xt0 1e-14
Cw3 cm1__label9xn0 net_n24_48_30_145 5e-15
Cw4 cm1__label9xn0 net_n24_48_28_645 2e-15
Cw5 cm1__label9xn0 vss 4e-14
Cw6 o1n__label4xt0 voutn__label7xt0 4e-14
Cw7 o1n__label4xt0 vss 5e-14
Rfloat0 net_n24_48_28_645 0 1e15
Rfloat1 net_n24_48_30_145 0 1e15
.ends aaf
