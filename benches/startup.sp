* start-up of the filter
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/aaf.spice

.param vdd=3.0 trim_tail=0 trim_icm=0
.option num_threads=1

* ramp = 1 raises vdd from 0 in 10 us with the reference flowing. late = 1 raises vdd the same way with the
* reference at zero, lets the block sit unbiased at full vdd, and raises the reference from 30 to 40 us.
.param ramp=0 late=0
.param rail={vdd*(1-ramp-late)} reference={20u*(1-late)}
vdd vdd 0 pwl(0 {rail} 10u {vdd})
iref ibias 0 pwl(0 {reference} 30u {reference} 40u 20u)

* static trims tied to the rail, which ramp with it
vtail0 trim_tail0 0 pwl(0 {rail*(trim_tail-2*floor(trim_tail/2))} 10u {vdd*(trim_tail-2*floor(trim_tail/2))})
vtail1 trim_tail1 0 pwl(0 {rail*floor(trim_tail/2)} 10u {vdd*floor(trim_tail/2)})
vicm0 trim_icm0 0 pwl(0 {rail*(trim_icm-2*floor(trim_icm/2))} 10u {vdd*(trim_icm-2*floor(trim_icm/2))})
vicm1 trim_icm1 0 pwl(0 {rail*floor(trim_icm/2)} 10u {vdd*floor(trim_icm/2)})

* the filter, with the mixer branch coupled through 10 pF so that the inputs can charge within the ramp
xdut vdd 0 vinp vinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1 aaf
rsp vinp sp 250
csp sp 0 10p
rsn vinn sn 250
csn sn 0 10p
clp voutp 0 1p
cln voutn 0 1p

* sized voltages for the reference point
.nodeset v(voutp)={vdd-1.1} v(voutn)={vdd-1.1} v(vinp)={vdd-1.1} v(vinn)={vdd-1.1}

.control
* reference point
op
let ref_idd_ma = -i(vdd) * 1e3
let ref_outp = v(voutp)
let ref_outn = v(voutn)
let ref_tail = v(xdut.tail)
print ref_idd_ma ref_outp ref_outn ref_tail
set ref_outp = "$&ref_outp"
set ref_outn = "$&ref_outn"
set ref_tail = "$&ref_tail"
set alive = 1
if (v(vdd) - ref_outp lt 0.5) or (v(vdd) - ref_outn lt 0.5)
  echo "startup: the reference point has an output within 0.5 V of vdd, so no case can settle on it"
  set alive = 0
end

* supply ramp with the reference flowing, judged 20 us after the ramp
alterparam ramp=1
reset
tran 20n 30u
let last = length(time) - 1
let ramp_error = max(abs(v(voutp)[last] - $ref_outp), abs(v(voutn)[last] - $ref_outn))
let ramp_error = max(ramp_error, abs(v(xdut.tail)[last] - $ref_tail))
print ramp_error
set ramp_error = "$&ramp_error"

* reference arriving after vdd has settled, judged 20 us after it reaches 20 uA
alterparam ramp=0
alterparam late=1
reset
tran 20n 60u
let last = length(time) - 1
let late_error = max(abs(v(voutp)[last] - $ref_outp), abs(v(voutn)[last] - $ref_outn))
let late_error = max(late_error, abs(v(xdut.tail)[last] - $ref_tail))
print late_error

* each case settles within 20 mV of a reference point that is alive
let settled_ramp = ($ramp_error le 0.02) * $alive
let settled_late = (late_error le 0.02) * $alive
let settled = settled_ramp * settled_late
print settled_ramp settled_late settled
.endc
.end
