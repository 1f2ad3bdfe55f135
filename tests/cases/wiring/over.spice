* cm1 at 0.1001 pF, just past its budget
.subckt aaf cm1 o1n vss
X0 cm1__label9xt0 o1n__label4xt0 vss__label0xt0 rppd l=48.955u w=0.5u b=0 postsim=1
Rw0 cm1 cm1__label9xn0 0.111233
Rw1 cm1__label9xn0 cm1__label9xt0 28.4559
Rw2 o1n o1n__label4xt0 24.7152
Cw0 cm1__label9xn0 net_n24_48_28_645 1.01e-14
Cw1 cm1__label9xn0 o1n__label4xt0 2e-14
Cw2 cm1__label9xt0 vss 7e-14
Cw3 o1n__label4xt0 vss 1e-13
Rfloat0 net_n24_48_28_645 0 1e15
.ends aaf
