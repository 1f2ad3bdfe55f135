* made-up model cards of a case kit, in the layout of the IHP parameter file
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ rshg          =  '12.5'                      rgo           =  '35.0'
.model sg13g2_hv_nmos_psp_rf pspnqs103va       type          =  +1
+ rshg          =  'rfmode * 99.0'             rgo           =  'rfmode * 35.0'
.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ rshg          =  '33.0'                      rgo           =  '15.0'
.model sg13g2_hv_pmos_psp_rf pspnqs103va       type          =  -1
+ rshg          =  'rfmode * 99.0'             rgo           =  'rfmode * 15.0'
