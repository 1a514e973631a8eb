* probes_b.inc: channel B's VREF plate on the steps of step.inc (detector_b.inc): its kick at
* the moment FLAG2 crosses vdd/2 (vref_dip_mv) and its peak over the window (vref_peak_mv)
.meas tran vref0  FIND v(xdut.xchb.vrefc) AT={t1}
.meas tran vrefmn MIN v(xdut.xchb.vrefc) FROM={t1} TO={t1+0.5*tw}
.meas tran vref1  FIND v(xdut.xchb.vrefc) AT={t2}
.meas tran vrefmx MAX v(xdut.xchb.vrefc) FROM={t2} TO={t2+0.5*tw}
.meas tran vrefd1 FIND v(xdut.xchb.vrefc) WHEN v(flag)={vdd/2} RISE=1
.meas tran vrefd2 FIND v(xdut.xchb.vrefc) WHEN v(flag)={vdd/2} FALL=1
.meas tran vref_dip_mv PARAM='1e3*max(vref0 - vrefd1, vrefd2 - vref1)'
.meas tran vref_peak_mv PARAM='1e3*max(vref0 - vrefmn, vrefmx - vref1)'
