* probes_a.inc: channel A's VTAP and VREF plate on the steps of step.inc, shared by delay, taps
* and points: the VTAP step 1 ns after the falling rail step against its settled value
* (vtap_step_error_pct), the plate's kick at the moment FLAG crosses vdd/2 (vref_dip_mv) and its
* peak over the window (vref_peak_mv)
.meas tran vt0    FIND v(xdut.vtap) AT={t1}
.meas tran vtq    FIND v(xdut.vtap) AT={t1+1n}
.meas tran vtf    FIND v(xdut.vtap) AT={t1+0.5*tw-1n}
.meas tran vtap_step_error_pct PARAM='100*((vtq - vt0)/(vtf - vt0) - 1)'
.meas tran vref0  FIND v(xdut.vrefa) AT={t1}
.meas tran vrefmn MIN v(xdut.vrefa) FROM={t1} TO={t1+0.5*tw}
.meas tran vref1  FIND v(xdut.vrefa) AT={t2}
.meas tran vrefmx MAX v(xdut.vrefa) FROM={t2} TO={t2+0.5*tw}
.meas tran vrefd1 FIND v(xdut.vrefa) WHEN v(flag)={vdd/2} RISE=1
.meas tran vrefd2 FIND v(xdut.vrefa) WHEN v(flag)={vdd/2} FALL=1
.meas tran vref_dip_mv PARAM='1e3*max(vref0 - vrefd1, vrefd2 - vref1)'
.meas tran vref_peak_mv PARAM='1e3*max(vref0 - vrefmn, vrefmx - vref1)'
