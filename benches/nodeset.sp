* Working-point guesses in the phase that chopphase selects, at the temperature that celsius gives and the supply
* that supply gives. Without them ngspice falls back on a transient operating point, which leaves the 20 us
* filter unsettled. Far from the working point, gmin stepping can end on the start-up circuit's metastable point
* (RUN near 1.1 V), so the analog nodes follow the corner: the slopes are fitted to the solved points at tt,
* slow_cold and fast_hot. Benches that solve at the corner's temperature include corner_guess.sp, which sets
* celsius from .temp.
.param celsius=27 supply={vdd}
.param p1level={supply * (1 - chopphase)} p2level={supply * chopphase}
.param warmer={celsius - 27}
.param vbe1={0.622 - 1.53e-3 * warmer} vbe2={0.525 - 1.87e-3 * warmer} vcore={0.94 - 0.4e-3 * warmer}
.param startbase={0.619 - 1.47e-3 * warmer} starttop=0.91

* LOOP AND CORE
.nodeset v(vbg)=1.2 v(vref)=1.2
.nodeset v(xdut.xbody.va)={vbe1} v(xdut.xbody.vb)={vbe1} v(xdut.xbody.tap0)={vbe1} v(xdut.xbody.tap15)={vbe1}
.nodeset v(xdut.xbody.xcore.vcore)={vcore} v(xdut.xbody.xcore.vc)={vbe2}

* START-UP CIRCUIT, RELEASED
.nodeset v(xdut.xbody.run)={supply} v(xdut.xbody.xstart.released)={supply} v(xdut.xbody.xstart.kick)={supply}
.nodeset v(xdut.xbody.xstart.armed)=0 v(xdut.xbody.xstart.hold)=0 v(xdut.xbody.xstart.decide)=0
.nodeset v(xdut.xbody.xstart.drag)={supply} v(xdut.xbody.xstart.split4)={supply} v(xdut.xbody.xstart.limit)={supply}
.nodeset v(xdut.xbody.xstart.base)={startbase} v(xdut.xbody.xstart.thresh)={startbase} v(xdut.xbody.xstart.top)={starttop}
.nodeset v(xdut.xbody.xstart.mid1)={starttop - (starttop - startbase) / 4} v(xdut.xbody.xstart.mid2)={(starttop + startbase) / 2}
.nodeset v(xdut.xbody.xstart.mid3)={startbase + (starttop - startbase) / 4}
.nodeset v(xdut.xbody.xstart.pgate)={supply - 0.85 + 0.65e-3 * warmer} v(xdut.xbody.xstart.mirror)={0.63 - 1.07e-3 * warmer}

* AMPLIFIER
.nodeset v(xdut.xbody.xamp.out1)={0.70 - 0.9e-3 * warmer} v(xdut.xbody.xamp.ng)={0.70 - 0.9e-3 * warmer}
.nodeset v(xdut.xbody.xamp.tail)={1.26 - 3.3e-3 * warmer} v(xdut.xbody.xamp.pbias)={supply - 0.88 + 0.94e-3 * warmer}

* PHASE GENERATOR
.nodeset v(xdut.xbody.p1)={p1level} v(xdut.xbody.p1b)={p2level} v(xdut.xbody.p2)={p2level} v(xdut.xbody.p2b)={p1level}
.nodeset v(xdut.xbody.xphase.latch1)={p1level} v(xdut.xbody.xphase.latch2)={p2level}
.nodeset v(xdut.xbody.xphase.feed1)={p1level} v(xdut.xbody.xphase.feed2)={p2level}
