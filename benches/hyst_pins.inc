* hyst_pins.inc: TAP (or TAP2) at 15 and HYST from the parameter hyst (0 to 3) on the inverters
* of detector.inc or detector_b.inc, for benches that start with the rail above the trip point,
* shared by hyst15.inc and b_hyst_delay; their inputs carry the complement of each bit.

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
