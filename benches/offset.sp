* offset: trip point of the whole detector, string included, TAP 15, less 1.10 V
.include $ROOT/benches/tap15.inc
.include $ROOT/benches/offset.inc
.end
