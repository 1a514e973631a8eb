* hyst_width: hysteresis width and droop-edge trip from slow rail ramps, TAP and HYST from tap and hyst
* A .dc sweep would follow whichever branch it converged to, so the rail
* ramps in a transient, twice down through the trip point and twice up
* through the release threshold: at HYST 0 first, then at the parameter
* hyst, switched while FLAG is 0 and the rail is high. Each crossing is a
* slow ramp at 5 mV/us over 10 mV centred on the threshold, reached by 20 ns
* slews from 30 mV beyond it. The rail's level where
* FLAG crosses vdd/2 gives trip0_v, release0_v (HYST 0) and trip_v,
* release_v (HYST hyst). width_error_mv is release_v - trip_v less 20*hyst
* mV, trip_shift_mv is trip_v - trip0_v, and ramp_width_mv the width at
* HYST 0, which is the two edges' lag behind a ramp (0.19, 0.56 and 1.45 mV
* at 3, 10 and 30 mV/us over a 20 mV window, tt, low power, TAP 15). width_edges counts FLAG's
* crossings of vdd/2, which must be 4; any other count prints 1000 for every
* width figure.
.include $ROOT/benches/detector.inc

* TAP: the kit inverters' inputs carry the complement of each bit
VTIN0 TIN0 0 {vdd*(1 - (floor(tap/1) - 2*floor(tap/2)))}
VTIN1 TIN1 0 {vdd*(1 - (floor(tap/2) - 2*floor(tap/4)))}
VTIN2 TIN2 0 {vdd*(1 - (floor(tap/4) - 2*floor(tap/8)))}
VTIN3 TIN3 0 {vdd*(1 - (floor(tap/8) - 2*floor(tap/16)))}

.param vtrip={0.80 + 0.02*tap}
.param vrel={vtrip + 0.02*hyst}
.param rate=5
.param half=0.005
.param far=0.03
.param slew=20n
.param tramp={2*half/(rate*1e3)}
.param hold=200n

* RAIL: cycle 1 at HYST 0, cycle 2 at HYST hyst
.param ta={100n}
.param tb={ta + slew}
.param tc={tb + tramp}
.param td={tc + slew}
.param te={td + hold}
.param tf={te + slew}
.param tg={tf + tramp}
.param th={tg + slew}
.param tsw={th + 0.5*hold}
.param ti={th + hold}
.param tj={ti + slew}
.param tk={tj + tramp}
.param tl={tk + slew}
.param tm={tl + hold}
.param tn={tm + slew}
.param to={tn + tramp}
.param tp={to + slew}
.param tend={tp + 100n}
VSRC RAIL 0 PWL(0 {vtrip+far} {ta} {vtrip+far} {tb} {vtrip+half} {tc} {vtrip-half} {td} {vtrip-far}
+ {te} {vtrip-far} {tf} {vtrip-half} {tg} {vtrip+half} {th} {vrel+far}
+ {ti} {vrel+far} {tj} {vtrip+half} {tk} {vtrip-half} {tl} {vtrip-far}
+ {tm} {vtrip-far} {tn} {vrel-half} {to} {vrel+half} {tp} {vrel+far})

* HYST: 0 until tsw, then hyst (inverter inputs carry the complement)
VHIN0 HIN0 0 PWL(0 {vdd} {tsw} {vdd} {tsw+1n} {vdd*(1 - (hyst - 2*floor(hyst/2)))})
VHIN1 HIN1 0 PWL(0 {vdd} {tsw} {vdd} {tsw+1n} {vdd*(1 - floor(hyst/2))})

* trtol 1 (7 by default): at ss_cold, fast, HYST 2 the step collapsed at the droop edge's
* hand-over from T15 to T17 (timestep too small at 5.41 us); 6 % more steps.
* rshunt: 1 TOhm from every node to ground (1 pA at 1 V), a solver aid: without it the step
* collapsed at tt, low power, HYST 1 as FLAG fell at the release (timestep too small at
* 8.03 us, node vref; docs/failures.md)
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.tran 1n {tend} 0 5n

* the code for the control block
VHC HC 0 {hyst}

.control
run
let vh = v(vdda)[0]/2
let code = v(hc)[0]
meas tran trip0_v    FIND v(vsense) WHEN v(flag)=$&vh RISE=1
meas tran release0_v FIND v(vsense) WHEN v(flag)=$&vh FALL=1
meas tran trip_v     FIND v(vsense) WHEN v(flag)=$&vh RISE=2
meas tran release_v  FIND v(vsense) WHEN v(flag)=$&vh FALL=2
let up = v(flag) gt v(vdda)/2
let np = length(up)
let width_edges = floor(mean(abs(up[1,np-1] - up[0,np-2]))*(np-1) + 0.5)
print width_edges
if width_edges eq 4
  let width_error_mv = 1e3*(release_v - trip_v) - 20*code
  let trip_shift_mv = 1e3*(trip_v - trip0_v)
  let ramp_width_mv = 1e3*(release0_v - trip0_v)
else
  let width_error_mv = 1000
  let trip_shift_mv = 1000
  let ramp_width_mv = 1000
end
print width_error_mv
print trip_shift_mv
print ramp_width_mv
quit
.endc
.end
