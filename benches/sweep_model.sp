QUAREL model on the link for the received-power sweep
* Verilog-A model of the macro at one drive and one load, sensed at both coil ends, from a rail preset.
.include benches/link.spice

* fitted model, instance nquarel on rfp rfn vrect vout pg and ground
* The sweep bench writes this file in the run folder, with the line that loads build/model/quarel.osdi.
.include quarel_model.spice

* link, sensed at both coil ends
xlink link_p link_n link drive={drive} ton=0 trise=1n
vsense_p link_p rfp 0
vsense_n link_n rfn 0

* off-macro parts
creservoir vrect 0 200p
cload vout 0 100p
iload vout 0 {iload}
.ic v(vrect)={vrect_start}

* keep the last 0.3 us, 30 whole carrier cycles
* At light load the rail holds the peak of the link's start-up beat and then settles with a time constant of
* about 1.5 us, so each run lasts 8 us. Steps and method are those of the model bench, because the tank of Q 40
* loses amplitude at 0.1 ns steps.
.tran 0.02n 8u 7.7u 0.02n

.control
option method=trap reltol=1e-4
save v(rfp) v(rfn) i(vsense_p) i(vsense_n) v(vrect) v(vout) v(pg)
run
set wr_singlescale
set wr_vecnames
wrdata sweep_model.dat v(rfp) v(rfn) i(vsense_p) i(vsense_n) v(vrect) v(vout) v(pg)
echo "sweep_model: record written"
.endc
.end
