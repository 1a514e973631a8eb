* chatter: FLAG's edges on a slow noisy ramp through the trip point, TAP 15, HYST from hyst
* The rail falls through the trip point and rises through the release
* threshold (20*HYST mV above it) at ramp mV/us, with rms mV of the seeded
* rail noise of chatter_noise.inc (seed seed) added in series. Defaults:
* 60 mV/us, 2 mV rms, seed 7.
* WINDOW: the ramp runs at its rate only through two decision windows of
* +-5 rms: trip +-win on the way down (FLAG 0, the trip point live) and
* release +-win on the way up (FLAG 1, the release threshold live). Between
* them the rail moves at 1 mV/ns (jump), from release + win (held 50 ns) to
* trip + win and from trip - win to release - win, so that outside the
* windows it stays at least win from the threshold that FLAG could cross.
* Why 5 rms: the noise's corners (1 ns apart) are drawn at 1.22 rms, so a
* corner reaches 5 rms toward a threshold with probability 2e-5, while
* every decision and both hand-overs fall inside the windows and see the
* stated rate. Edges anywhere, moves and hysteresis band too, count.
* Length at HYST 1: 0.81, 1.14, 2.14 and 3.14 us at 60 mV/us 2 mV rms,
* 60/3, 20/2 and 20/3 (2.77 us at 60 mV/us from 30 mV beyond both
* thresholds, the former span).
* flag_edges counts FLAG's crossings of vdd/2; extra_edges is that count less
* one rise and one fall, or 1000 if FLAG did not rise and fall at least once,
* if the run stopped before its end, or if the seed has no waveform or the
* run outlasts the noise: a run that cannot be read never passes.
.include $ROOT/benches/hyst15.inc
.include $ROOT/benches/chatter_noise.inc

.param seed=7
.param ramp=60
.param rms=2
* win: +-5 rms about each threshold, swept at slope (V/s); jump: the moves
.param win={5e-3*rms}
.param slope={1e3*ramp}
.param jump=1e6
.param t0=50n
.param ta={t0 + 1n + (vrel - vtrip)/jump}
.param tb={ta + 2*win/slope}
.param tc={tb + 1n + (vrel - vtrip)/jump}
.param td={tc + 2*win/slope}
.param tend={td + 50n}
VRAMP RAMP 0 PWL(0 {vrel+win} {t0} {vrel+win} {ta} {vtrip+win} {tb} {vtrip-win}
+ {tc} {vrel-win} {td} {vrel+win})

* 1 if the seed has a waveform and the run fits in it
VOK OK 0 {seed_known*(tend <= noise_ns*1e-9)}
* the run's intended end, to tell a stopped run
VTEND TENDV 0 {tend}

* rshunt: 1 TOhm from every node to ground (about 1 pA at 1 V), as in hyst_width:
* without it one run (ff_hot_lo, seed 11, 60 mV/us, 2 mV rms, HYST 1) stopped at
* 565 ns on "timestep too small" at node vref (docs/failures.md)
.option method=gear reltol=1e-4 rshunt=1e12
.tran 0.1n {tend} 0 0.5n

.control
run
let up = v(flag) gt v(vdda)/2
let np = length(up)
let flag_edges = floor(mean(abs(up[1,np-1] - up[0,np-2]))*(np-1) + 0.5)
let extra_edges = flag_edges - 2
if v(ok)[0] ne 1
  echo chatter: no noise waveform for this seed or run length
  let extra_edges = 1000
end
if flag_edges < 2
  echo chatter: FLAG did not rise and fall
  let extra_edges = 1000
end
let tlast = time[np-1]
if tlast < 0.999*v(tendv)[0]
  echo chatter: the run stopped before its end
  let extra_edges = 1000
end
print flag_edges
print extra_edges
quit
.endc
.end
