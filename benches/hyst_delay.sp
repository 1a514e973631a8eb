* hyst_delay: droop and release delays at 50 mV with hysteresis, TAP 15, HYST from the parameter hyst
.include $ROOT/benches/hyst15.inc
.include $ROOT/benches/hyst_delay.inc
.end
