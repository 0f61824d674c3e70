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

* rail headroom detector
* PG is pulled low once VRECT falls below 1.3 times VOUT, about 0.33 V of headroom. When the carrier stops at
* full load the rail sags at 2.5 V/us and passes this point 70 to 95 ns before VOUT is 10% low. The VFB
* comparator cannot act in time, and VTRIP itself sags with the reference once the rail is below about 1.45 V.

* rail divider, 13 equal rhigh units, tap 3 units down
xrdiv1 VRECT up1 VSS rhigh w=0.5u l=150u b=0
xrdiv2 up1 up2 VSS rhigh w=0.5u l=150u b=0
xrdiv3 up2 tap VSS rhigh w=0.5u l=150u b=0
xrdiv4 tap low1 VSS rhigh w=0.5u l=150u b=0
xrdiv5 low1 low2 VSS rhigh w=0.5u l=150u b=0
xrdiv6 low2 low3 VSS rhigh w=0.5u l=150u b=0
xrdiv7 low3 low4 VSS rhigh w=0.5u l=150u b=0
xrdiv8 low4 low5 VSS rhigh w=0.5u l=150u b=0
xrdiv9 low5 low6 VSS rhigh w=0.5u l=150u b=0
xrdiv10 low6 low7 VSS rhigh w=0.5u l=150u b=0
xrdiv11 low7 low8 VSS rhigh w=0.5u l=150u b=0
xrdiv12 low8 low9 VSS rhigh w=0.5u l=150u b=0
xrdiv13 low9 VSS VSS rhigh w=0.5u l=150u b=0

* divider speed-up capacitors
* Alone, the 0.9 MOhm tap lags a falling rail by about 30 ns. The upper capacitor balances the lower one plus the
* rhigh substrate and the input gate, so the tap follows VRECT within 7 mV at 2.5 V/us at every corner.
xctap VRECT tap cap_cmim w=19u l=19u
xcbot tap VSS cap_cmim w=8u l=8u

* slow copy of VOUT, 4 MOhm and 1 pF
* A load release at 1.5 V lifts VOUT by up to 28% for about 0.5 us, which would read as lost headroom. The 4 us
* filter keeps PG asserted through it, and it only makes the detector trip earlier when VOUT sags.
xrfilter VOUT filtered VSS rhigh w=0.5u l=1470u b=0
xcfilter filtered VSS cap_cmim w=26u l=26u

* bias, one PBIAS unit into an NMOS diode
xmhb hbias PBIAS VRECT VRECT sg13_hv_pmos w=1u l=8u ng=1
xmhd hbias hbias VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* NMOS pair on the filtered VOUT and the tap
* NMOS inputs, because both inputs sit only a few hundred mV below the rail.
* The tail carries four bias units (2 uA), which sets the response to about 25 ns at tt and 30 ns at ss_cold.
* The short pair keeps the output node small. Its 3 sigma offset is about 1% of the trip ratio.
* The mirror is wide enough to leave the tap-side input 0.25 V of Vds at 1.5 V, ss_cold.
xmht htail hbias VSS VSS sg13_hv_nmos w=8u l=8u ng=1
xmho room filtered htail VSS sg13_hv_nmos w=4u l=1u ng=1
xmhr hdiode tap htail VSS sg13_hv_nmos w=4u l=1u ng=1
xmhpd hdiode hdiode VRECT VRECT sg13_hv_pmos w=2u l=1u ng=1
xmhpo room hdiode VRECT VRECT sg13_hv_pmos w=2u l=1u ng=1

* invert to the dropout flag, quarter-unit sink
xmdp drop room VRECT VRECT sg13_hv_pmos w=1u l=0.5u ng=1
xmdn drop hbias VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1

* pull the decision node low in dropout
xmdrop ngood drop VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* detector hysteresis
* While the flag is set, a sink of about 15 nA pulls the tap down by some 12 mV, so the detector releases 15 to
* 20 mV of VRECT above its trip point.
xmdh tap drop nhold VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
xmdhs nhold hbias VSS VSS sg13_hv_nmos w=0.25u l=50u ng=1

* wire loads
xwire_tail tail VSS cparasitic c=5f
xwire_high nhigh VSS cparasitic c=5f
xwire_diode ndiode VSS cparasitic c=5f
xwire_good ngood VSS cparasitic c=5f
xwire_nbar nbar VSS cparasitic c=3f
xwire_pg PG VSS cparasitic c=10f
xwire_tap tap VSS cparasitic c=3f
xwire_room room VSS cparasitic c=3f
xwire_drop drop VSS cparasitic c=3f

.ends power_good
