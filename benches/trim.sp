* output common-mode trim of the filter
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/aaf.spice

.param vdd=3.3 trim_tail=1 trim_icm=1
.option num_threads=1

* supply, reference sink and static trims
vdd vdd 0 {vdd}
iref ibias 0 20u
vtail0 trim_tail0 0 {vdd*(trim_tail-2*floor(trim_tail/2))}
vtail1 trim_tail1 0 {vdd*floor(trim_tail/2)}
vicm0 trim_icm0 0 {vdd*(trim_icm-2*floor(trim_icm/2))}
vicm1 trim_icm1 0 {vdd*floor(trim_icm/2)}

* the filter with the mixer branch behind a 1 F block and its loads
xdut vdd 0 vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1 aaf
rsp vinp sp 250
csp sp 0 1
rsn vinn sn 250
csn sn 0 1
clp voutp 0 1p
cln voutn 0 1p

.control
* one operating point a pair of codes; the post script takes the reach from the nominal codes 1/1
foreach tail 0 1 2 3
  foreach icm 0 1 2 3
    alterparam trim_tail = $tail
    alterparam trim_icm = $icm
    reset
    op
    let cm_$tail$icm = (v(voutp) + v(voutn)) / 2
    let idd_$tail$icm = -i(vdd) * 1e3
    let tail_vsd_$tail$icm = v(vdd) - v(xdut.tail)
    let drop_$tail$icm = v(vdd) - max(v(voutp), v(voutn))
    print cm_$tail$icm idd_$tail$icm tail_vsd_$tail$icm drop_$tail$icm
  end
end
.endc
.end
