* TRANSIENT TOLERANCE
* The run's first .option line is the configuration's own. ngspice keeps that first value in the variable
* reltol, while the circuit takes the last one, the tighter tolerance of dc_solver.sp for the sweeps, so a
* transient after the sweeps is set back to the configuration's. Included after the last reset.
option reltol=$reltol
echo transient reltol $reltol
