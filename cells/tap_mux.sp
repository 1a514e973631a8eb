* tap_mux: 19 one-hot transmission gates onto VTAP
.subckt tap_mux T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 VTAP VDDA VSS

* At 0.35 V only the NMOS conducts at ss_cold: 4 um gives about 0.6 kOhm,
* 0.15 ns into the pair's gate. The PMOS half is minimum size.
XMN0  T0  SEL0   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP0  T0  SELB0  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1  T1  SEL1   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP1  T1  SELB1  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN2  T2  SEL2   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP2  T2  SELB2  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN3  T3  SEL3   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP3  T3  SELB3  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN4  T4  SEL4   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP4  T4  SELB4  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN5  T5  SEL5   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP5  T5  SELB5  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN6  T6  SEL6   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP6  T6  SELB6  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN7  T7  SEL7   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP7  T7  SELB7  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN8  T8  SEL8   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP8  T8  SELB8  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN9  T9  SEL9   VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP9  T9  SELB9  VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN10 T10 SEL10  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP10 T10 SELB10 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN11 T11 SEL11  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP11 T11 SELB11 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN12 T12 SEL12  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP12 T12 SELB12 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN13 T13 SEL13  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP13 T13 SELB13 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN14 T14 SEL14  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP14 T14 SELB14 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN15 T15 SEL15  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP15 T15 SELB15 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* HYSTERESIS TAPS
* T16 to T18 carry VTAP only while FLAG is 1 with HYST at 1 to 3
XMN16 T16 SEL16  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP16 T16 SELB16 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN17 T17 SEL17  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP17 T17 SELB17 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN18 T18 SEL18  VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP18 T18 SELB18 VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends tap_mux
