* Operating-point hints for the supply core
* The supply instance must be xsupply, with its VREF and PBIAS on nets vref and pbias.

* reference core and cascode bias
.nodeset v(xsupply.xreference.pgate)={vdd-0.75}
.nodeset v(xsupply.xreference.ngate)=0.68
.nodeset v(xsupply.xreference.vbn)=0.96
.nodeset v(xsupply.xreference.vbp)={0.42*vdd}

* reference outputs
.nodeset v(vref)=0.9
.nodeset v(xsupply.xreference.vdiv)=0.45
.nodeset v(xsupply.vset)=0.45
.nodeset v(pbias)={vdd-1.15}

* error amplifier and pass gate
.nodeset v(xsupply.xregulator.xcore.tail)=1.2
.nodeset v(xsupply.xregulator.xcore.da)=0.68
.nodeset v(xsupply.xregulator.xcore.db)=0.68
.nodeset v(xsupply.xregulator.xcore.vcg)=0.9
.nodeset v(xsupply.xregulator.xcore.cgs)=0.25
.nodeset v(xsupply.xregulator.xcore.dp)={vdd-0.75}
.nodeset v(xsupply.xregulator.xcore.gate)={vdd-0.6-iload*600}
.nodeset v(xsupply.xregulator.xcore.ready)={vdd-0.05}

* output and divider tap
.nodeset v(vout)=1.1
.nodeset v(vfb)=0.45
