* b_function: channel B's 32 flag decisions, 16 TAP2 codes, rail stepped 10 mV either side of each
* trip point, channel A on and idle at TAP 15 with its rail at 1.20 V
.include $ROOT/benches/detector_b.inc
VRAILA RAILA 0 1.20
.include $ROOT/benches/function.inc
.end
