* bias: IBIAS mirror with a x8 speed pin, PMOS diode giving VBP
.subckt bias VDDA VSS IBIAS FAST FASTB VBP

* NMOS DIODE AND MIRROR
* 5 uA per unit, gm/ID 7, L 2 um (ss_cold table). The 7 switched units keep
* their gates on the diode, so a SPEED change shares no gate charge.
XMND  IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU1 VBP   IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU2 S2    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU3 S3    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU4 S4    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU5 S5    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU6 S6    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU7 S7    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1
XMNU8 S8    IBIAS VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1

* DRAIN SWITCHES
* NMOS carries the 5 uA near VBP; the PMOS half only helps at fast corners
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
* one unit of the preamp's PMOS mirror: 40 uA fast, gm/ID 19, L 1 um
XMPD VBP VBP VDDA VDDA sg13_lv_pmos w=98u l=1u ng=8

* VBP decoupling, 1 pF
XCBP VBP VDDA cap_cmim w=25.8u l=25.8u
.ends bias
