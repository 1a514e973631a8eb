* tap15.inc: the detector of detector.inc at TAP 15, shared by the benches
* All four inverter inputs low put TAP at 15. The bench drives node RAIL.
.include $ROOT/benches/detector.inc

VTIN0 TIN0 0 0
VTIN1 TIN1 0 0
VTIN2 TIN2 0 0
VTIN3 TIN3 0 0

* HYST 0: no hysteresis
VHIN0 HIN0 0 {vdd}
VHIN1 HIN1 0 {vdd}
