* hyst_delay.inc: droop and release delays at 50 mV with hysteresis of the channel on the bench's
* nodes, TAP 15, HYST from the parameter hyst, shared by hyst_delay and b_hyst_delay
* The delay bench's steps (step.inc) with the rising step ending 50 mV above
* the release threshold vrel, 20*HYST mV above the trip point: it starts
* 100 mV below the trip point, on the tap T[15 + HYST]. droop_ns is FLAG
* rising on the falling step, release_ns FLAG falling on the rising one
* (1000 with FLAG left at a wrong level). release_edges counts FLAG's
* crossings of vdd/2 from the release step to the end, where exactly one is
* right: the falling FLAG hands VTAP from T[15 + HYST] back to T15, and that
* gate's channel charge must not bring FLAG back.
.param od=0.05
.include $ROOT/benches/step.inc

.meas tran droop_ns   PARAM='flag_ok > 0.5 ? 1e9*tfall : 1000'
.meas tran release_ns PARAM='flag_ok > 0.5 ? 1e9*trise : 1000'

* the release step's time, for the control block
VTREL TREL 0 {t2}

.control
run
let up = v(flag) gt v(vdda)/2
let np = length(up)
let after = time[1,np-1] ge v(trel)[0]
let release_edges = floor(mean(abs(up[1,np-1] - up[0,np-2])*after)*(np-1) + 0.5)
if release_edges > -1
  print release_edges
else
  echo "release_edges failed"
  quit 1
end
quit
.endc
