* chatter: FLAG's edges on a slow noisy ramp through the trip point, TAP 15, HYST from hyst
* The rail ramps at 60 mV/us from 30 mV above the release threshold (20*HYST
* mV above the trip point) down to 30 mV below the trip point and back up,
* with the seeded 2 mV rms noise of chatter_noise.inc added in series.
* flag_edges counts FLAG's crossings of vdd/2; extra_edges is that count less
* one rise and one fall (negative if FLAG never rose and fell).
.include $ROOT/benches/hyst15.inc
.include $ROOT/benches/chatter_noise.inc

.param top={vrel + 0.03}
.param bottom={vtrip - 0.03}
.param tdown={(top - bottom)/60e3}
.param t0=50n
.param tend={t0 + 2*tdown + 50n}
VRAMP RAMP 0 PWL(0 {top} {t0} {top} {t0+tdown} {bottom} {t0+2*tdown} {top})

.option method=gear reltol=1e-4
.tran 0.1n {tend} 0 0.5n

.control
run
let up = v(flag) gt v(vdda)/2
let np = length(up)
let flag_edges = floor(mean(abs(up[1,np-1] - up[0,np-2]))*(np-1) + 0.5)
let extra_edges = flag_edges - 2
print flag_edges
print extra_edges
quit
.endc
.end
