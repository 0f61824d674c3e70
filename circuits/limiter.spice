* Rail limiter

.subckt limiter VRECT VSS VREF PBIAS

* sense network
* The tap takes 0.256 of the rail plus 0.45 of an NMOS diode voltage. VREF rises at ss and cold
* about as much as the diode does, so the threshold stays within 2.28 to 2.40 V over the corners.
* The threshold sits near 2.33 V so that the rail plus the rectifier's conduction drop stays near 2.8 V.
xrtop VRECT tap VSS rhigh w=0.5u l=2878u b=0
xrdiode tap nd VSS rhigh w=0.5u l=1645u b=0
xrbot tap VSS VSS rhigh w=0.5u l=2490u b=0
xmdiode nd nd VSS VSS sg13_hv_nmos w=1u l=10u ng=1

* speed-up capacitors
* They divide a rail step from VSS to about the tap's value at the threshold (0.38, counting the input gate),
* so the tap is right during start-up, before the diode term has settled through about 2 MOhm.
xctop VRECT tap cap_cmim w=15u l=15u
xcbot tap VSS cap_cmim w=12u l=12u

* comparator against VREF
xmtail tail PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
* The pair runs in weak inversion, so the VREF side carries little at 2.0 V and the output stage draws little.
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
xmdn gate dnf VSS VSS sg13_hv_nmos w=4u l=2u ng=2

* pull-down delay
* The pull-down mirror sees its input through about 0.4 us of RC, so a rising pull-down current needs about
* a microsecond to take hold. VREF overshoots to about 1.0 V for the first microsecond of a start, and a
* prompt pull-down read that as a low rail and let the rail run to 2.9 V at twice the minimum drive.
* The DC balance of the mirrors, and so the threshold, does not change.
xrdnf d1 dnf VSS rhigh w=0.5u l=400u b=0
xcdnf dnf VSS cap_cmim w=16u l=16u

* start-up hold
* The kick capacitor lifts the gate to about a third of a rising rail, so the shunt clamps the rail
* (about 1.8 V at tt and 1.2 times the minimum drive) until PBIAS carries current and the comparator takes over.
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
xwdnf dnf VSS cparasitic c=2f

.ends limiter
