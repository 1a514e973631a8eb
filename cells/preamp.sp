* preamp: PMOS pair, NMOS mirror load, short-L NMOS second stage
.subckt preamp VDDA VSS INT INR VBP OUT2

* TAIL
* 8 units of 40 uA (320 uA fast, 40 uA low power), gm/ID 19 and L 1 um so that
* vdss stays near 0.11 V at ss_cold; the pair then fits under 1.08 V.
XMT1 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMT2 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMT3 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMT4 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMT5 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMT6 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMT7 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMT8 VCS VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8

* INPUT PAIR, ABBA
* 160 uA a side, gm/ID 14, L 0.5 um: VSG 0.56 V at ss_cold, WL 48 um2 a side.
* INT drives the diode side so the stage-1 swing kicks VREF, not the tap.
XMPA1 D    INT VCS VCS sg13_lv_pmos w=48u l=0.5u ng=4
XMPB1 OUT1 INR VCS VCS sg13_lv_pmos w=48u l=0.5u ng=4
XMPB2 OUT1 INR VCS VCS sg13_lv_pmos w=48u l=0.5u ng=4
XMPA2 D    INT VCS VCS sg13_lv_pmos w=48u l=0.5u ng=4

* MIRROR LOAD, ABBA
* 160 uA a side in two halves, gm/ID 7, L 1 um: WL 8 um2 a side keeps the
* load's share of input offset near 1 mV; the mirror pole stays under 0.1 ns.
XMLA1 D    D VSS VSS sg13_lv_nmos w=4.05u l=1u ng=1
XMLB1 OUT1 D VSS VSS sg13_lv_nmos w=4.05u l=1u ng=1
XMLB2 OUT1 D VSS VSS sg13_lv_nmos w=4.05u l=1u ng=1
XMLA2 D    D VSS VSS sg13_lv_nmos w=4.05u l=1u ng=1

* OUT1 CLAMP
* Conducts only while OUT2 is low (idle): it returns the pair's excess current
* to the diode and holds OUT1 low enough for INR to stay saturated. With OUT2
* at or above mid-rail it is off, so it adds no offset at the trip point.
* n-well on its own source (no body effect) and 8 um: at ss_cold, 1.08 V,
* VTAP 0.382 V, fast mode it carries 26 uA and holds OUT1 0.133 V above D,
* which leaves INR 49 mV of saturation margin (4 um with the well on VDDA:
* 0.186 V and -3 mV). It cost 0.1 ns of the rising-rail delay at tt (delay
* bench with an ideal-resistor stand-in for the string).
XMC D OUT2 OUT1 OUT1 sg13_lv_pmos w=8u l=0.13u ng=2

* LOW CLAMP
* Its mirror image: conducts only while OUT2 is high (FLAG 1) and holds OUT1
* near D instead of near ground, so the rising-rail decision starts from a
* small OUT1 swing, and VREF takes a smaller kick. Off at the trip point
* (OUT2 - OUT1 about 0.1 V). It cut the rising-rail delay at ss_hot, fast mode
* from 5.42 to 4.47 ns (delay bench); 8 um gained nothing more.
XMCN D OUT2 OUT1 VSS sg13_lv_nmos w=4u l=0.13u ng=1

* SECOND STAGE
* 80 uA fast: one load half, so its VGS equals the diode's at every corner
* and in both modes. At L 0.13 um the VGS match drifted by 70 mV between tt
* and ss_cold, 2.6 mV at the input.
XMN2  OUT2 OUT1 VSS  VSS  sg13_lv_nmos w=4.05u l=1u ng=1
XMP2A OUT2 VBP  VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8
XMP2B OUT2 VBP  VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8

* LEAKERS
* Symmetric pull-downs on both stage-1 drains and a pull-up on OUT2, near 1%
* of the low-power currents, so FLAG rests at 1 while IBIAS is absent.
XMKD  D    VDDA VSS  VSS  sg13_lv_nmos w=0.15u l=10u ng=1
XMKO  OUT1 VDDA VSS  VSS  sg13_lv_nmos w=0.15u l=10u ng=1
XMKU  OUT2 VSS  VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1

* OUT1 LEDGER (operating point at tt, 1.2 V, fast, balanced at 0.35 V; PSP
* intrinsic and junction capacitances of each device on OUT1)
*   XMN2 gate (cgg)                               30.3 fF
*   XMPB1 + XMPB2 drains (cdd + cgd + cjd)        21.9 fF
*   XMLB1 + XMLB2 drains                           3.1 fF
*   XMC source junction (its n-well not modelled)  2.9 fF
*   XMKO drain (10 um channel)                     4.1 fF
*   wire estimate CWOUT1                           5.0 fF
*   sum                                           67.3 fF  (target 60 fF)
* An AC current into OUT1 at the same point sees 117 fF at 0.5 to 2 GHz: the
* sum plus what couples through VCS and XMN2's Miller capacitance. XMN2's
* gate is the largest share: its L of 1 um buys the VGS tracking above.

* ESTIMATED WIRE LOADS
* dropped once the core is drawn and extracted
CWOUT1 OUT1 VSS 5f
CWD    D    VSS 5f
CWCS   VCS  VSS 10f
.ends preamp
