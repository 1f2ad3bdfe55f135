# Matched rppd pair design whose two Monte Carlo sizes share 1/w + 1/l

[resistor]
value_ohm = 250.0
width_step_um = 0.1
most_strips = 16

[bench]
corner = "tt"
window_pct = 0.3

[target]
sigma_pct = 0.12
pass_probability = 0.99

[monte_carlo]
seed = 20
pairs = 2000
sizes_um = [[2.0, 8.0], [8.0, 2.0]]
