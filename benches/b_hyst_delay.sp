* b_hyst_delay: channel B's droop and release delays at 50 mV with hysteresis, TAP2 15, HYST from
* the parameter hyst, channel A on and idle with its rail at 1.20 V
.include $ROOT/benches/detector_b.inc
VRAILA RAILA 0 1.20
.include $ROOT/benches/hyst_pins.inc
.include $ROOT/benches/hyst_delay.inc
.end
