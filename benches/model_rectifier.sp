QUAREL rectifier for the model fit
* Rectifier alone on the link at one drive and one DC load, from a rail preset near its settled value.
.include benches/link.spice

* link and rectifier, sensed at both coil ends and at the rail pin
xlink link_p link_n link drive={drive} ton=0 trise=20n
vsense_p link_p rfp 0
vsense_n link_n rfn 0
xrect rfp rfn rect_out 0 rectifier
vsense_rect rect_out vrect 0

* reservoir and load
* The load rises with the carrier, which keeps the rail from dipping far while the coil builds up.
creservoir vrect 0 200p
iload vrect 0 pwl(0 0 0.4u {iload})
.ic v(vrect)={vrect_start}

* gate presets
* Each gate settles through its 1 MOhm return in over a microsecond, so the gates start at their settled means,
* about 0.14 and 0.16 of the coil's peak-to-peak swing off their rails.
.ic v(xrect.gn1)={0.14*(vrect_start + 0.45)} v(xrect.gn2)={0.14*(vrect_start + 0.45)}
.ic v(xrect.gp1)={vrect_start - 0.16*(vrect_start + 0.45)} v(xrect.gp2)={vrect_start - 0.16*(vrect_start + 0.45)}

* keep the last 0.5 us, 50 whole carrier cycles
.tran 0.05n {tstop} {tstop - 0.5u} 0.05n

.control
option method=gear reltol=1e-4
save v(rfp) v(rfn) v(vrect) i(vsense_p) i(vsense_n) i(vsense_rect)
run
set wr_singlescale
set wr_vecnames
wrdata model_rectifier.dat v(rfp) v(rfn) i(vsense_p) i(vsense_n) v(vrect) i(vsense_rect)
echo "model_rectifier: record written"
.endc
.end
