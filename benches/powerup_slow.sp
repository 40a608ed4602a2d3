powerup of the reference on slow or late supplies, with the calibration logic acting

* both rails ramp in 1 ms unless the run sets other ramps and delays
.param tavdd=1m tdvdd=1m davdd=0 ddvdd=0 dclk=0 tstop=1.1m tstep=0.1u
.include $ROOT/benches/powerup_setup.spice

* ngspice's default reltol: the runs at tt and ss_cold gave the figures of 1e-4 in about two thirds of
* the time, while in the 10 us powerups it stopped runs at the bias npn (doc/design_notes.rst, run time)
.option reltol=1e-3

.end
