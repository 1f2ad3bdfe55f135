# a design file without its [wiring] table
[fingers]
width_um = 5.0
