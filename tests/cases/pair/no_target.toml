# Matched rppd pair design without its target

[resistor]
value_ohm = 250.0
width_step_um = 0.1
most_strips = 16

[bench]
corner = "tt"
window_pct = 0.3

[monte_carlo]
seed = 20
pairs = 2000
sizes_um = [[1.0, 4.0], [8.0, 32.0]]
