WISREF output voltage, both frozen phases averaged
.param vdd=3.3
.include ../circuits/wisref.sp
.include fixture.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}

* Each phase is solved at 25 C and followed by a DC sweep to the corner's temperature. Solved at -40 C or 125 C
* directly, mismatch samples needed gmin stepping, which ran for minutes or ended on the start-up circuit's
* metastable point.
.include nodeset.sp
.param celsius=25
.include dc_solver.sp

.control
let corner = $temp
let steps = ceil(abs(corner - 25) / 5)
if steps < 1
  let steps = 1
end
let step = (corner - 25) / steps
if step = 0
  let step = 1
end
dc temp 25 $&corner $&step
let last = length(v(vref)) - 1
let first = v(vref)[last]
let run_first = v(xdut.xbody.run)[last] / v(vdd)[last]
alterparam chopphase=1
reset
dc temp 25 $&corner $&step
let last = length(v(vref)) - 1
let second = v(vref)[last]
let run_second = v(xdut.xbody.run)[last] / v(vdd)[last]
let first = dc1.first
let run_first = dc1.run_first

* RE-SOLVE A PHASE ON THE METASTABLE POINT
* Gmin stepping from the guesses can end on the start-up circuit's metastable point (RUN near 1.1 V), which is
* a DC solution too. A phase that ends there is solved again from the other phase's point at 25 C, which differs
* from its own by millivolts, and both points are printed with their RUN.
if run_first < 0.9
  if run_second >= 0.9
    set point = "[0]"
    .include guess_refresh.sp
    alterparam chopphase=0
    reset
    dc temp 25 $&corner $&step
    let last = length(v(vref)) - 1
    let first = v(vref)[last]
    let run_first = v(xdut.xbody.run)[last] / v(vdd)[last]
    let second = dc2.second
    let run_second = dc2.run_second
  end
end
if run_second < 0.9
  if run_first >= 0.9
    setplot dc1
    set point = "[0]"
    .include guess_refresh.sp
    alterparam chopphase=1
    reset
    dc temp 25 $&corner $&step
    let last = length(v(vref)) - 1
    let second = v(vref)[last]
    let run_second = v(xdut.xbody.run)[last] / v(vdd)[last]
    let first = dc2.first
    let run_first = dc2.run_first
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
