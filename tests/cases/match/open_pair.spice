* case pair whose resistor B is open, so the bench must refuse it
.subckt rpair a1 a2 b1 b2 vss
ra a1 a2 250
rb b1 vss 1e15
.ends
