* droop_detector: the macro's top level; the benches include it, the leaf cells come from the library
.subckt droop_detector VDDA VSS VSENSE VREF IBIAS TAP0 TAP1 TAP2 TAP3 HYST0 HYST1 SPEED FLAG VSENSE2 TAP2_0 TAP2_1 TAP2_2 TAP2_3 EN2 FLAG2

* CHANNEL A
* rail divider, 19 taps at 0.35/(0.80+0.02k) of VSENSE, cmim-compensated
XSTR VSENSE VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 tap_string

* one transmission gate a tap onto VTAP
XMUX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 VTAP VDDA VSS tap_mux

* IBIAS diode and channel A's mirror, x8 by drain-switched units, VBP for tail and stage-2 loads
XBIAS VDDA VSS IBIAS FAST FASTB VBP VBP2 bias

* VREF through its own rppd onto 20 pF
XVF VREF VREFA VSS vref_filter

* preamp and buffer: VTAP on the diode-side gate, VREF on the OUT1 side
XCORE VDDA VSS VTAP VREFA VBP VBP2 FLAG core

* SPEED-UP PLATE, about 150 fF from the rail to VTAP: VTAP reaches its tap
* through the selected switch (about 0.3 ns with the pair's gate at ss_hot), and
* this plate hands it part of its step at once: about 19 % of the rail step
* against the tap's 30 to 44 %, under the 175 fF at which VTAP would pass its
* tap's level at T17 (the plate's charge then exceeds what the pair's gate
* needs). TAP 15 at ss_hot: 3.46 ns without it, 3.38 with 41 fF, 3.28 with 79
* fF, 3.16 ns with 123 fF; modes_settle_fast 4.17, 4.07, 3.96 and 3.82 ns;
* VTAP 1 ns after the release step on T17 -3.10 % with 79 fF, -0.31 % with 123
* fF (taps, modes_speed and hyst_delay benches); with 10 x 10 um, as below: TAP
* 15's slower edge at ss_hot 3.07 ns and modes_settle_fast 3.76 ns (delay and
* modes_speed benches); VTAP's step error 1 ns after the rail step at T0 at
* ss_cold -3.29 % (-4.57 % with 123 fF) and at T15 at ss_hot +1.89 %; at 10.4 x
* 10.4 um T0 reads -2.74 % at ss_cold but T15 +2.64 % at ss_hot and T17 +2.70 %
* on the release at HYST 2 (taps and hyst_delay benches; design review, finding
* 25). MINUS (bottom plate) on the rail.
XCPE VTAP VSENSE cap_cmim w=10u l=10u

* DECODE
* one-hot select of each channel's TAP, or of TAP + HYST while its flag is 1, and
* the mirror switches; SG13G2 standard cells. FLAG and FLAG2 feed back into it.
XDEC TAP0 TAP1 TAP2 TAP3 HYST0 HYST1 FLAG SPEED TAP2_0 TAP2_1 TAP2_2 TAP2_3 EN2 FLAG2 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12 SEL2_13 SEL2_14 SEL2_15 SEL2_16 SEL2_17 SEL2_18 FAST FASTB FAST2 FAST2B ON2 ON2B VDDA VSS tap_decode

* CHANNEL B
XCHB VDDA VSS VSENSE2 VREF IBIAS SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12 SEL2_13 SEL2_14 SEL2_15 SEL2_16 SEL2_17 SEL2_18 ON2 ON2B FAST2 FAST2B FLAG2 channel_b
.ends droop_detector

* channel_b: the second sensed rail's string, mux, mirror, VREF filter, core and flag gate
.subckt channel_b VDDA VSS VSENSE2 VREF IBIAS SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12 SEL2_13 SEL2_14 SEL2_15 SEL2_16 SEL2_17 SEL2_18 ON2 ON2B FAST2 FAST2B FLAG2
XSTR VSENSE2 VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 tap_string
XMUX T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 SEL2_0 SEL2_1 SEL2_2 SEL2_3 SEL2_4 SEL2_5 SEL2_6 SEL2_7 SEL2_8 SEL2_9 SEL2_10 SEL2_11 SEL2_12 SEL2_13 SEL2_14 SEL2_15 SEL2_16 SEL2_17 SEL2_18 VTAP VDDA VSS tap_mux

* its own VBP and VBP2 from the IBIAS diode of bias, off with EN2 at 0
XBIAS VDDA VSS IBIAS ON2 ON2B FAST2 FAST2B VBP VBP2 bias2
XVF VREF VREFC VSS vref_filter
XCORE VDDA VSS VTAP VREFC VBP VBP2 FLAGC core
* speed-up plate, as channel A's
XCPE VTAP VSENSE2 cap_cmim w=10u l=10u

* FLAG2 held at 0 while EN2 is 0, when the core rests at 1 without bias
XGATE VDDA VSS FLAGC ON2 FLAG2 flag_gate
.ends channel_b
