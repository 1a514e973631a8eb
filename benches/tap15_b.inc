* tap15_b.inc: channel B of detector_b.inc at TAP2 15, HYST 0, shared by its benches; the deck
* drives RAIL (channel B's rail) and RAILA (channel A's).
.include $ROOT/benches/detector_b.inc

VTIN0 TIN0 0 0
VTIN1 TIN1 0 0
VTIN2 TIN2 0 0
VTIN3 TIN3 0 0

* HYST 0: no hysteresis
VHIN0 HIN0 0 {vdd}
VHIN1 HIN1 0 {vdd}
