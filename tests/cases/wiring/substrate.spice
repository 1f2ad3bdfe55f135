* cm1 over a substrate without a tap, which sign-off ties to node 0 with 1 mohm
.subckt aaf cm1 o1n
X0 cm1__label9xt0 o1n__label4xt0 cap_cmim w=5u l=5u m=1
Rw0 cm1 cm1__label9xt0 28.4559
Rw1 o1n o1n__label4xt0 24.7152
Cw0 cm1__label9xt0 o1n__label4xt0 3e-14
Cw1 cm1__label9xt0 untied_substrate 6e-14
Cw2 o1n__label4xt0 untied_substrate 1e-13
Rsubstrate untied_substrate 0 1m
.ends aaf
