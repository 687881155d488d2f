* Working-point guesses for the latches and self-biased cells, in the phase that chopphase selects and from the
* VBG that vbgguess gives. Without them ngspice falls back on a transient operating point, which leaves the
* 20 us filter unsettled.
.param p1level={vdd * (1 - chopphase)} p2level={vdd * chopphase}
.param released={vbgguess > 0.9 ? 1 : 0}
.nodeset v(vbg)={vbgguess} v(vref)={vbgguess}
.nodeset v(xdut.xbody.run)={vdd * released} v(xdut.xbody.xstart.released)={vdd * released} v(xdut.xbody.xstart.kick)={vdd}
.nodeset v(xdut.xbody.xstart.armed)={vdd * (1 - released)} v(xdut.xbody.xstart.hold)={vdd * (1 - released)}
.nodeset v(xdut.xbody.xstart.decide)={vdd * (1 - released)}
.nodeset v(xdut.xbody.xstart.drag)={vdd} v(xdut.xbody.xstart.split4)={vdd} v(xdut.xbody.xstart.limit)={vdd}
.nodeset v(xdut.xbody.xstart.base)=0.62 v(xdut.xbody.xstart.top)=0.9 v(xdut.xbody.xstart.thresh)={0.9 - 0.28 * released}
.nodeset v(xdut.xbody.xstart.pgate)={vdd - 0.85}
.nodeset v(xdut.xbody.xamp.out1)=0.77 v(xdut.xbody.xamp.ng)=0.79 v(xdut.xbody.xamp.tail)=1.26 v(xdut.xbody.xamp.pbias)={vdd - 0.88}
.nodeset v(xdut.xbody.p1)={p1level} v(xdut.xbody.p1b)={p2level} v(xdut.xbody.p2)={p2level} v(xdut.xbody.p2b)={p1level}
.nodeset v(xdut.xbody.xphase.latch1)={p1level} v(xdut.xbody.xphase.latch2)={p2level}
.nodeset v(xdut.xbody.xphase.feed1)={p1level} v(xdut.xbody.xphase.feed2)={p2level}
