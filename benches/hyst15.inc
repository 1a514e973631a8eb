* hyst15.inc: the detector of detector.inc at TAP 15 with HYST set by the parameter hyst (0 to 3),
* shared by the hysteresis benches; the kit inverters of detector.inc drive the pins, so
* their inputs carry the complement of each bit. The bench drives node RAIL.
.include $ROOT/benches/detector.inc

VTIN0 TIN0 0 0
VTIN1 TIN1 0 0
VTIN2 TIN2 0 0
VTIN3 TIN3 0 0
VHIN0 HIN0 0 {vdd*(1 - (hyst - 2*floor(hyst/2)))}
VHIN1 HIN1 0 {vdd*(1 - floor(hyst/2))}

.param vtrip=1.10
.param vrel={vtrip + 0.02*hyst}
