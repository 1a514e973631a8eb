* hyst_delay: droop and release delays at 50 mV with hysteresis, TAP 15, HYST from the parameter hyst
.include $ROOT/benches/hyst15.inc
.include $ROOT/benches/hyst_delay.inc

* VTAP on the release step, on T[15 + HYST]: its step 1 ns after the rail step against that
* tap's own level at the end of the hold (a tap keeps its level after FLAG hands VTAP back to
* T15); release_step_error_pct, negative where VTAP is late (T17, HYST 2, is a compensated node)
.meas tran vr0  FIND v(xdut.vtap) AT={t2}
.meas tran vrq  FIND v(xdut.vtap) AT={t2+1n}
.meas tran vr15 FIND v(xdut.t15) AT={t2+tw-1n}
.meas tran vr16 FIND v(xdut.t16) AT={t2+tw-1n}
.meas tran vr17 FIND v(xdut.t17) AT={t2+tw-1n}
.meas tran vr18 FIND v(xdut.t18) AT={t2+tw-1n}
.meas tran vrf  PARAM='hyst < 0.5 ? vr15 : (hyst < 1.5 ? vr16 : (hyst < 2.5 ? vr17 : vr18))'
.meas tran release_step_error_pct PARAM='100*((vrq - vr0)/(vrf - vr0) - 1)'
.end
