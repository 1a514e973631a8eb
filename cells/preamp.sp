* preamp: PMOS pair, NMOS mirror load, short-L NMOS second stage
.subckt preamp VDDA VSS INT INR VBP VBP2 CG OUT2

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
* 160 uA a side in two halves, gm/ID 10, L 1 um: the lower VGS keeps the pair
* saturated at 1.08 V, 105 C, where the load's VGS is highest (gm/ID 7 left
* -64 mV at ss_hot, fast). WL 18 um2 a side holds its share of offset near
* 0.7 mV at the input.
XMLA1 D    D VSS VSS sg13_lv_nmos w=9.2u l=1u ng=2
XMLB1 OUT1 D VSS VSS sg13_lv_nmos w=9.2u l=1u ng=2
XMLB2 OUT1 D VSS VSS sg13_lv_nmos w=9.2u l=1u ng=2
XMLA2 D    D VSS VSS sg13_lv_nmos w=9.2u l=1u ng=2

* OUT1 CLAMP
* Conducts only while OUT2 (its gate, CG) is low, at idle: it returns the
* pair's excess current to the diode and holds OUT1 low enough for INR to
* stay saturated. At the trip point it is off and adds no offset. n-well on
* its own source (no body effect), 8 um: at 1.08 V, VTAP 0.382 V, fast mode
* OUT1 sits 0.166 V above D at ss_cold and 0.129 V at ss_hot, which leaves
* INR 111 and 42 mV of saturation margin (op point of bias and preamp).
XMC D CG OUT1 OUT1 sg13_lv_pmos w=8u l=0.13u ng=2

* SECOND STAGE
* 40 uA fast on one finger of a load half: equal density and L, so its VGS
* follows the diode's at every corner and in both modes (at L 0.13 um the
* match drifted 70 mV between tt and ss_cold).
XMN2  OUT2 OUT1 VSS  VSS  sg13_lv_nmos w=4.6u l=1u ng=1

* Load on its own diode in bias (VBP2), gm/ID 8 at L 0.5 um: 7 um of drain
* on OUT2 where two 98 um tail units left 128 fF.
XMP2A OUT2 VBP2 VDDA VDDA sg13_lv_pmos w=3.62u l=0.5u ng=1
XMP2B OUT2 VBP2 VDDA VDDA sg13_lv_pmos w=3.62u l=0.5u ng=1

* LEAKERS
* Symmetric pull-downs on both stage-1 drains and a pull-up on OUT2, so FLAG
* rests at 1 while IBIAS is absent. Without IBIAS at ff, 1.08 V, 105 C the
* tail still leaks 0.5 to 0.7 uA, which lifts OUT1 to 55 to 90 mV, and XMN2
* then leaks 0.4 to 0.9 uA: the pull-up is 0.2/5 um to stay above it (FLAG
* fell to 0 there with 0.15/10 um), and bias's VBP leaker XMKP turns the tail
* off. It shifts the trip by under 0.2 mV at the input (balance bench).
XMKD  D    VDDA VSS  VSS  sg13_lv_nmos w=0.15u l=10u ng=1
XMKO  OUT1 VDDA VSS  VSS  sg13_lv_nmos w=0.15u l=10u ng=1
XMKU  OUT2 VSS  VDDA VDDA sg13_lv_pmos w=0.2u l=5u ng=1

* OUT1 LEDGER (op point of bias, preamp and buffer at tt, 1.2 V, fast,
* balanced at 0.35 V; PSP cdd + cjd of each drain, cgg of each gate)
*   XMN2 gate                                     32.1 fF
*   XMPB1 + XMPB2 drains                          16.9 fF
*   XMLB1 + XMLB2 drains                           3.8 fF
*   XMC source                                     2.9 fF
*   XMKO drain (10 um channel)                     5.3 fF
*   sum                                           61.0 fF  (target 60 fF)
* The drawn core adds 22.8 fF of wiring on OUT1 (capacitance extraction of
* layout/core.py). OUT2 carries 7 fF of devices (XMN2 and XMP2 drains, XMC
* gate, the first inverter, XMKU) and 14.0 fF of wiring.
.ends preamp
