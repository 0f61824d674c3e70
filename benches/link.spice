* Inductive link at 100 MHz

* Source behind 50 Ohm, parallel-tuned transmitter, weakly coupled receiver.
* Coil loss is a series resistor of omega L / Q = 0.1885 Ohm for 12 nH at Q 40.
.subckt link RFP RFN drive=3 ton=10n trise=20n toff=1 tgap=0
bsource src 0 v = {drive} * min(1, max(0, (time - ton) / trise))
+ * (1 - min(1, max(0, (time - toff) / trise)) + min(1, max(0, (time - toff - tgap) / trise)))
+ * sin(6.283185307e8 * time)
rsource src tx 50
ltx tx txloss 12n
rtxloss txloss 0 0.1885
ctx tx 0 211p
lrx RFP rxloss 12n
rrxloss rxloss RFN 0.1885
crx RFP RFN 211p
kcoupling ltx lrx 0.02
.ends link
