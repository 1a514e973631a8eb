* tap_mux: 19 one-hot transmission gates onto VTAP, both halves on a local gate driver
.subckt tap_mux T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 VTAP VDDA VSS

* SWITCHES
* At 0.35 V only the NMOS conducts at ss_cold: 4 um gives about 0.6 kOhm,
* 0.15 ns into the pair's gate. T16 to T18 carry VTAP only while FLAG is 1
* with HYST at 1 to 3. The PMOS half is minimum size, gated by SN, the
* complement that the gate driver below makes of SEL (the decode gives no
* SELB). Near a trip point a tap sits at 0.30 to 0.44 V, where the PMOS
* passes next to nothing (at 0.35 V, 62 nS against the NMOS's 2.6 mS at tt,
* 0.4 nS against 0.96 mS at ss_cold), but it stays for the hand-over: with
* the PMOS halves removed, VTAP dipped 4.3 mV on the release at ss_hot, HYST
* 1 (3.7 mV with them on SN) and FLAG turned back (chatter, 2 extra edges).
XMN0  T0  G0     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP0  T0  SN0    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1  T1  G1     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP1  T1  SN1    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN2  T2  G2     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP2  T2  SN2    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN3  T3  G3     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP3  T3  SN3    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN4  T4  G4     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP4  T4  SN4    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN5  T5  G5     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP5  T5  SN5    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN6  T6  G6     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP6  T6  SN6    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN7  T7  G7     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP7  T7  SN7    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN8  T8  G8     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP8  T8  SN8    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN9  T9  G9     VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP9  T9  SN9    VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN10 T10 G10    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP10 T10 SN10   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN11 T11 G11    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP11 T11 SN11   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN12 T12 G12    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP12 T12 SN12   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN13 T13 G13    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP13 T13 SN13   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN14 T14 G14    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP14 T14 SN14   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN15 T15 G15    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP15 T15 SN15   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN16 T16 G16    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP16 T16 SN16   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN17 T17 G17    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP17 T17 SN17   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN18 T18 G18    VTAP VSS  sg13_lv_nmos w=4u l=0.13u ng=2
XMP18 T18 SN18   VTAP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* GATE DRIVERS AND DUMMY SWITCHES
* With HYST at 1 to 3 each edge of FLAG hands VTAP from one tap to another
* while the preamplifier sits at its decision point, so a switch's channel
* charge on the floating VTAP can undo the decision. Driven straight from the
* decode, the old NMOS turned off first on a release and pulled VTAP 6.5 mV
* down (hyst_width, ss_hot, fast, HYST 1, TAP 15); with a fast-on, slow-off
* driver instead, the new NMOS's turn-on pushed VTAP 13 mV up at the droop
* edge and FLAG fell again (hyst_width at tt, fast, HYST 1 at TAP 2, 4, ... 12,
* where TAP + HYST changes one bit of the code and the hand-over is quickest).
* Each NMOS switch now has a dummy on VTAP, source and drain joined, gated by
* SN, the switch gate's complement one inverter earlier: the dummy takes back
* the charge the switch's VTAP side gives at each edge, at either edge and in
* any order of the two switches. 1.5 um, under the 2 um of an exact half: the
* unselected dummies are on and load VTAP (18 gates of 1.5 x 0.13 um, about
* 60 fF by estimate), and with 1 to 2 um the
* kick left is a doublet of about +-7 mV and 50 ps that no longer turns FLAG
* back at tt, ss_hot, ss_cold and ff_cold (hyst_width, HYST 1, TAP 2 and 15).
* The PMOS halves, on SN since the decode gives no SELB, switch with the
* dummies; 1.5 um still balances the two edges (hyst_width, ss_hot, fast,
* HYST 1, VTAP against each step: 3.3 mV at the droop edge, 3.9 mV at the
* release; with 1 um, 2.5 and 4.8 mV; with 2 um, 3.9 and 3.1 mV).
* The second inverter is strong (1 um and 4 um) so that the switch's edge
* follows the dummy's by tens of ps.
XMAN0  SN0  SEL0  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP0  SN0  SEL0  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN0  G0   SN0   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP0  G0   SN0   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD0   VTAP SN0   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN1  SN1  SEL1  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP1  SN1  SEL1  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN1  G1   SN1   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP1  G1   SN1   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD1   VTAP SN1   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN2  SN2  SEL2  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP2  SN2  SEL2  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN2  G2   SN2   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP2  G2   SN2   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD2   VTAP SN2   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN3  SN3  SEL3  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP3  SN3  SEL3  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN3  G3   SN3   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP3  G3   SN3   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD3   VTAP SN3   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN4  SN4  SEL4  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP4  SN4  SEL4  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN4  G4   SN4   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP4  G4   SN4   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD4   VTAP SN4   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN5  SN5  SEL5  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP5  SN5  SEL5  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN5  G5   SN5   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP5  G5   SN5   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD5   VTAP SN5   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN6  SN6  SEL6  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP6  SN6  SEL6  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN6  G6   SN6   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP6  G6   SN6   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD6   VTAP SN6   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN7  SN7  SEL7  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP7  SN7  SEL7  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN7  G7   SN7   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP7  G7   SN7   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD7   VTAP SN7   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN8  SN8  SEL8  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP8  SN8  SEL8  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN8  G8   SN8   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP8  G8   SN8   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD8   VTAP SN8   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN9  SN9  SEL9  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP9  SN9  SEL9  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN9  G9   SN9   VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP9  G9   SN9   VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD9   VTAP SN9   VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN10 SN10 SEL10 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP10 SN10 SEL10 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN10 G10  SN10  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP10 G10  SN10  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD10  VTAP SN10  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN11 SN11 SEL11 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP11 SN11 SEL11 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN11 G11  SN11  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP11 G11  SN11  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD11  VTAP SN11  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN12 SN12 SEL12 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP12 SN12 SEL12 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN12 G12  SN12  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP12 G12  SN12  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD12  VTAP SN12  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN13 SN13 SEL13 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP13 SN13 SEL13 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN13 G13  SN13  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP13 G13  SN13  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD13  VTAP SN13  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN14 SN14 SEL14 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP14 SN14 SEL14 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN14 G14  SN14  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP14 G14  SN14  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD14  VTAP SN14  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN15 SN15 SEL15 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP15 SN15 SEL15 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN15 G15  SN15  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP15 G15  SN15  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD15  VTAP SN15  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN16 SN16 SEL16 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP16 SN16 SEL16 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN16 G16  SN16  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP16 G16  SN16  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD16  VTAP SN16  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN17 SN17 SEL17 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP17 SN17 SEL17 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN17 G17  SN17  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP17 G17  SN17  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD17  VTAP SN17  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMAN18 SN18 SEL18 VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMAP18 SN18 SEL18 VDDA VDDA sg13_lv_pmos w=1u    l=0.13u ng=1
XMBN18 G18  SN18  VSS  VSS  sg13_lv_nmos w=1u    l=0.13u ng=1
XMBP18 G18  SN18  VDDA VDDA sg13_lv_pmos w=4u    l=0.13u ng=1
XMD18  VTAP SN18  VTAP VSS  sg13_lv_nmos w=1.5u  l=0.13u ng=1
.ends tap_mux
