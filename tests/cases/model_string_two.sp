* a two-unit string with one tap between the units: V = 1/2 of the top, and each unit's
* relative error e moves it by e/4, so the tap's sigma is sigma_unit * sqrt(2)/4
.subckt tap_string VSENSE VSS T0
XR1 VSENSE T0 VSS rppd w=0.5u l=2u
XR2 T0 VSS VSS rppd w=0.5u l=2u
.ends
