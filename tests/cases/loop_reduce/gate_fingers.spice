* case of the loop reduction: two fingers of a load device, each behind its own gate resistor
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
X0 voutp cm2__t0 vdd vdd sg13_hv_pmos ad=0.9253p pd=5.25u as=0.9253p ps=5.25u w=4.87u l=0.5u pre_layout=0
X1 voutp cm2__t1 vdd vdd sg13_hv_pmos ad=0.9253p pd=5.25u as=0.9253p ps=5.25u w=4.87u l=0.5u pre_layout=0
Rw0 cm2__t0 cm2 100
Rw1 cm2__t1 cm2 100
Cw0 cm2__t0 vss 2.5f
Cw1 cm2__t1 vss 1.5f
.ends aaf
