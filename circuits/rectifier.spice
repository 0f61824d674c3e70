* Cross-coupled rectifier

.subckt rectifier RFP RFN VRECT VSS

* Main switches
* Wide switches with a small gate swing conduct only near the coil peaks, which keeps crowbar current low at the crossings.
xmn1 RFP GN1 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=32
xmn2 RFN GN2 VSS VSS sg13_hv_nmos w=160u l=0.45u ng=32
xmp1 RFP GP1 VRECT VRECT sg13_hv_pmos w=480u l=0.4u ng=96
xmp2 RFN GP2 VRECT VRECT sg13_hv_pmos w=480u l=0.4u ng=96

* NMOS gate coupling
* Coupling (1.4 pF) against the shunt capacitor (2.4 pF) and the gate gives about 0.35 of the coil swing.
* A larger swing turns both pairs on at the crossings and halves the efficiency.
xccn1 RFN GN1 cap_cmim w=31u l=31u
xccn2 RFP GN2 cap_cmim w=31u l=31u
xcdn1 GN1 VSS cap_cmim w=40u l=40u
xcdn2 GN2 VSS cap_cmim w=40u l=40u

* NMOS gate return and restore
* rhigh of about 1 MOhm holds both gates at VSS with no carrier, so the pair draws no current.
* Each clamp pulls its gate to VSS while the opposite gate is high, so the low level sits at VSS.
xrn1 GN1 VSS VSS rhigh w=0.5u l=340u b=0
xrn2 GN2 VSS VSS rhigh w=0.5u l=340u b=0
xkn1 GN1 GN2 VSS VSS sg13_hv_nmos w=10u l=0.45u
xkn2 GN2 GN1 VSS VSS sg13_hv_nmos w=10u l=0.45u

* PMOS gate coupling
xccp1 RFN GP1 cap_cmim w=40u l=40u
xccp2 RFP GP2 cap_cmim w=40u l=40u
xcdp1 VRECT GP1 cap_cmim w=50u l=50u
xcdp2 VRECT GP2 cap_cmim w=50u l=50u

* PMOS gate return and restore
xrp1 GP1 VRECT VSS rhigh w=0.5u l=340u b=0
xrp2 GP2 VRECT VSS rhigh w=0.5u l=340u b=0
xkp1 GP1 GP2 VRECT VRECT sg13_hv_pmos w=10u l=0.4u
xkp2 GP2 GP1 VRECT VRECT sg13_hv_pmos w=10u l=0.4u

.ends rectifier
