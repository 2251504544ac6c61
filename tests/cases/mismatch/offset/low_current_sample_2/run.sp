* run at low_current, 1.08 V, 85 C
.option seed=2 method=gear reltol=1e-4
