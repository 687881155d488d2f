* Solves both frozen phases at the corner's temperature and leaves first, second, run_first and run_second
* (RUN over VDD), and the name of the phase-2 sweep in $p2plot. Each phase is solved at 25 C and followed by a
* DC sweep to the corner's temperature. Solved at -40 C or 125 C directly, mismatch samples needed gmin
* stepping, which ran for minutes or ended on the start-up circuit's metastable point. The deck sets
* .param celsius=25, so that the guesses of nodeset.sp are those of 25 C, and starts in phase 1 (chopphase=0).
let stride = 5
.include temp_steps.sp
dc temp 25 $&corner $&step
set p1plot = $curplot
let last = length(v(vref)) - 1
let first = v(vref)[last]
let run_first = v(xdut.xbody.run)[last] / v(vdd)[last]
alterparam chopphase=1
reset
dc temp 25 $&corner $&step
set p2plot = $curplot
let last = length(v(vref)) - 1
let second = v(vref)[last]
let run_second = v(xdut.xbody.run)[last] / v(vdd)[last]
let first = {$p1plot}.first
let run_first = {$p1plot}.run_first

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
    set p1plot = $curplot
    let last = length(v(vref)) - 1
    let first = v(vref)[last]
    let run_first = v(xdut.xbody.run)[last] / v(vdd)[last]
    setplot $p2plot
    let first = {$p1plot}.first
    let run_first = {$p1plot}.run_first
  end
end
if run_second < 0.9
  if run_first >= 0.9
    setplot $p1plot
    set point = "[0]"
    .include guess_refresh.sp
    alterparam chopphase=1
    reset
    dc temp 25 $&corner $&step
    set p2plot = $curplot
    let last = length(v(vref)) - 1
    let second = v(vref)[last]
    let run_second = v(xdut.xbody.run)[last] / v(vdd)[last]
    let first = {$p1plot}.first
    let run_first = {$p1plot}.run_first
  end
end
