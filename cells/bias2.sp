* bias2: channel B's mirror from bias's IBIAS diode, with its own PMOS diodes
.subckt bias2 VDDA VSS IBIAS ON ONB FAST FASTB VBP VBP2

* NMOS MIRROR
* The units of bias, their gates on its IBIAS diode: channel A's tail kicks
* reach this VBP only through that diode's gate line, not a shared VBP.
XMNU1 S1    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU2 S2    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU3 S3    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU4 S4    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU5 S5    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU6 S6    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU7 S7    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU8 S8    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1

* DRAIN SWITCHES
* Unit 1 on ON (EN2), units 2 to 8 on FAST (SPEED and EN2), as bias's switches
XMSN1 VBP ON    S1 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSP1 VBP ONB   S1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMSN2 VBP FAST  S2 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSN3 VBP FAST  S3 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSN4 VBP FAST  S4 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSN5 VBP FAST  S5 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSN6 VBP FAST  S6 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSN7 VBP FAST  S7 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSN8 VBP FAST  S8 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMSP2 VBP FASTB S2 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMSP3 VBP FASTB S3 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMSP4 VBP FASTB S4 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMSP5 VBP FASTB S5 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMSP6 VBP FASTB S6 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMSP7 VBP FASTB S7 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMSP8 VBP FASTB S8 VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* PMOS DIODE
XMPD VBP VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8

* VBP PULL-UP LEAKER
* As bias's XMKP: it returns VBP to VDDA without IBIAS, and with EN2 at 0,
* where the tail must be off.
XMKP VBP VSS VDDA VDDA sg13_lv_pmos w=0.15u l=5u ng=1

* VBP decoupling, 1 pF
XCBP VBP VDDA cap_cmim w=25.8u l=25.8u

* STAGE-2 LOAD FEED
XMFA1 G1   IBIAS F1 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB1 F1   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFA2 G2   IBIAS F2 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB2 F2   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFA3 G3   IBIAS F3 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB3 F3   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFA4 G4   IBIAS F4 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB4 F4   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFA5 G5   IBIAS F5 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB5 F5   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFA6 G6   IBIAS F6 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB6 F6   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFA7 G7   IBIAS F7 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB7 F7   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFA8 G8   IBIAS F8 VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMFB8 F8   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMGN1 VBP2 ON    G1 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGP1 VBP2 ONB   G1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMGN2 VBP2 FAST  G2 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGN3 VBP2 FAST  G3 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGN4 VBP2 FAST  G4 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGN5 VBP2 FAST  G5 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGN6 VBP2 FAST  G6 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGN7 VBP2 FAST  G7 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGN8 VBP2 FAST  G8 VSS  sg13_lv_nmos w=1u l=0.13u ng=1
XMGP2 VBP2 FASTB G2 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMGP3 VBP2 FASTB G3 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMGP4 VBP2 FASTB G4 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMGP5 VBP2 FASTB G5 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMGP6 VBP2 FASTB G6 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMGP7 VBP2 FASTB G7 VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMGP8 VBP2 FASTB G8 VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* STAGE-2 LOAD DIODE AND LEAKER
XMPD2 VBP2 VBP2 VDDA VDDA sg13_lv_pmos w=3.62u l=0.5u ng=1
XMKP2 VBP2 VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1

* VBP2 decoupling, 0.5 pF
XCBP2 VBP2 VDDA cap_cmim w=18.2u l=18.2u
.ends bias2
