# QUAREL model parameters with no corner named
[parameters]
kon_p = 0.025
vth_p = 2.0
beta_p = 2.0
kon_n = 0.034
vth_n = 2.25
beta_n = 1.65
vsmooth = 0.3
gleak = 2e-06
cin = 1.25e-12
vtarget = 1.098
rout = 1.4
rdrop = 310
iq = 8e-06
funity = 210000
