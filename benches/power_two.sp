* power_two: supply power with both channels on, FLAG and FLAG2 0, then both 1, TAP and TAP2 15
* As power: both rails idle at vsense_max (both flags 0, the strings at their largest
* current), then step to 50 mV below the 1.10 V trip point (both flags 1). Each state's
* power is averaged over the second half of its window, VDDA (IBIAS and the pin drivers
* included) plus VSENSE and VSENSE2; p_uw is the larger. A flag at the wrong level sets p_uw
* to 1e6.
.include $ROOT/benches/tap15_b.inc

.param tw={200n + 800n*(1-fast)}
VSRC   RAIL  0 PWL(0 {vsense_max} {tw} {vsense_max} {tw+0.1n} 1.05)
VRAILA RAILA 0 PWL(0 {vsense_max} {tw} {vsense_max} {tw+0.1n} 1.05)

.option method=gear reltol=1e-4
* max step 1 ns: each average is over a settled state
.tran 0.1n {2*tw} 0 1n

.meas tran p0 AVG par('-v(vdda)*i(vdd) - v(rail)*i(vsrc) - v(raila)*i(vraila)') FROM={0.5*tw} TO={tw}
.meas tran p1 AVG par('-v(vdda)*i(vdd) - v(rail)*i(vsrc) - v(raila)*i(vraila)') FROM={1.5*tw} TO={2*tw}
.meas tran f0 FIND v(flag) AT={tw-1n}
.meas tran f1 FIND v(flag) AT={2*tw-1n}
.meas tran fa0 FIND v(flaga) AT={tw-1n}
.meas tran fa1 FIND v(flaga) AT={2*tw-1n}
.meas tran vdda FIND v(vdda) AT=1n
.meas tran flag_ok PARAM='(f0 < 0.1*vdda) && (f1 > 0.9*vdda) && (fa0 < 0.1*vdda) && (fa1 > 0.9*vdda) ? 1 : 0'
.meas tran p_flag0_uw PARAM='1e6*p0'
.meas tran p_flag1_uw PARAM='1e6*p1'
.meas tran p_uw PARAM='flag_ok > 0.5 ? 1e6*max(p0, p1) : 1e6'
.end
