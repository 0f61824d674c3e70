[[spec]]
name = "minimum_drive"
figure = "chain_minimum.vrect_v"
min = 1.5
max = 1.55
corners = ["tt"]

[[spec]]
name = "rectifier_efficiency_stretch"
figure = "efficiency.eta_pct"
min = 65
stretch = true
