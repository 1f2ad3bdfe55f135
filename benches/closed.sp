* closed-loop figures of the filter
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

* the filter, with a 0 V source that measures the current entering each input pin
xdut vdd 0 pinp pinn voutp voutn ibias trim_tail0 trim_tail1 trim_icm0 trim_icm1 aaf
vpinp inp pinp 0
vpinn inn pinn 0

* mixer branch behind a 1 F block, noiseless, and the loads
rsp inp sp 250 noisy=0
csp sp 0 1
rsn inn sn 250 noisy=0
csn sn 0 1
clp voutp 0 1p
cln voutn 0 1p

* differential test current into inp and out of inn
iin inn inp dc 0 ac 1

.control
op
let idd_ma = -i(vdd) * 1e3
let headroom_p = v(vdd) - v(voutp)
let headroom_n = v(vdd) - v(voutn)
print idd_ma headroom_p headroom_n

* an output within 0.5 V of vdd is the all-off state, whose figures must fail their rows
if (headroom_p lt 0.5) or (headroom_n lt 0.5)
  echo "closed: an output sits within 0.5 V of vdd, the all-off state, so the figures fail their rows"
  echo "alive = 0"
  echo "idd_ma = 1e9"
  echo "f3db_mhz = 0"
  echo "zin_ohm = 1e9"
  echo "in_pa = 1e9"
  quit 0
end

* transimpedance corner and the impedance of each pin at 5.6 MHz
ac dec 100 1e5 1e8
let transimpedance = mag(v(voutp,voutn))
let relative = transimpedance / transimpedance[0]
meas ac f3db when relative=0.707106781 fall=1
let f3db_mhz = f3db / 1e6
let zp = mag(v(pinp) / i(vpinp))
let zn = mag(v(pinn) / i(vpinn))
meas ac zin_p find zp at=5.6e6
meas ac zin_n find zn at=5.6e6
let zin_ohm = max(zin_p, zin_n)
print f3db_mhz zin_ohm

* per-node noise: the floating source sees half the per-node PSD
noise v(voutp,voutn) iin lin 500 1e5 5.6e6
setplot noise1
wrdata closed_noise.txt inoise_spectrum
let in_pa = sqrt(2 * mean(inoise_spectrum^2)) * 1e12
print in_pa
.endc
.end
