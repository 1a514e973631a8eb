* tap_select.inc: the detector of detector.inc at the tap set by the parameter tap,
* shared by taps and points. The kit inverters of detector.inc drive the TAP pins,
* so their inputs carry the complement of each bit of tap (0 to 15).
.include $ROOT/benches/detector.inc

VTIN0 TIN0 0 {vdd*(1 - (floor(tap/1) - 2*floor(tap/2)))}
VTIN1 TIN1 0 {vdd*(1 - (floor(tap/2) - 2*floor(tap/4)))}
VTIN2 TIN2 0 {vdd*(1 - (floor(tap/4) - 2*floor(tap/8)))}
VTIN3 TIN3 0 {vdd*(1 - (floor(tap/8) - 2*floor(tap/16)))}

* HYST 0: no hysteresis
VHIN0 HIN0 0 {vdd}
VHIN1 HIN1 0 {vdd}

.param vtrip={0.80 + 0.02*tap}
.param vrel={vtrip}
