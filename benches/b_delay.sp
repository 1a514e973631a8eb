* b_delay: FLAG2 delay at 50 mV rail overdrive, TAP2 15, both edges, channel A on and idle
* Channel A's rail rests at 1.20 V, 100 mV above its 1.10 V trip point.
.include $ROOT/benches/tap15_b.inc
VRAILA RAILA 0 1.20
.param vtrip=1.10
.param vrel={vtrip}
.param od=0.05
.include $ROOT/benches/step.inc
.include $ROOT/benches/probes_b.inc
.end
