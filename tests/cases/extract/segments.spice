* three rhigh segments in series and one resistor alone, written in the form of a Magic extraction
.subckt bias G A VSS
Rfloat0 net_1 0 1e15
X1 G net_1 VSS rhigh l=42.5u w=0.5u
X2 net_2 net_1 VSS rhigh l=42.5u w=0.5u
X3 net_2 VSS VSS rhigh l=42.5u w=0.5u
X4 A VSS VSS rhigh l=10u w=1u
X5 A G VSS VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
Cw0 net_1 VSS 2e-15
Cw1 net_2 A 1e-15
Cw2 net_1 net_2 3e-15
Cw3 G A 4e-15
.ends bias
