* DC SWEEP TOLERANCE
* A DC sweep starts each point from the last one. At the sign-off reltol of 1e-4 Newton accepted points up to
* 50 uV from the solution under the loop's gain of 1e4, so the sweeps and the core's servo solve tighter.
.option reltol=1e-6
