* case of the loop reduction: two fingers on either side of a shared drain column
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
X0 voutp__t0 cm2 vdd__t0 vdd sg13_hv_pmos ad=0.9253p pd=5.25u as=0.9253p ps=5.25u w=4.87u l=0.5u pre_layout=0
X1 vdd__t1 cm2 voutp__t0 vdd sg13_hv_pmos ad=0.9253p pd=5.25u as=0.9253p ps=5.25u w=4.87u l=0.5u pre_layout=0
Rw0 voutp__t0 voutp 10
Rw1 vdd__t0 vdd 20
Rw2 vdd__t1 vdd 20
.ends aaf
