* Collector and emitter nodes of every npn13G2 in the reference: the core's Q1 (VA) and Q2 (VC) diodes, and the
* start-up cell's XQ1 diode and XQ2. A bench saves them with 'save $npn_nodes' and writes them after each analysis
* with npn_write.sp; benches/npn_vce.py takes the devices from the netlist run and fails on a terminal that is
* not in this list.
set npn_nodes = ( v(xdut.xbody.va) v(xdut.xbody.xcore.vc) v(xdut.xbody.xstart.base) v(xdut.xbody.xstart.coll) v(xdut.xbody.xstart.emit) )
