* step.inc: the delay steps of overdrive {od} around trip point {vtrip} and release
* threshold {vrel}, shared by delay, b_delay and taps (od 50 mV, vrel at the trip point),
* points (od from the run) and hyst_delay (vrel 20*HYST mV above the trip point)
* The rail steps from 100 mV above the trip point to od below it (FLAG
* must rise), then, after a slow move to 100 mV below, steps to od above
* the release threshold (FLAG must fall). tpd_ns is the slower edge, from the rail step's
* midpoint to FLAG crossing vdd/2; a FLAG left at the wrong level sets it to
* 1000 ns.
.param tw={100n + 300n*(1-fast)}
.param t1=20n
.param t2={t1 + tw}
VSRC  RAIL 0 PWL(0 {vtrip+0.1} {t1} {vtrip+0.1} {t1+0.1n} {vtrip-od}
+     {t1+0.5*tw} {vtrip-od} {t1+0.75*tw} {vtrip-0.1} {t2} {vtrip-0.1} {t2+0.1n} {vrel+od})

* steps by truncation error at trtol 1 up to 2 ns: small through the edges, long on the
* holds (tmax 50 ps at trtol 7 before: 4,456 steps against 643 at tt, fast, delays within 6 ps)
.option method=gear reltol=1e-4 trtol=1
* at most 2 ns (0.5 ns before): every tap at tt and ss_hot in both modes (taps), and delay,
* b_delay and hyst_delay there, gave fast delays within 1.4 ps, low-power ones within 10 ps,
* VTAP's step errors within 0.06 % and the same release_edges; 320 steps against 630 fast, 630
* against 1,820 low power.
* A 0.1 ns step reads 3.5 ps (fast, TAP 0) and 51 ps (low power, TAP 14) more than 0.5 ns at
* ss_hot, and a step error 0.026 % from 0.5 ns's and 0.018 % from 2 ns's (TAP 0)
.tran 20p {t2+tw} 0 2n

.meas tran tfall  TRIG v(vsense) VAL={vtrip+0.05-0.5*od} FALL=1 TARG v(flag) VAL={vdd/2} RISE=1
.meas tran trise  TRIG v(vsense) VAL={0.5*(vtrip-0.1+vrel+od)} RISE=1 TARG v(flag) VAL={vdd/2} FALL=1
.meas tran f0     FIND v(flag) AT={t1-1n}
.meas tran f1     FIND v(flag) AT={t2-1n}
.meas tran f2     FIND v(flag) AT={t2+tw-1n}
.meas tran vdda   FIND v(vdda) AT=1n

.meas tran flag_ok PARAM='(f0 < 0.1*vdda) && (f1 > 0.9*vdda) && (f2 < 0.1*vdda) ? 1 : 0'
.meas tran tfall_ns PARAM='1e9*tfall'
.meas tran trise_ns PARAM='1e9*trise'
.meas tran tpd_ns PARAM='flag_ok > 0.5 ? 1e9*max(tfall, trise) : 1000'
