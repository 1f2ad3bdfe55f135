* o1n has no piece
.subckt aaf cm1 o1n vss
X0 cm1__label9xt0 o1p__label2xt0 vss__label0xt0 rppd l=48.955u w=0.5u b=0 postsim=1
Rw0 cm1 cm1__label9xt0 28.4559
Rw1 o1p o1p__label2xt0 24.7152
Cw0 cm1__label9xt0 o1p__label2xt0 3e-14
Cw1 cm1__label9xt0 vss 6e-14
.ends aaf
