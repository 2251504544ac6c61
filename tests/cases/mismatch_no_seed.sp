* run at tt, 1.2 V, 27 C
.option method=gear reltol=1e-4
