* case of the loop reduction: a wire mesh between the pins of a resistor, a capacitor and the output
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
X0 voutp__t0 zp__t0 vss rppd l=4.265u w=4u b=0
X1 zp voutp__t1 cap_cmim l=18.415u w=18.415u
Rw0 voutp__t0 voutp__n0 12
Rw1 voutp__t1 voutp__n0 7.5
Rw2 voutp__n0 voutp__n1 3.2
Rw3 voutp__n1 voutp 4.4
Rw4 voutp__t1 voutp__n1 25
Rw5 voutp__t0 voutp__t1 140
Rw6 voutp__n1 voutp__n2 0.6
Rw7 voutp__n2 voutp 9
Rw8 zp__t0 zp 31
Cw0 voutp__n0 vss 3.1f
Cw1 voutp__n2 zp 0.7f
.ends aaf
