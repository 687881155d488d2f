* Follows a transient started under 'stop when v(inband) > 0.5' and, where it stopped there, goes on for five chop
* periods and ends. The bench's inband flag is set once VREF has come within 0.8 % of VBG after the ramp: VREF has
* no DC load, so it settles on VBG, and the post judges the 1 % band about VBG's last period. A run that never gets
* there has gone on to the transient's own end, tstop.
let entered = time[length(time) - 1]
let finish = entered + 25u
delete all
if entered < tstop - 1n
  stop when time > $&finish
  resume
  delete all
end
