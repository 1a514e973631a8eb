* offset.inc: trip point of the channel on the bench's nodes (detector.inc, detector_b.inc), string
* included, less 1.10 V, shared by offset and b_offset; the including deck sets TAP 15.
* A DC sweep of the rail across the trip point; the trip is where FLAG
* crosses vdd/2. FLAG must be 1 at the bottom of the sweep and 0 at the top.
* +-60 mV covers more than 3 sigma of the offset budget. A sweep in 2 mV
* steps finds the crossing within 1 mV; a second one in 0.25 mV steps from
* 5 mV below it to 3 mV above places it (one sweep in 0.25 mV steps before:
* 481 points against 94). Each sweep starts from an operating point at its
* first level, where FLAG rests at 1: 5 mV from the trip, not 2 (from 2 mV
* below, one of 100 samples converged only by ngspice's transient fallback).
* A crossing that is not found, or a FLAG at the wrong level at either end,
* prints 1000.

VSRC  RAIL 0 1.10

.control
dc vsrc 1.04 1.16 2m
let half = v(vdda)[0]/2
let np = length(v(flag))
let flo = v(flag)[0]
let fhi = v(flag)[np-1]
let ends_ok = (flo gt 1.8*half)*(fhi lt 0.2*half)
set half = "$&half"
let vt1 = 0
meas dc vt1 when v(flag)=$half fall=1
let offset_mv = 1000
if (ends_ok gt 0.5) & (vt1 gt 1.04)
  let lo = vt1 - 5m
  let hi = vt1 + 3m
  set lo = "$&lo"
  set hi = "$&hi"
  dc vsrc $lo $hi 0.25m
  let vtrip = 0
  meas dc vtrip when v(flag)=$half fall=1
  if vtrip gt $lo
    let offset_mv = 1e3*(vtrip - 1.10)
  end
end
print offset_mv
.endc
