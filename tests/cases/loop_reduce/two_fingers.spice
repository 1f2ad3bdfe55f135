* case of the loop reduction: two fingers of one input device on the same nets
.subckt aaf vdd vss vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1
X0 o1p vinp tail tail sg13_hv_pmos ad=0.9158p pd=5.2u as=0.9158p ps=5.2u w=4.82u l=0.5u pre_layout=0
X1 o1p vinp tail tail sg13_hv_pmos ad=0.9158p pd=5.2u as=0.9158p ps=5.2u w=4.82u l=0.5u pre_layout=0
.ends aaf
