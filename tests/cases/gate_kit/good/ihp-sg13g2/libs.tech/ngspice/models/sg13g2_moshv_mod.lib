* made-up subcircuits of a case kit, in the layout of the IHP model file
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1
.if (ng == 1)
    Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l
      + ngcon=1
.else
    Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l
      + ngcon=1
.endif
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b
+ w=0.35u l=0.34u ng=1 m=1
    Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp w=w l=l
      + ngcon=2
.ends sg13_hv_pmos
