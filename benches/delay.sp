* delay: FLAG delay at 50 mV rail overdrive, TAP 15, both edges
.include $ROOT/benches/tap15.inc
.param vtrip=1.10
.param vrel={vtrip}
.param od=0.05
.include $ROOT/benches/step.inc
.include $ROOT/benches/probes_a.inc
.end
