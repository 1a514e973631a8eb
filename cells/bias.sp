* bias: IBIAS mirror with a x8 speed pin, PMOS diode giving VBP
.subckt bias VDDA VSS IBIAS FAST FASTB VBP VBP2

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

* VBP PULL-UP LEAKER
* Without IBIAS the eight units still leak into the diode at ff, 105 C, fast
* mode (more while the IBIAS node holds the charge that power-up couples into
* it): VBP sat 50 to 60 mV under VDDA, the tail leaked 0.7 uA and FLAG stayed
* at 0 for 3 us after power-up (modes bench, ff 1.08 V 105 C). This leaker
* sources that current instead, so VBP returns to VDDA: FLAG at 1 from 0.71 us
* after VDDA is up (1.16 us with L 10 um; power-up transient of bias and core
* at ff 1.08 V 105 C, fast, INT 0.42 V). Biased it takes 0.60 uA fast and
* 0.42 uA low power at ff 105 C, 8 % of the low-power diode current there.
XMKP VBP VSS VDDA VDDA sg13_lv_pmos w=0.15u l=5u ng=1

* VBP decoupling, 1 pF
XCBP VBP VDDA cap_cmim w=25.8u l=25.8u

* STAGE-2 LOAD FEED
* 2.5 uA a unit: two diode-unit devices in series (twice the L at equal W,
* so the narrow-width error of the 0.5 um unit cancels). One unit in low
* power, eight in fast mode, switched in their drains like the VBP units.
XMFA1 VBP2 IBIAS F1 VSS sg13_lv_nmos w=0.5u l=2u ng=1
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

* STAGE-2 LOAD DIODE
* 20 uA fast, gm/ID 8 at L 0.5 um (ss_cold table): the stage-2 load is two
* copies, so OUT2 carries about 7 um of PMOS drain instead of 196 um.
XMPD2 VBP2 VBP2 VDDA VDDA sg13_lv_pmos w=3.62u l=0.5u ng=1

* VBP2 PULL-UP LEAKER
* XMKP alone takes a share of the VBP diode's current (most at -40 C, 1.32 V,
* low power) that stage 2's load does not lose, so the trip moved 0.89 mV at
* the input at ff_cold, low power (balance bench). Taking about the same share
* from VBP2's diode holds it at -0.46 to +0.42 mV over the six corners of the
* configuration (balance bench; L 13 and 15 um gave +0.53 and +0.59 mV at
* ff_cold). Without IBIAS it turns the stage-2 load off, which XMKU does not
* need: FLAG at 1 from 0.73 us after VDDA at ff 1.08 V 105 C (modes bench).
XMKP2 VBP2 VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u ng=1

* VBP2 decoupling, 0.5 pF
XCBP2 VBP2 VDDA cap_cmim w=18.2u l=18.2u

* IBIAS DECOUPLING, 2 pF behind 20 kOhm
* Without IBIAS, VDDA's rise couples onto the diode's gate line, and with
* channel B on its units double that charge: the line rose to 70 mV and took
* 1 us to leak away, while every unit of both channels leaked into its PMOS
* diode, so FLAG2 came to 1 only 1.1 us after VDDA was up (ff 1.08 V 105 C,
* fast, VSENSE2 at 1.32 V; en2 bench). With 2 pF the line stays at 5 mV and
* FLAG2 is at 1 from 0.7 us. With IBIAS, the 5 uA charges it in about 0.2 us.
* The rhigh (20 kOhm, 40 ns with the plate) keeps the plate off the line for the
* tens of ns in which the mirror settles after SPEED changes: modes_settle_fast
* 4.26 ns with the plate on the line, 4.17 ns behind 20 kOhm, 4.02 ns without
* the plate (ss_hot, modes_speed bench, before the speed-up plate of
* droop_detector), while en2's b_noibias stays 100 %
* (ff_hot_lo and tt, en2 bench).
XCIB IBC VSS cap_cmim w=36.5u l=36.5u
XRIB IBIAS IBC VSS rhigh w=0.5u l=7u b=0
.ends bias
