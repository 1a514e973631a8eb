* offset: trip point of the whole detector, string included, TAP 15, less 1.10 V
* A DC sweep of the rail across the trip point; the trip is where FLAG
* crosses vdd/2. FLAG must be 1 at the bottom of the sweep and 0 at the top.
.include $ROOT/benches/tap15.inc

VSRC  RAIL 0 1.10

* +-60 mV covers more than 3 sigma of the offset budget; 0.25 mV steps
.dc VSRC 1.04 1.16 0.25m

.meas dc vtrip WHEN v(flag)={vdd/2} FALL=1
.meas dc flo FIND v(flag) AT=1.04
.meas dc fhi FIND v(flag) AT=1.16
.meas dc offset_mv PARAM='(flo > 0.9*vdd) && (fhi < 0.1*vdd) ? 1e3*(vtrip - 1.10) : 1000'
.end
