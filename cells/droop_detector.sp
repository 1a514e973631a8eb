* droop_detector: the macro's top level; the benches include it, the leaf cells come from the library
.subckt droop_detector VDDA VSS VSENSE VREF IBIAS TAP0 TAP1 TAP2 TAP3 HYST0 HYST1 SPEED FLAG

* rail divider, 19 taps at 0.35/(0.80+0.02k) of VSENSE, cmim-compensated
XSTR VSENSE VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 tap_string

* one-hot select of TAP, or of TAP + HYST while FLAG is 1, and true/complement
* speed, SG13G2 standard cells; FLAG feeds back into the decode
XDEC TAP0 TAP1 TAP2 TAP3 HYST0 HYST1 FLAG SPEED SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 FAST FASTB VDDA VSS tap_decode

* one transmission gate a tap onto VTAP
XMUX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 VTAP VDDA VSS tap_mux

* IBIAS mirror, x8 by drain-switched units, VBP for tail and stage-2 loads
XBIAS VDDA VSS IBIAS FAST FASTB VBP VBP2 bias

* preamp and buffer: VTAP on the diode-side gate, VREF on the OUT1 side
XCORE VDDA VSS VTAP VREF VBP VBP2 FLAG core

* VREF DECOUPLING
* Stage 1 swings OUT1 and VCS; the INR devices' Cgd and Cgs couple that into
* VREF. At the moment FLAG switches, fast mode, VREF had moved 5 mV with 3 pF
* and 2.2 to 2.7 mV with 10 pF over the four corners (delay bench); 20 pF in
* four equal plates brings it under 1.6 mV, a tenth of the 15.9 mV tap drive
* at 50 mV of rail overdrive.
XCREF1 VREF VSS cap_cmim w=58u l=58u
XCREF2 VREF VSS cap_cmim w=58u l=58u
XCREF3 VREF VSS cap_cmim w=58u l=58u
XCREF4 VREF VSS cap_cmim w=58u l=58u
.ends droop_detector
