* Power-good comparator

.subckt power_good VRECT VSS VOUT VFB VTRIP PBIAS PG

* tail, three PBIAS units
xmtail1 tail PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xmtail2 tail PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xmtail3 tail PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1

* input pair
* 100 um2 a side for a 3 sigma offset of a few mV. The bulks sit on the tail to save headroom at 1.5 V.
xmin1 nhigh VFB tail tail sg13_hv_pmos w=20u l=5u ng=2
xmin2 ndiode VTRIP tail tail sg13_hv_pmos w=20u l=5u ng=2

* mirror load, output on the VFB side
xmd1 ndiode ndiode VSS VSS sg13_hv_nmos w=4u l=6u ng=1
xmd2 nhigh ndiode VSS VSS sg13_hv_nmos w=4u l=6u ng=1

* hysteresis
* While PG is high a sink of 1/20 of the mirror joins the output, so PG releases a few mV below the assert point.
xmhyst nhyst ndiode VSS VSS sg13_hv_nmos w=0.2u l=6u ng=1
xmhsw nhigh ngood nhyst VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* gain stage, one PBIAS unit as load
xmgain ngood nhigh VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xmload ngood PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1

* bleed from VOUT
* A weak sink holds the decision node low once the bias stops, so PG never stays asserted in a brown-out.
xmbleed ngood VOUT VSS VSS sg13_hv_nmos w=0.15u l=40u ng=1

* output inverters on VOUT
xmbufp nbar ngood VOUT VOUT sg13_hv_pmos w=0.5u l=0.5u ng=1
xmbufn nbar ngood VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xmoutp PG nbar VOUT VOUT sg13_hv_pmos w=1u l=0.5u ng=1
xmoutn PG nbar VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* wire loads
xwire_tail tail VSS cparasitic c=5f
xwire_high nhigh VSS cparasitic c=5f
xwire_diode ndiode VSS cparasitic c=5f
xwire_good ngood VSS cparasitic c=5f
xwire_nbar nbar VSS cparasitic c=3f
xwire_pg PG VSS cparasitic c=10f

.ends power_good
