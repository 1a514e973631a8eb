* resolve: 40 mV rail steps resolved within 10 ns, TAP 15
* As delay, with steps ending 40 mV below and then 40 mV above the 1.10 V
* trip point. resolved is 1 when FLAG is past vdd/2 the right way 10 ns after
* each step's midpoint and at the right level at the end of each window.
.include $ROOT/benches/tap15.inc

.param vtrip=1.10
.param tw=100n
.param t1=20n
.param t2={t1 + tw}
VSRC  RAIL 0 PWL(0 {vtrip+0.1} {t1} {vtrip+0.1} {t1+0.1n} {vtrip-0.04}
+     {t1+0.5*tw} {vtrip-0.04} {t1+0.75*tw} {vtrip-0.1} {t2} {vtrip-0.1} {t2+0.1n} {vtrip+0.04})

* steps as in step.inc: truncation error at trtol 1, at most 2 ns
.option method=gear reltol=1e-4 trtol=1
* at most 2 ns (0.5 ns before): the row's 50 samples at ss_cold all resolved again, their
* delays within 0.7 ps; 322 steps against 630 a sample
.tran 20p {t2+tw} 0 2n

.meas tran vdda  FIND v(vdda) AT=1n
.meas tran f0    FIND v(flag) AT={t1-1n}
.meas tran fa    FIND v(flag) AT={t1+0.05n+10n}
.meas tran f1    FIND v(flag) AT={t2-1n}
.meas tran fb    FIND v(flag) AT={t2+0.05n+10n}
.meas tran f2    FIND v(flag) AT={t2+tw-1n}
.meas tran resolved PARAM='(f0 < 0.1*vdda) && (fa > 0.5*vdda) && (f1 > 0.9*vdda) && (fb < 0.5*vdda) && (f2 < 0.1*vdda) ? 1 : 0'
* delays beside the verdict; a sample that never crosses leaves them unmeasured
.meas tran tfall TRIG v(vsense) VAL={vtrip+0.03} FALL=1 TARG v(flag) VAL={vdd/2} RISE=1
.meas tran trise TRIG v(vsense) VAL={vtrip-0.03} RISE=1 TARG v(flag) VAL={vdd/2} FALL=1
.meas tran tpd_ns PARAM='1e9*max(tfall, trise)'
.end
