# wiring budget of the test netlists, in pF
[wiring]
cm1 = 0.10
o1n = 0.20
