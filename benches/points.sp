* points: FLAG delay at rail overdrive od (V) at the tap set by the parameter tap, for the
* datasheet's transistor points beside the model's curves (sweeps/points.toml, make model-points).
* The steps are those of step.inc with od in place of 50 mV: the rail steps from 100 mV above
* the trip point to od below it (FLAG must rise), moves slowly to 100 mV below, then steps to od
* above it (FLAG must fall). tpd_ns is the slower edge, from the rail step's midpoint to FLAG
* crossing vdd/2; a FLAG left at the wrong level sets it to 1000 ns.
.include $ROOT/benches/detector.inc

VTIN0 TIN0 0 {vdd*(1 - (floor(tap/1) - 2*floor(tap/2)))}
VTIN1 TIN1 0 {vdd*(1 - (floor(tap/2) - 2*floor(tap/4)))}
VTIN2 TIN2 0 {vdd*(1 - (floor(tap/4) - 2*floor(tap/8)))}
VTIN3 TIN3 0 {vdd*(1 - (floor(tap/8) - 2*floor(tap/16)))}

.param vtrip={0.80 + 0.02*tap}
.param tw={100n + 300n*(1-fast)}
.param t1=20n
.param t2={t1 + tw}
VSRC  RAIL 0 PWL(0 {vtrip+0.1} {t1} {vtrip+0.1} {t1+0.1n} {vtrip-od}
+     {t1+0.5*tw} {vtrip-od} {t1+0.75*tw} {vtrip-0.1} {t2} {vtrip-0.1} {t2+0.1n} {vtrip+od})

.option method=gear reltol=1e-4
.tran 20p {t2+tw} 0 50p

.meas tran tfall  TRIG v(vsense) VAL={vtrip+0.05-0.5*od} FALL=1 TARG v(flag) VAL={vdd/2} RISE=1
.meas tran trise  TRIG v(vsense) VAL={vtrip-0.05+0.5*od} RISE=1 TARG v(flag) VAL={vdd/2} FALL=1
.meas tran f0     FIND v(flag) AT={t1-1n}
.meas tran f1     FIND v(flag) AT={t2-1n}
.meas tran f2     FIND v(flag) AT={t2+tw-1n}
.meas tran vdda   FIND v(vdda) AT=1n
.meas tran flag_ok PARAM='(f0 < 0.1*vdda) && (f1 > 0.9*vdda) && (f2 < 0.1*vdda) ? 1 : 0'
.meas tran tfall_ns PARAM='1e9*tfall'
.meas tran trise_ns PARAM='1e9*trise'
.meas tran tpd_ns PARAM='flag_ok > 0.5 ? 1e9*max(tfall, trise) : 1000'
.end
