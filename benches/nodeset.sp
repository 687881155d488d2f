* Working-point guesses in the phase that chopphase selects, at the temperature that celsius gives and the supply
* that supply gives. Without them ngspice falls back on a transient operating point, which leaves the 20 us
* filter unsettled. Far from the working point, gmin stepping can end on the start-up circuit's metastable point
* (RUN near 1.1 V), so the analog nodes follow the corner: the slopes are fitted to the solved points at tt,
* slow_cold and fast_hot. Benches that solve at the corner's temperature include corner_guess.sp, which sets
* celsius from .temp. Each analog guess is a parameter guess_BLOCK_NODE, which resolve.sp can set from a solved point.
.param celsius=27 supply={vdd}
.param p1level={supply * (1 - chopphase)} p2level={supply * chopphase}
.param warmer={celsius - 27}

* LOOP AND CORE
.param guess_top_vbg=1.2 guess_body_va={0.622 - 1.53e-3 * warmer} guess_body_vb={0.622 - 1.53e-3 * warmer}
.param guess_body_tap0={0.622 - 1.53e-3 * warmer} guess_body_tap15={0.622 - 1.53e-3 * warmer}
.param guess_xcore_vcore={0.94 - 0.4e-3 * warmer} guess_xcore_vc={0.525 - 1.87e-3 * warmer}
.nodeset v(vbg)={guess_top_vbg} v(vref)={guess_top_vbg}
.nodeset v(xdut.xbody.va)={guess_body_va} v(xdut.xbody.vb)={guess_body_vb}
.nodeset v(xdut.xbody.tap0)={guess_body_tap0} v(xdut.xbody.tap15)={guess_body_tap15}
.nodeset v(xdut.xbody.xcore.vcore)={guess_xcore_vcore} v(xdut.xbody.xcore.vc)={guess_xcore_vc}

* START-UP CIRCUIT, RELEASED
* SPLIT1 and SPLIT3 float between switches that are off, and their leakage puts SPLIT3 near 1.3 V cold and near
* 0.06 V from room temperature up
.param guess_xstart_base={0.619 - 1.47e-3 * warmer} guess_xstart_thresh={0.619 - 1.47e-3 * warmer}
.param guess_xstart_top=0.91 guess_xstart_mid1={0.91 - (0.291 + 1.47e-3 * warmer) / 4}
.param guess_xstart_mid2={0.91 - (0.291 + 1.47e-3 * warmer) / 2} guess_xstart_mid3={0.91 - 3 * (0.291 + 1.47e-3 * warmer) / 4}
.param guess_xstart_pgate={supply - 0.85 + 0.65e-3 * warmer} guess_xstart_mirror={0.63 - 1.07e-3 * warmer}
.param guess_xstart_tail={1.82 - 0.8e-3 * warmer} guess_xstart_emit={0.057 * (celsius + 273.15) / 300.15}
.param guess_xstart_topc={1.741 - 1.8e-3 * warmer} guess_xstart_coll={0.885 - 0.57e-3 * warmer}
.param guess_xstart_split1={0.66 - 2.5e-3 * warmer} guess_xstart_split3={celsius < 0 ? 1.3 : 0.06}
.nodeset v(xdut.xbody.run)={supply} v(xdut.xbody.xstart.released)={supply} v(xdut.xbody.xstart.kick)={supply}
.nodeset v(xdut.xbody.xstart.armed)=0 v(xdut.xbody.xstart.hold)=0 v(xdut.xbody.xstart.decide)=0
.nodeset v(xdut.xbody.xstart.drag)={supply} v(xdut.xbody.xstart.split4)={supply} v(xdut.xbody.xstart.limit)={supply}
.nodeset v(xdut.xbody.xstart.base)={guess_xstart_base} v(xdut.xbody.xstart.thresh)={guess_xstart_thresh}
.nodeset v(xdut.xbody.xstart.top)={guess_xstart_top} v(xdut.xbody.xstart.mid1)={guess_xstart_mid1}
.nodeset v(xdut.xbody.xstart.mid2)={guess_xstart_mid2} v(xdut.xbody.xstart.mid3)={guess_xstart_mid3}
.nodeset v(xdut.xbody.xstart.pgate)={guess_xstart_pgate} v(xdut.xbody.xstart.mirror)={guess_xstart_mirror}
.nodeset v(xdut.xbody.xstart.tail)={guess_xstart_tail} v(xdut.xbody.xstart.emit)={guess_xstart_emit}
.nodeset v(xdut.xbody.xstart.split1)={guess_xstart_split1} v(xdut.xbody.xstart.split3)={guess_xstart_split3}
.nodeset v(xdut.xbody.xstart.topc)={guess_xstart_topc} v(xdut.xbody.xstart.coll)={guess_xstart_coll}
* The internal substrate nodes of the cell's bipolars sit at a few hundred nanovolts. Left free, they swung
* far enough in the first iterations that Newton failed at 2.7 V.
.nodeset v(xdut.xbody.xstart.xq1.s1)=0 v(xdut.xbody.xstart.xq2.s1)=0

* AMPLIFIER
.param guess_xamp_out1={0.635 - 1.15e-3 * warmer} guess_xamp_ng={0.635 - 1.15e-3 * warmer}
.param guess_xamp_casc={0.93 - 0.35e-3 * warmer} guess_xamp_c1={0.254 + 0.73e-3 * warmer}
.param guess_xamp_c2={0.254 + 0.73e-3 * warmer} guess_xamp_tail={1.265 - 3.33e-3 * warmer}
.param guess_xamp_pbias={supply - 0.88 + 0.94e-3 * warmer}
.nodeset v(xdut.xbody.xamp.out1)={guess_xamp_out1} v(xdut.xbody.xamp.ng)={guess_xamp_ng}
.nodeset v(xdut.xbody.xamp.casc)={guess_xamp_casc} v(xdut.xbody.xamp.c1)={guess_xamp_c1}
.nodeset v(xdut.xbody.xamp.c2)={guess_xamp_c2} v(xdut.xbody.xamp.tail)={guess_xamp_tail}
.nodeset v(xdut.xbody.xamp.pbias)={guess_xamp_pbias}

* PHASE GENERATOR
.nodeset v(xdut.xbody.p1)={p1level} v(xdut.xbody.p1b)={p2level} v(xdut.xbody.p2)={p2level} v(xdut.xbody.p2b)={p1level}
.nodeset v(xdut.xbody.xphase.latch1)={p1level} v(xdut.xbody.xphase.latch2)={p2level}
.nodeset v(xdut.xbody.xphase.feed1)={p1level} v(xdut.xbody.xphase.feed2)={p2level}
