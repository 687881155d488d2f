WISREF loop gain at VBG in each frozen phase, voltage and current injection
.param vdd=3.3
.include ../circuits/wisref.sp
VDD vdd 0 {vdd}

* CLK LOW IN PHASE 1, HIGH IN PHASE 2
.param chopphase=0
VCK ckdrive 0 {vdd * (1 - chopphase)}
.include clock.sp

* REFERENCE, INJECTION AT THE BREAK, 10 PF LOAD
XDUT vdd 0 clk vdd 0 0 0 vref vbg vbga vdd vbg wisref_open
VINJ vbg vbga DC 0 AC 1
IINJ 0 vbg DC 0 AC 0
CLOAD vref 0 10p

.include nodeset.sp
.param celsius=25

.control
* Each phase is solved at the corner's temperature from 25 C (phase_points.sp), and its AC runs start from
* guesses set to that point. Solved directly at ff, 2.7 V, -40 C, the operating point fell back on ngspice's
* transient one.
.include phase_points.sp

* EACH PHASE FROM ITS SOLVED POINT
* The AC plots are named by the $curplot of each run, since the sweeps before them share the plots' count
foreach phase 1 2
  if $phase = 1
    setplot $p1plot
  else
    setplot $p2plot
  end
  .include guess_refresh.sp
  let chop = $phase - 1
  alterparam chopphase = $&chop
  reset
  save vbg vbga xdut.xbody.va xdut.xbody.vb vinj#branch
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 0.1 100meg
  set voltage_plot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 0.1 100meg
  set current_plot = $curplot

  * INJECTION RATIOS
  let voltage = -{$voltage_plot}.vbga / {$voltage_plot}.vbg
  let current = {$current_plot}.vinj#branch / (1 - {$current_plot}.vinj#branch)
  let beta = ({$voltage_plot}.xdut.xbody.va - {$voltage_plot}.xdut.xbody.vb) / {$voltage_plot}.vbg
  let vre = real(voltage)
  let vim = imag(voltage)
  let cre = real(current)
  let cim = imag(current)
  let bre = real(beta)
  let bim = imag(beta)
  wrdata stb{$phase}.dat vre vim cre cim bre bim
end
.endc
.end
