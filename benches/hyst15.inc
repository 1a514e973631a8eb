* hyst15.inc: the detector of detector.inc at TAP 15 with HYST set by the parameter hyst (0 to 3),
* shared by the hysteresis benches, which start with the rail above the trip point.
* The bench drives node RAIL.
.include $ROOT/benches/detector.inc
.include $ROOT/benches/hyst_pins.inc
