* Rail limiter

.subckt limiter VRECT VSS VREF PBIAS

* sense network
* The tap takes 0.234 of the rail plus 0.45 of an NMOS diode voltage. VREF rises at ss and cold
* about as much as the diode does, so the threshold stays within 2.48 to 2.62 V over the corners.
xrtop VRECT tap VSS rhigh w=0.5u l=3086u b=0
xrdiode tap nd VSS rhigh w=0.5u l=1604u b=0
xrbot tap VSS VSS rhigh w=0.5u l=2282u b=0
xmdiode nd nd VSS VSS sg13_hv_nmos w=1u l=10u ng=1

* speed-up capacitors
* They divide a rail step from VSS to the tap's value at the threshold (0.35, counting the input gate),
* so the tap is right during start-up, before the diode term has settled through about 2 MOhm.
xctop VRECT tap cap_cmim w=14u l=14u
xcbot tap VSS cap_cmim w=12u l=12u

* comparator against VREF
xmtail tail PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
* The pair runs in weak inversion, so the VREF side is nearly off at 2.0 V and the output stage draws little.
xmin1 d1 tap tail tail sg13_hv_pmos w=16u l=2u ng=2
xmin2 d2 VREF tail tail sg13_hv_pmos w=16u l=2u ng=2
xmd1 d1 d1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xmd2 d2 d2 VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* output mirrors
* The gate is pulled up and down at twice the input current. Only the conducting
* side feeds the gate, so the stage draws almost nothing while the rail is low.
xmup d3 d2 VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xmpd d3 d3 VRECT VRECT sg13_hv_pmos w=4u l=1u ng=1
xmpu gate d3 VRECT VRECT sg13_hv_pmos w=8u l=1u ng=2
xmdn gate d1 VSS VSS sg13_hv_nmos w=4u l=2u ng=2

* start-up hold
* The kick capacitor lifts the gate to about a third of a rising rail, so the shunt clamps the rail
* (about 1.7 V at tt and 1.2 times the minimum drive) until PBIAS carries current and the comparator takes over.
* The rhigh return lets the gate fall to VSS when there is no bias.
xckick VRECT gate cap_cmim w=15u l=15u
xrgate gate VSS VSS rhigh w=0.5u l=7000u b=0

* shunt
* Sized to sink about 3 mA at ss and 0 C with the gate held by the kick alone.
xmshunt VRECT gate VSS VSS sg13_hv_nmos w=300u l=0.45u ng=30

* wire loads
xwtap tap VSS cparasitic c=3f
xwgate gate VSS cparasitic c=5f
xwtail tail VSS cparasitic c=2f

.ends limiter
