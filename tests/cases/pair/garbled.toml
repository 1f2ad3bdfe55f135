# Matched rppd pair design, cut short while it was written

[resistor]
value_ohm = = 250.0
width_step_um = 0.1
