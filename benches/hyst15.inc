* hyst15.inc: the detector of detector.inc at TAP 15 with HYST set by the parameter hyst (0 to 3),
* shared by the hysteresis benches, which start with the rail above the trip point; the kit
* inverters of detector.inc drive the pins, so their inputs carry the complement of each bit.
* The bench drives node RAIL.
.include $ROOT/benches/detector.inc

VTIN0 TIN0 0 0
VTIN1 TIN1 0 0
VTIN2 TIN2 0 0
VTIN3 TIN3 0 0

* HYST is applied 5 ns into the run, with the rail above the trip point and FLAG at 0: the
* operating point then solves the detector without the loop FLAG -> decode -> mux -> VTAP,
* which failed to converge at ss_cold (gmin and source stepping) with HYST set from the start.
VHIN0 HIN0 0 PWL(0 {vdd} 5n {vdd} 5.1n {vdd*(1 - (hyst - 2*floor(hyst/2)))})
VHIN1 HIN1 0 PWL(0 {vdd} 5n {vdd} 5.1n {vdd*(1 - floor(hyst/2))})

.param vtrip=1.10
.param vrel={vtrip + 0.02*hyst}
