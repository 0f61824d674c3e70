* Operating-point hints for the rectifier and limiter

* idle rectifier and limiter
* With no carrier at the operating point, both switch pairs are off and RFP and RFN float near the rail on the PMOS
* leakage. Left unhinted, these nodes and the limiter's make Newton fail at most rails at ss_cold.
* Fitted at ss_cold between 2.0 and 2.1 V from converged points of the chain bench, instance xquarel.
.nodeset v(rfp)={vdd - 0.013} v(rfn)={vdd - 0.013}
.nodeset v(xquarel.xrectifier.gn1)=0 v(xquarel.xrectifier.gn2)=0
.nodeset v(xquarel.xrectifier.gp1)={vdd} v(xquarel.xrectifier.gp2)={vdd}
.nodeset v(xquarel.xlimiter.tap)={0.762 + 0.27*(vdd - 2)}
.nodeset v(xquarel.xlimiter.nd)={0.656 + 0.085*(vdd - 2)}
.nodeset v(xquarel.xlimiter.tail)={1.499 + 0.26*(vdd - 2)}
.nodeset v(xquarel.xlimiter.d1)=0.719
.nodeset v(xquarel.xlimiter.d2)={0.547 + 0.24*(vdd - 2)}
.nodeset v(xquarel.xlimiter.d3)={vdd - 0.586}
.nodeset v(xquarel.xlimiter.gate)=0
