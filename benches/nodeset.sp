* Working-point guesses for the latches and self-biased cells, in the phase that chopphase selects and from the
* VBG that vbgguess gives. Without them ngspice falls back on a transient operating point, which leaves the
* 20 us filter unsettled.
.param p1level={vdd * (1 - chopphase)} p2level={vdd * chopphase}
.param released={vbgguess > 0.9 ? 1 : 0}
.nodeset v(vbg)={vbgguess} v(vref)={vbgguess}
.nodeset v(xdut.run)={vdd * released} v(xdut.xstart.released)={vdd * released} v(xdut.xstart.kick)={vdd}
.nodeset v(xdut.xstart.armed)={vdd * (1 - released)} v(xdut.xstart.hold)={vdd * (1 - released)}
.nodeset v(xdut.xstart.decide)={vdd * (1 - released)}
.nodeset v(xdut.xstart.base)=0.62 v(xdut.xstart.top)=0.9 v(xdut.xstart.thresh)={0.9 - 0.28 * released}
.nodeset v(xdut.xstart.pgate)={vdd - 0.85}
.nodeset v(xdut.xamp.out1)=0.77 v(xdut.xamp.ng)=0.79 v(xdut.xamp.tail)=1.26 v(xdut.xamp.pbias)={vdd - 0.88}
.nodeset v(xdut.p1)={p1level} v(xdut.p1b)={p2level} v(xdut.p2)={p2level} v(xdut.p2b)={p1level}
.nodeset v(xdut.xphase.latch1)={p1level} v(xdut.xphase.latch2)={p2level}
.nodeset v(xdut.xphase.feed1)={p1level} v(xdut.xphase.feed2)={p2level}
