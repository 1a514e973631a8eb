* taps: FLAG delay at 50 mV rail overdrive at the tap set by the parameter tap
.include $ROOT/benches/tap_select.inc
.param od=0.05
.include $ROOT/benches/step.inc
.include $ROOT/benches/probes_a.inc
.end
