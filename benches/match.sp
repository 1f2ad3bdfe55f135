* rppd pair mismatch
.lib cornerRES.lib res_typ_mismatch
.include ../build/netlist/rpair.spice

.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd a2 vdd b2 0 rpair
va a2 0 0
vb b2 0 0

.control
op

* relative difference of the two resistances, from their currents at one voltage
let window = 0.3
let ia = i(va)
let ib = i(vb)
if (ia le 0) or (ib le 0)
  echo "match: a resistor carries no current, so the pair cannot be judged"
  quit 1
end
let mismatch_pct = 200 * (ib - ia) / (ia + ib)
let within = abs(mismatch_pct) le window
print mismatch_pct within
.endc
.end
