* hyst_loop: FLAG against a slow rail ramp down and up, TAP 15, HYST from hyst, for the datasheet
* The rail ramps at 20 mV/us from 1.20 V down to 1.06 V and back; loop.txt in
* the run's folder holds time, VSENSE and FLAG. trip_v and release_v are the
* rail where FLAG crosses vdd/2 rising and falling.
.include $ROOT/benches/hyst15.inc

.param tdown={0.14/20e3}
VSRC RAIL 0 PWL(0 1.20 50n 1.20 {50n+tdown} 1.06 {50n+2*tdown} 1.20)

* trtol 1 (7 by default), as in hyst_width: at tt, fast, HYST 3 the step collapsed at the
* droop edge's hand-over (timestep too small at 5.09 us, mux of the commit before the dummies)
.option method=gear reltol=1e-4 trtol=1
.tran 1n {100n+2*tdown} 0 5n

.control
run
let vh = v(vdda)[0]/2
meas tran trip_v    FIND v(vsense) WHEN v(flag)=$&vh RISE=1
meas tran release_v FIND v(vsense) WHEN v(flag)=$&vh FALL=1
wrdata loop.txt v(vsense) v(flag)
quit
.endc
.end
