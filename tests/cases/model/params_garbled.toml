# QUAREL model parameters fitted at tt
corner = "tt"

[parameters]
kon_p = 0.025
vth_p = 2.0 V
