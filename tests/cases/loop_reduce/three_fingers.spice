* case of the loop reduction: three fingers of an output device with their wiring
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
X0 voutp__t0 cm2__t0 vdd__t0 vdd__t0 sg13_hv_pmos w=4.87u l=0.5u ng=1
X1 voutp__t1 cm2__t1 vdd__t0 vdd__t0 sg13_hv_pmos w=4.87u l=0.5u ng=1
X2 voutp__t2 cm2__t2 vdd__t0 vdd__t0 sg13_hv_pmos w=4.87u l=0.5u ng=1
* drain and gate contacts, one finger each
Rw0 voutp__t0 voutp__n0 12.5
Rw1 voutp__t1 voutp__n1 12.5
Rw2 voutp__t2 voutp__n2 12.5
Rw3 cm2__t0 cm2 30.2
Rw4 cm2__t1 cm2 30.2
Rw5 cm2__t2 cm2 30.2
* a source column shared by the three fingers
Rw6 vdd__t0 vdd 4.1
* drain strap
Rw7 voutp__n0 voutp__n1 0.41
Rw8 voutp__n1 voutp__n2 0.38
* route to the output pin
Rw9 voutp__n2 voutp 2.5
Cw0 voutp__t0 voutp__n2 1.2f
Cw1 voutp__n1 vss 2.4f
Cw2 cm2__t1 voutp__t2 0.5f
.ends aaf
