* Bias reference

.subckt reference VRECT VSS VREF VSET VTRIP PBIAS

* core PMOS mirror
* Wide devices keep the core in moderate inversion so that the cascodes fit at 1.5 V, ss, 0 C.
* The pair carries most of the random error of VREF, so each device keeps 64 um2. Every mirror device
* shares the 4 um length, because a shorter output device would shift the ratio.
xmp1 pa pgate VRECT VRECT sg13_hv_pmos w=16u l=4u ng=2
xmp2 pb pgate VRECT VRECT sg13_hv_pmos w=16u l=4u ng=2
xmpc1 ngate vbp pa VRECT sg13_hv_pmos w=20u l=1u ng=2
xmpc2 pgate vbp pb VRECT sg13_hv_pmos w=20u l=1u ng=2

* core NMOS pair, ratio 1 to 8
* The input device keeps 100 um2 for matching. The ratio of 8 comes from a shorter partner, which
* halves the gate load on ngate and raises the PTAT step by half, so mismatch is no worse than at 1 to 4.
xmn1 na ngate VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xmn2 nb ngate ns VSS sg13_hv_nmos w=40u l=5u ng=4
xmnc1 ngate vbn na VSS sg13_hv_nmos w=10u l=2u ng=1
xmnc2 pgate vbn nb VSS sg13_hv_nmos w=10u l=2u ng=1
xrs ns VSS VSS rppd w=1u l=640u b=0

* output branch
xmp3 pc pgate VRECT VRECT sg13_hv_pmos w=32u l=4u ng=4
xmpc3 VREF vbp pc VRECT sg13_hv_pmos w=40u l=1u ng=4
xro VREF nd VSS rppd w=1u l=800u b=0
xmnd nd nd VSS VSS sg13_hv_nmos w=10u l=10u ng=1

* NMOS cascode bias
xmp4 pd pgate VRECT VRECT sg13_hv_pmos w=8u l=4u ng=1
xmpc4 vbn vbp pd VRECT sg13_hv_pmos w=10u l=1u ng=1
xmnb vbn vbn nbn VSS sg13_hv_nmos w=5u l=2u ng=1
xrbn nbn VSS VSS rhigh w=1u l=700u b=0

* PMOS cascode bias
* The return is a resistor, not a mirror, so that the cascodes conduct before the core has started.
xrbp VRECT npb VSS rhigh w=1u l=700u b=0
xmpb vbp vbp npb VRECT sg13_hv_pmos w=10u l=1u ng=1
xrbp2 vbp VSS VSS rhigh w=1u l=1400u b=0

* PBIAS diode, one unit at unit density
xmn6 ne ngate VSS VSS sg13_hv_nmos w=10u l=10u ng=1
xmnc6 PBIAS vbn ne VSS sg13_hv_nmos w=10u l=2u ng=1
xmpu PBIAS PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1

* start-up leg
* The pull-up is long so that it wastes well under 0.1 uA at 2 V once the core runs.
* The pull-down sinks several uA during the rail ramp, and the wide release devices drop it as soon as ngate rises.
* The release needs vbn as well as ngate, because ngate can float high with no core current while vbn,
* fed from the core through mp4 into a diode and resistor, sits at 0 V whenever the core carries no current.
xmsu start VSS VRECT VRECT sg13_hv_pmos w=0.15u l=60u ng=1
xmsd start ngate nsd VSS sg13_hv_nmos w=20u l=1u ng=1
xmsdc nsd vbn VSS VSS sg13_hv_nmos w=20u l=1u ng=1
xms1 pgate start nsr VSS sg13_hv_nmos w=4u l=1u ng=1
xrsr nsr VSS VSS rhigh w=1u l=120u b=0
* Kick the start node from the rail ramp, because the pull-up alone takes microseconds.
xcst VRECT start cap_cmim w=7u l=7u

* VSET and VTRIP divider, 40 equal rhigh units
* Every unit is 158 um by 0.5 um. The VSET tap sits 20 units down and VTRIP one unit lower.
* Narrow units cut the substrate capacitance of the string to a third, because its charge is drawn from VREF
* through 9 MOhm and otherwise leaves a tail of microseconds on VREF.
xrd1 VREF dt1 VSS rhigh w=0.5u l=158u b=0
xrd2 dt1 dt2 VSS rhigh w=0.5u l=158u b=0
xrd3 dt2 dt3 VSS rhigh w=0.5u l=158u b=0
xrd4 dt3 dt4 VSS rhigh w=0.5u l=158u b=0
xrd5 dt4 dt5 VSS rhigh w=0.5u l=158u b=0
xrd6 dt5 dt6 VSS rhigh w=0.5u l=158u b=0
xrd7 dt6 dt7 VSS rhigh w=0.5u l=158u b=0
xrd8 dt7 dt8 VSS rhigh w=0.5u l=158u b=0
xrd9 dt8 dt9 VSS rhigh w=0.5u l=158u b=0
xrd10 dt9 dt10 VSS rhigh w=0.5u l=158u b=0
xrd11 dt10 dt11 VSS rhigh w=0.5u l=158u b=0
xrd12 dt11 dt12 VSS rhigh w=0.5u l=158u b=0
xrd13 dt12 dt13 VSS rhigh w=0.5u l=158u b=0
xrd14 dt13 dt14 VSS rhigh w=0.5u l=158u b=0
xrd15 dt14 dt15 VSS rhigh w=0.5u l=158u b=0
xrd16 dt15 dt16 VSS rhigh w=0.5u l=158u b=0
xrd17 dt16 dt17 VSS rhigh w=0.5u l=158u b=0
xrd18 dt17 dt18 VSS rhigh w=0.5u l=158u b=0
xrd19 dt18 dt19 VSS rhigh w=0.5u l=158u b=0
xrd20 dt19 vdiv VSS rhigh w=0.5u l=158u b=0
xrd21 vdiv VTRIP VSS rhigh w=0.5u l=158u b=0
xrd22 VTRIP db1 VSS rhigh w=0.5u l=158u b=0
xrd23 db1 db2 VSS rhigh w=0.5u l=158u b=0
xrd24 db2 db3 VSS rhigh w=0.5u l=158u b=0
xrd25 db3 db4 VSS rhigh w=0.5u l=158u b=0
xrd26 db4 db5 VSS rhigh w=0.5u l=158u b=0
xrd27 db5 db6 VSS rhigh w=0.5u l=158u b=0
xrd28 db6 db7 VSS rhigh w=0.5u l=158u b=0
xrd29 db7 db8 VSS rhigh w=0.5u l=158u b=0
xrd30 db8 db9 VSS rhigh w=0.5u l=158u b=0
xrd31 db9 db10 VSS rhigh w=0.5u l=158u b=0
xrd32 db10 db11 VSS rhigh w=0.5u l=158u b=0
xrd33 db11 db12 VSS rhigh w=0.5u l=158u b=0
xrd34 db12 db13 VSS rhigh w=0.5u l=158u b=0
xrd35 db13 db14 VSS rhigh w=0.5u l=158u b=0
xrd36 db14 db15 VSS rhigh w=0.5u l=158u b=0
xrd37 db15 db16 VSS rhigh w=0.5u l=158u b=0
xrd38 db16 db17 VSS rhigh w=0.5u l=158u b=0
xrd39 db17 db18 VSS rhigh w=0.5u l=158u b=0
xrd40 db18 VSS VSS rhigh w=0.5u l=158u b=0

* divider speed-up network
* The upper half copies the soft-start branch, so the tap stays at half of VREF at every frequency and keeps no charge that the 4.5 MOhm divider would drain over tens of microseconds.
* The upper capacitor balances the lower one plus the substrate capacitance of the rhigh units and the gates on VSET and VTRIP. It was set from the step run at the three corners.
xctop VREF vdiv cap_cmim w=7u l=7u
xrfu VREF nsoft VSS rhigh w=1u l=201u b=0
xcfu nsoft vdiv cap_cmim w=25u l=25u
xcbot vdiv VSS cap_cmim w=11u l=11u

* VSET soft-start, about 0.4 us at ss_cold
* A small capacitor behind a large resistor keeps the load on VREF low, because the upper half copies this pair.
xrf vdiv VSET VSS rhigh w=1u l=201u b=0
xcf VSET VSS cap_cmim w=25u l=25u

* wire loads
xw1 pgate VSS cparasitic c=5f
xw2 ngate VSS cparasitic c=5f
xw3 vbp VSS cparasitic c=3f
xw4 vbn VSS cparasitic c=3f
xw5 VREF VSS cparasitic c=5f
xw6 PBIAS VSS cparasitic c=5f
xw7 VSET VSS cparasitic c=3f
xw8 VTRIP VSS cparasitic c=3f
xw9 vdiv VSS cparasitic c=3f

.ends reference
