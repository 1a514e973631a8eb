* function: 32 flag decisions, 16 taps, rail stepped 10 mV either side of each trip point
.include $ROOT/benches/detector.inc
.include $ROOT/benches/function.inc
.end
