WISREF output voltage, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

.include nodeset.sp
.include corner_guess.sp

.control
op
let first = v(vref)
let run_first = v(xdut.xbody.run) / v(vdd)
alterparam chopphase=1
reset
op
let second = v(vref)
let run_second = v(xdut.xbody.run) / v(vdd)
let first = op1.first
let run_first = op1.run_first

* RE-SOLVE A PHASE ON THE METASTABLE POINT
* Gmin stepping from the guesses can end on the start-up circuit's metastable point (RUN near 1.1 V), which is
* a DC solution too. A phase that ends there is solved again from the other phase's point, which differs from
* its own by millivolts, and both points are printed with their RUN.
if run_first < 0.9
  if run_second >= 0.9
    foreach node va vb tap0 tap15
      let guess = v(xdut.xbody.$node)
      alterparam guess_body_$node = $&guess
    end
    foreach node vcore vc
      let guess = v(xdut.xbody.xcore.$node)
      alterparam guess_xcore_$node = $&guess
    end
    foreach node base thresh top mid1 mid2 mid3 pgate mirror tail emit split1 split3
      let guess = v(xdut.xbody.xstart.$node)
      alterparam guess_xstart_$node = $&guess
    end
    foreach node out1 ng casc c1 c2 tail pbias
      let guess = v(xdut.xbody.xamp.$node)
      alterparam guess_xamp_$node = $&guess
    end
    let guess = v(vbg)
    alterparam guess_top_vbg = $&guess
    alterparam chopphase=0
    reset
    op
    let first = v(vref)
    let run_first = v(xdut.xbody.run) / v(vdd)
    let second = op2.second
    let run_second = op2.run_second
  end
end
if run_second < 0.9
  if run_first >= 0.9
    setplot op1
    foreach node va vb tap0 tap15
      let guess = v(xdut.xbody.$node)
      alterparam guess_body_$node = $&guess
    end
    foreach node vcore vc
      let guess = v(xdut.xbody.xcore.$node)
      alterparam guess_xcore_$node = $&guess
    end
    foreach node base thresh top mid1 mid2 mid3 pgate mirror tail emit split1 split3
      let guess = v(xdut.xbody.xstart.$node)
      alterparam guess_xstart_$node = $&guess
    end
    foreach node out1 ng casc c1 c2 tail pbias
      let guess = v(xdut.xbody.xamp.$node)
      alterparam guess_xamp_$node = $&guess
    end
    let guess = v(vbg)
    alterparam guess_top_vbg = $&guess
    alterparam chopphase=1
    reset
    op
    let second = v(vref)
    let run_second = v(xdut.xbody.run) / v(vdd)
    let first = op2.first
    let run_first = op2.run_first
  end
end

let run_share = run_first
print run_share
let run_share = run_second
print run_share
let vout_v = (first + second) / 2
let offset_mv = abs(first - second) * 500
print first second vout_v offset_mv
.endc
.end
