* b_offset: channel B's trip point, string included, TAP2 15, less 1.10 V, channel A on and idle
* Channel A's rail rests at 1.20 V, 100 mV above its 1.10 V trip point.
.include $ROOT/benches/tap15_b.inc
VRAILA RAILA 0 1.20
.include $ROOT/benches/offset.inc
.end
