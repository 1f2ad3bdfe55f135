* supply rejection and offset of the filter
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/aaf.spice

.param vdd=3.3 trim_tail=1 trim_icm=1
.option num_threads=1

* supply with an AC port, reference sink and static trims
vdd vdd 0 dc {vdd} ac 0
iref ibias 0 20u
vtail0 trim_tail0 0 {vdd*(trim_tail-2*floor(trim_tail/2))}
vtail1 trim_tail1 0 {vdd*floor(trim_tail/2)}
vicm0 trim_icm0 0 {vdd*(trim_icm-2*floor(trim_icm/2))}
vicm1 trim_icm1 0 {vdd*floor(trim_icm/2)}

* the filter, driven by a differential voltage source behind 250 ohm and a 1 F block on each side
xdut vdd 0 vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1 aaf
rsp vinp sp 250
csp sp mp 1
vsp mp 0 dc 0 ac 0
rsn vinn sn 250
csn sn mn 1
vsn mn 0 dc 0 ac 0
clp voutp 0 1p
cln voutn 0 1p

.control
op
let idd_ma = -i(vdd) * 1e3
let drop = v(vdd) - max(v(voutp), v(voutn))
print idd_ma drop

* an output within 0.5 V of vdd is the all-off state, whose figures must fail their rows
if drop lt 0.5
  echo "mc: an output sits within 0.5 V of vdd, the all-off state, so the figures fail their rows"
  echo "alive = 0"
  echo "psrr_db = 0"
  echo "offset_mv = 1e9"
  quit 0
end

* offset at the OTA's input: at DC the 1 F blocks leave Rf as the only path, so the filter follows the offset
let offset_mv = (v(voutp) - v(voutn)) * 1e3
print offset_mv

* signal gain, dimensionless, from the differential source to the differential output at 1 MHz
alter vsp ac = 0.5
alter vsn ac = -0.5
ac lin 1 1meg 1meg
let signal_gain = mag(v(voutp) - v(voutn))
print signal_gain
set signal_gain = "$&signal_gain"

* supply gain from 1 V on vdd; a floor of 1 uV/V keeps a sample without mismatch finite, at about 140 dB
alter vsp ac = 0
alter vsn ac = 0
alter vdd ac = 1
ac lin 1 1meg 1meg
let supply_gain = mag(v(voutp) - v(voutn))
let supply_floor = max(supply_gain, 1e-6)
let psrr_db = 20 * log10($signal_gain / supply_floor)
print supply_gain psrr_db
.endc
.end
