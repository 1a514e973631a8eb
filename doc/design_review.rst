Design review
=============

The plan was reviewed before any circuit by reading it against the specification, with short
ngspice runs on the kit's devices for its figures (R1 to R12), and a second reading added C1 and
C2. The first cut was then run with its benches at the hot corners and the crossings (findings 1
to 8, R13 to R19), and building the model, the logic and the faults gave findings 9 to 13. Last,
the landed design was run and the plan for hysteresis, a second rail and the whole macro was read
(R20 to R25), and building the hysteresis gave findings 14 to 16, the second rail findings 17
to 20, and widening the chatter bench finding 21. A fourth reading of the plan for every trip
code gave R26 to R30, and building it findings 22 to 25; the fix of finding 21 gave finding 26.

Severity:

- high: a binding row of the specification fails, or FLAG is wrong
- medium: a project row, a margin or a budget fails
- low: a bench, a record or the run time

The CI run is ``signoff run signoff/droop.toml`` as ``.ci/run`` calls it on a clean clone, with the
core drawn and extracted (figures in build/signoff/droop/report.json and spec/table.md); "CI run of
X" names the commit. "Crossings" and "mismatch" are ``make crossings`` and ``make mismatch`` on the
extracted core, recorded in docs/crossings.md with the commit of their cells.

.. list-table::
   :header-rows: 1
   :widths: 4 24 6 24 20 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - Miller kick into the tap. With VTAP on the pair device whose drain is OUT1, its Cgd (10 to
       17 fF) times the stage-1 swing draws 7 to 9 fC through the 17 to 22 kOhm tap: 7 to 19 ns
       at TAP 15, fast mode, and resolve fails with it.
     - high
     - VTAP on the diode-side gate (INT), VREF on the output-side gate (INR); a two-inverter buffer
       keeps FLAG's polarity; the VREF cmim sized for a kick under 1.6 mV.
     - Delay bench at every corner, ``vref_dip_mv`` (VREF's move when FLAG switches).
     - Met: 1.19 to 1.43 mV in fast mode over the four corners, 0.55 to 0.85 mV in low-power mode
       (20 pF); 2.2 to 2.7 mV with 10 pF, recorded in docs/failures.md.
   * - R2
     - Input RC of the string. 22 kOhm Thevenin at T15 into 90 to 290 fF of gate, junction and
       wire takes 2 to 6 ns to cross VREF, against a 0.7 ns share; at ss_cold the mux conducts
       through its NMOS alone at 0.35 V.
     - high
     - cmim across three sections of equal RC (tap_string.py), T15 at least 20 times its MOS load;
       the selected NMOS switch sized for R_on*C under 0.2 ns at ss_cold, 1.08 V.
     - AC run of the string alone at tt and ff_cold against the load from an .op of mux and pair;
       delay bench (``vtap_step_error_pct``); string bench (``step_error_pct``).
     - T15 holds 20.4 times its largest MOS load; VTAP 1 ns after the rail step within -1.5 to
       +2.2 % of its settled step (fast mode, four corners); ``step_error_pct`` -0.88 to +0.51 %.
   * - R3
     - Stage-1 node swamped by stage 2. Stage 2 at the mirror load's density and L puts 0.3 to
       0.45 pF on OUT1: 15 to 25 ns in fast mode, 60 to 100 ns in low power.
     - high
     - Stage-2 NMOS at short L, VGS matched to the diode; stage 2 on its own small load; a ledger of
       OUT1's capacitance in cells/preamp.sp (target 60 fF or less).
     - Capacitance extraction of the drawn core; delay and function at every corner.
     - Met: extracted wiring on OUT1 22.8 fF; function 32 of 32 at every corner; delay_fast
       3.34 ns at ss_hot on the extracted core (CI run of e7d1dc9).
   * - R4
     - Headroom at ss_cold, 1.08 V. At L 0.13 um and gm/ID 10 the pair's VSG is 0.68 V
       (measured): 0.35 + 0.68 + 0.13 V of tail saturation is 1.16 V, above 1.08 V.
     - high
     - gm/ID targets at the fast-mode current from the ss_cold table; pair near gm/ID 12 at
       L >= 0.5 um, tail at gm/ID >= 16 and L >= 1 um; droop.size refuses a margin under 30 mV.
     - tests/test_size.py (tail at gm/ID 8, pair at L 0.13 um, the first clamp's rise, each to be
       refused); headroom row.
     - Met: the test passes, refusals seen; headroom 43.4 mV at ss_cold, 1.08 V, fast mode.
   * - R5
     - Headroom only at balance. The detector idles steered, where the common source rises 20 to
       70 mV; a row measured at balance cannot see the tail fall into triode there.
     - medium
     - The headroom row covers the trip point and 100 mV either side, both modes;
       ``idle_margin_mv`` reported at vsense_max.
     - Headroom bench.
     - Met: least margin 43.4 mV (fast) and 148.5 mV (low power); ``idle_margin_mv`` at
       vsense_max (rail 220 mV above TAP 15's trip, 520 mV above TAP 0's) -33.9 mV in fast mode,
       119.7 mV in low power: reported, outside the row's range.
   * - R6
     - String ratio drifts with heads. rppd heads (-950 ppm/K against +170 ppm/K, off the sheet
       corner) on segments of 470 Ohm to 45 kOhm move the T15 trip -4.6 mV at ss_hot and +5.1 mV
       at ff_cold, the whole trip-error share.
     - medium
     - One unit rppd throughout, in series and parallel (tap_string.py).
     - String bench at every corner (``t15_error_ppm``, ``worst_error_ppm``).
     - Met: worst tap ratio error 94.9 ppm, T15 -9.3 ppm, equal within 0.02 ppm at all four
       corners.
   * - R7
     - Polarity that benches cannot see. A preamp written as OUT2 = A(INP - INN) inverts FLAG,
       while offset, power and a delay timed at any 50 % crossing still pass.
     - high
     - Preamp inputs named by the device they drive (INT, INR); delay and resolve time FLAG rising
       on the falling step and falling on the rising one, and check its final level.
     - Delay and resolve (``flag_ok``); planted fault mirror_side (stage 1 inverted) must fail
       function_typical.
     - Met: ``flag_ok`` 1 at every corner; mirror_side caught (faults check of the CI run). The CI
       run of 8ceb831 did not catch it, because its patch changed layout/core.py while the
       detector was judged on the GDS drawn before the patch; the fault now redraws the core
       (``build = "make layout"`` in signoff/droop.toml).
   * - R8
     - FLAG undefined without bias. With IBIAS at 0, or while VBP is pulled down after power-up
       (about 0.4 us), OUT1 and OUT2 float and FLAG may sit at 0: no stretch while blind.
     - high
     - Symmetric leakers XMKD, XMKO on the stage-1 drains and pull-up XMKU on OUT2
       (cells/preamp.sp); VBP leaker XMKP (cells/bias.sp).
     - Modes bench (IBIAS absent; IBIAS 1 us after VDDA): rows modes_noibias,
       modes_startup_flag0, modes_startup_flag1.
     - Met at every corner in both modes (CI run of e7d1dc9). On the way FLAG stayed at 0 at ff
       1.08 V 105 C without IBIAS, fixed by XMKU at 0.2/5 um and XMKP (docs/failures.md, FLAG at 0
       without IBIAS at ff, 105 C): FLAG at 100 % of VDDA from 1 us after VDDA at every corner in
       both modes, up for good 0.73 us after VDDA at ff_hot_lo, fast, the latest (CI run of
       e7d1dc9). XMKP moved the trip 0.89 mV at the pair's input at ff_cold, low power
       (balance_offset, CI run of 8ceb831); the VBP2 leaker XMKP2 brought it to -0.46 to
       +0.42 mV over the six corners (CI run of e7d1dc9), with one crossing still missed
       (docs/failures.md, trip shift from the VBP leaker).
   * - R9
     - SPEED toggle starves the bias. Switching 7 mirror units by their gates shares the diode's
       charge: every mirror is off for about 20 to 30 ns, and a droop in that window is missed.
     - high
     - Gates of all 8 units on the diode; the 7 switched in their drains (cells/bias.sp).
     - Modes_speed bench: SPEED toggled both ways with the rail 50 mV either side of the trip.
     - Met: modes_speed_crossings 0 at every corner (CI run of e7d1dc9).
   * - R10
     - Power tie of the x8 pin. Buying stage-1 speed with current breaks power_lp: a 420 uA fast
       tail is 52 uA in low power, about 123 uW.
     - high
     - Split: tail 40/320 uA, stage 2 10/80 uA, bias branch 5/40 uA.
     - Power rows (power bench).
     - Met: 562 uW fast and 93.6 uW low power at tt, the larger flag state.
   * - R11
     - Model misses delay terms. String RC plus gm1*Vin on C1 omits the kick, R_on (2 times
       between ff_cold and ss_cold), the mirror pole and dV1's spread (about 13 %): it cannot hold
       15 %.
     - high
     - droop.model: t_mux (string and mux step response), stage-1 slewing with dV1, C1, Cgd, gm1
       and R_on, the VREF kick, the mirror pole, stage 2 and the buffer, each from block runs at
       the corner (model bench).
     - Row model_delay at every corner.
     - Met: 1.58 to 7.88 % over the six corners, 7.88 % at fs_hot_hi (CI run of 4a9115d); two
       failures on the way in docs/failures.md (model delay with stage 1's small-signal
       capacitance, model reading a slow tap too early).
   * - R12
     - Planted offset fault inside the limit. A pair at a quarter of its area gives 3 sigma of 22
       to 25.5 mV with a 50-sample spread of about 10 %: it may fail nothing.
     - medium
     - The pair at a ninth of its area, W 16 um, L 0.17 um in schematic and layout
       (tests/faults/pair_ninth.patch): faults pair_ninth_offset (fails = spec:offset) and
       pair_ninth_model (fails = spec:model_offset_pair). The design is not made weaker to catch
       the fault.
     - ``signoff sim`` of the offset bench on a patched copy; faults check of the CI run of
       94de6e8.
     - Listed miss: the offset row reaches only -18.33 mV (mean and 3 sigma of 50 samples, tt
       1.08 V, fast), inside +-24 mV, because this pair (48 um2 a side) is a small part of the
       offset: the load, stage 2 and string bring the clean design's sigma to 3.27 mV at the rail,
       6.02 mV with the fault. The model's pair prediction catches it (model_offset_pair 1.34 to
       1.35 mV against 1.0 mV over the six corners). Faults check of the CI run of 94de6e8; the
       CI runs of ffa8036 and 4a9115d, on the cells before the hysteresis and with the offset
       bench's single 0.25 mV sweep, gave -16.66 mV.
       ``droop:faults:*pair_ninth_offset*`` stands in signoff/pending.
   * - C1
     - Pair out of saturation at idle with a plain mirror. At ss, -40 C, 1.08 V, TAP 15 and the
       rail at 1.20 V (VTAP 0.382 V, 100 mV above the trip) the pair splits its current unequally
       and a plain NMOS mirror cannot take the difference: OUT1 rises until the OUT1-side device
       leaves saturation.
     - medium
     - PMOS clamp XMC from OUT1 to the mirror diode, gated by OUT2, on only while the detector
       idles: 8 um wide, n-well on its source. droop.size checks the tail and both pair devices
       with INT at 0.382, 0.35 and 0.318 V against INR at 0.35 V, both modes, and refuses a margin
       under 30 mV.
     - droop.size and its test (fed the first clamp's rise, refusal seen); headroom bench at the
       same three points.
     - Fixed: headroom row met (43.4 mV). The operating point at that corner leaves the OUT1-side
       device 49 mV and the tail 41 mV (fast); droop.size passes with 55 mV on the OUT1 side and
       41 mV on the tail (fast).
   * - C2
     - Settling after a SPEED change. Eight times the tail current lifts the pair's common source
       by about 0.1 V; the pair's gate capacitance couples part into VTAP, which recovers through
       the tap over about 100 ns while VBP and its cmim settle, so a 50 mV droop soon after may
       miss the new mode's delay limit.
     - medium
     - The pin table states a settling time after a SPEED change.
     - Modes_speed bench: the 50 mV step 20 ns after each change, held to the new mode's limit.
     - Met: modes_settle_fast 3.57 ns (ss_hot), modes_settle_lp 6.62 ns (ff_hot_lo) (CI run of
       e7d1dc9).
   * - 1
     - Headroom at hot, low supply: -64 mV at ss 1.08 V 105 C, fast.
     - medium
     - NMOS mirror load at gm/ID 10 (docs/failures.md, pair out of saturation at hot); gm/ID
       tables at ss and ff 105 C (droop.gmid); droop.size's rule at ss_hot and ss_cold, both
       modes, trip and 100 mV either side.
     - tests/test_size.py (test_design_headroom, test_hot_model_tracks_bench,
       test_hot_tables_missing); project row headroom_hot; headroom bench at every corner and
       crossing.
     - Fixed: headroom_hot 42.3 mV at ss_hot, fast; headroom 47.5 mV at ss_cold (CI run of
       e7d1dc9); crossings: least 29.2 mV (sf 1.32 V 105 C, fast) on the cells of f9fe68b,
       31.1 mV on those of 94de6e8.
   * - 2
     - delay_fast 4.01 ns at ss_hot.
     - high
     - Stage-2 load on its own diode (finding 4, R14).
     - Delay bench on the extracted core, every corner; crossings; mismatch.
     - Fixed: delay_fast 3.34 ns at ss_hot on the extracted core, 2.07 ns at the fastest corner
       (CI run of e7d1dc9); crossings at most 3.37 ns (ss 105 C, bcs passives); 20 mismatch
       samples at ss_hot: mean and 3 sigma 3.79 ns (cells of f9fe68b). With the hysteresis
       (cells of 94de6e8): delay_fast 3.44 ns at ss_hot in CI, crossings at most 3.46 ns,
       mismatch 3.86 ns.
   * - 3
     - delay_lp 47.7 ns at fs 1.32 V 105 C (R19).
     - high
     - Low clamp XMCN removed and stage 2 on its own load (docs/failures.md, FLAG held near
       mid-rail by the low clamp); ff_hot_lo and fs_hot_hi kept as corners of signoff/droop.toml.
     - Delay bench at those corners, so delay_lp holds there; crossings.
     - Fixed: delay_lp 9.27 ns at ss_hot, 7.77 ns at ff_hot_lo and 9.24 ns at fs_hot_hi (CI run
       of e7d1dc9); crossings at most 9.55 ns (ss 105 C, bcs; cells of f9fe68b and of 94de6e8
       alike).
   * - 4
     - OUT2 load about 128 fF.
     - high
     - Stage-2 load: two 3.62 um PMOS on their own diode (VBP2).
     - OUT2 ledger in cells/preamp.sp; capacitance extraction of the drawn core
       (signoff/core.toml).
     - Fixed: 12 fF of devices and 14.0 fF of extracted wiring on OUT2.
   * - 5
     - Middle-section taps slow (TAP 7 4.2 ns at tt).
     - medium
     - None kept: three attempts on the pair and mux load (docs/failures.md, middle taps slower
       than TAP 15) each broke headroom's 30 mV rule or did not help; the rows are stretch rows
       at 4 ns and gate nothing.
     - Taps bench: all 16 taps at tt (taps_typical), TAPs 6 to 8 at every corner (taps_corners).
     - Listed: taps_typical 4.14 ns (TAP 7 at tt; five taps over 4 ns) and taps_corners 5.07 ns
       (TAP 7, ss_hot), against 4 ns (CI run of e7d1dc9).
   * - 6
     - Idle clamp loop not shown stable.
     - medium
     - None kept after three attempts (docs/failures.md, clamp loop gain margin); stability_gm and
       stability_short stand in signoff/pending with the best figure.
     - Stability bench: loop gain broken at the clamp gates, rail from 1.00 V to vsense_max in
       5 mV steps, both modes, every corner; 20 mV idle-side step at the worst point.
     - Listed: gain margin 3.43 dB at ff_hot_lo in low power and 4.22 dB there in fast mode,
       against 10 dB; the loop gain reaches 0 dB nowhere; 30 rail points short at ff_hot_lo,
       fast (CI run of e7d1dc9). stability_flag_crossings met: no FLAG crossing on the 20 mV steps
       at any corner.
   * - 7
     - No run times a droop from vsense_max.
     - medium
     - Rows modes_droop_fast and modes_droop_lp.
     - Modes bench: droop from vsense_max to 50 mV below the TAP 15 trip.
     - Fixed: modes_droop_fast 2.63 ns (ss_hot) and modes_droop_lp 9.21 ns (fs_hot_hi) (CI run of
       e7d1dc9).
   * - 8
     - Pair and mirrors off the gm/ID rule of thumb, with no test.
     - low
     - The mirror load now at gm/ID 10 as the rule asks; the pair's departure held by a test.
     - tests/test_size.py::test_refuses_pair_gm_id_10: the design's sizing with the pair at
       gm/ID 10 (L 0.5 um) must be refused by droop.size's headroom rule.
     - Fixed: the test passes. The pair at gm/ID 10 needs VSG 0.62 V at ss -40 C, which leaves the
       tail in triode at the trip point (fast mode, ss_cold) and under 30 mV at ss_hot.
   * - 9
     - The model's low-power delay reads high.
     - low
     - None: the datasheet states the errors and gives the transistor points; no row holds these
       points.
     - Transistor points at tt (``make model-points``: TAPs 0, 7 and 15; 20, 50 and 200 mV; both
       modes) beside the model's curves.
     - Listed in the datasheet: low power 6 to 27 % high at 20 mV and 41 to 56 % high at 50 and
       200 mV (OUT2 charged with its small-signal capacitance, about 40 fF, where the transient
       slews it like about 26 fF, an estimate); fast mode within 5 % at TAPs 0 and 15 at 20 and
       50 mV, 16 to 17 % low at 200 mV and 20 to 27 % high at TAP 7 at 20 and 50 mV.
   * - 10
     - The model's falling-rail edge reads low.
     - low
     - None: model_delay judges the slower edge, the rising rail, which leads at every corner.
     - Model bench logs at each corner: both edges beside the transistors'.
     - Listed: the falling rail 13 % low at tt (1.78 against 2.04 ns).
   * - 11
     - FAST and FASTB drive 14 switch gates each in bias.sp, not 7.
     - low
     - flow/tap_decode.sdc loads them with 50 fF (SEL 20 fF).
     - Flow bench, ``signoff sim`` at tt.
     - slack_slow_ns 0.324 and slack_fast_ns 0.136 with the decode without SELB (0.394 and
       0.164 before).
   * - 12
     - The platform Liberty under $FLOW_HOME differs from the kit's copies under $PDK_ROOT (the
       files part from line 21).
     - low
     - None: the flow's timing uses the platform's own files, as ORFS's CORNERS sets them; the
       logic's transistor runs use the kit's SPICE cells, not Liberty.
     - None.
     - Not investigated.
   * - 13
     - logic_reset's row speaks of the routed netlist.
     - low
     - benches/logic.py runs the reset test on the Yosys mapping of the RTL and on the
       committed cells/tap_decode.sp, with the kit's Verilog cell models.
     - Logic bench; the flow run's 6_final.v (flow bench, ``signoff sim`` at tt).
     - Listed: the routed netlist is not simulated, because benches share no results. 6_final.v
       holds the mapping's logic cells plus 37 sg13g2_buf_1 that the flow inserts at the ports;
       these hold no state, but the reset test has not been run on them.
   * - R13
     - Headroom at hot, low supply. Fast mode: -64 mV at ss 1.08 V 105 C, -82 mV at sf 1.08 V
       105 C, -54 mV at ff 1.08 V 105 C, -42 mV at fs 1.32 V 105 C; tables and rule were cold
       only.
     - medium
     - As finding 1.
     - As finding 1.
     - Fixed (finding 1).
   * - R14
     - Stage-2 load on the tail's bias. Two 98 um PMOS at gm/ID 18.5 put about 128 fF on OUT2;
       the rising-rail edge misses 4 ns at ss_hot (4.01 ns) and sf hot (4.33 ns).
     - high
     - As finding 4; the stage-2 diode fed by switched 2.5 uA NMOS units (one in low power, eight
       fast).
     - Power bench for the new branch.
     - Fixed: power_fast 524 uW and power_lp 82.6 uW at tt (CI run of e7d1dc9), against 93.6 uW
       low power in the first cut.
   * - R15
     - Stability row with no 0 dB crossing. The loop gain stays near -8 dB (estimate), so a
       phase-margin row has no figure.
     - low
     - Phase margin where the loop gain crosses 0 dB, gain margin where it does not; a point with
       neither fails the bench.
     - Stability bench.
     - Built as asked; listed: the loop gain never reaches 0 dB, so every point is judged by gain
       margin, under 10 dB in fast mode at every corner but ss_cold and in low power at
       ff_hot_lo (finding 6).
   * - R16
     - Middle-section taps slow. At 50 mV, fast: TAP 7 4.2 ns at tt and 5.7 ns at ss_hot, against
       2.5 and 4.0 ns at TAP 15.
     - medium
     - As finding 5; delay per tap in the datasheet from the taps bench.
     - Taps bench.
     - Listed (finding 5). The trial's pair at L 0.25 um was attempt 1 and left 22 mV of headroom
       at ss_hot, under the 30 mV rule.
   * - R17
     - Low-power falling-rail edge at fs hot: 47.7 ns at fs 1.32 V 105 C against 40 ns.
     - high
     - As finding 3 (cause in R19).
     - delay_lp at the corners ff_hot_lo and fs_hot_hi of signoff/droop.toml.
     - Fixed (finding 3).
   * - R18
     - Droop from the top of the rail. With VSENSE at vsense_max and TAP 15 the OUT1-side pair
       device idles 34 mV in triode (fast); no row times a droop from there.
     - medium
     - As finding 7.
     - As finding 7.
     - Fixed (finding 7).
   * - R19
     - Stage 2 not turned off in low power at hot fast-NMOS corners. OUT1 falls only to the
       mirror's triode edge, where XMN2 still sinks most of its 10 uA load: FLAG rises after
       47.7 ns at fs 1.32 V 105 C, and with XMN2 at 8.9 um never at ff 1.08 V 105 C or fs 1.32 V
       105 C.
     - high
     - XMCN removed: OUT1 falls to its floor and stage 2 turns off.
     - Delay bench in low power at ff_hot_lo and fs_hot_hi; modes bench (droop from vsense_max,
       low power).
     - Fixed: delay_lp 7.77 ns at ff 1.08 V 105 C and 9.24 ns at fs 1.32 V 105 C (CI run of
       e7d1dc9), against 47.7 ns in the first cut.
   * - R20
     - Clamp-loop margin measured as loop gain. stability_gm took -max\|T\| as the gain margin:
       3.43 dB at ff_hot_lo, low power, rail 1.105 V, where \|T\| is -3.43 dB from 1 kHz to 1 MHz
       with its phase near 0 degrees and falls to -40.7 dB at 10 GHz, where the phase reaches
       -169 degrees.
     - medium
     - The stability bench measures the phase margin at each 0 dB crossing and the gain margin
       where the phase first reaches -180 degrees (at the sweep's top as a stated lower bound
       where it never does); the low-frequency loop gain printed apart; limits 45 degrees and
       10 dB unchanged.
     - Stability bench, every corner, both modes (rows stability_short, stability_gm).
     - Fixed (CI run of 94de6e8): |T| stays under 0 dB at every rail point, corner and mode, so
       no phase margin applies; the worst gain margin is 15.4 dB where the phase reaches -180
       degrees at 1.26 GHz (ff_hot_lo, fast, rail 1.32 V), stability_short 0 everywhere; the
       low-frequency loop gain, printed, is at most -3.43 dB (ff_hot_lo, low power).
   * - R21
     - Release through uncompensated hysteresis taps. With FLAG at 1 the pair sees T17 (1.1 kOhm)
       or T18 (1.6 kOhm) into 0.4 pF: the HYST 3 release takes about 4.3 ns at ss_hot (estimate).
     - medium
     - Release rows bind at HYST 1; HYST 2 and 3 are the stretch row hyst_release_fast_all.
     - hyst_delay bench (rows hyst_release_fast, hyst_release_lp, hyst_release_fast_all).
     - ``make hysteresis`` on the cells of c0a7f6a, every corner: the release at HYST 1 takes at
       most 3.89 ns fast and 9.86 ns low power (ss_hot), met; at HYST 2 and 3 4.34 and 4.78 ns
       at ss_hot and 4.33 ns at ss_cold and HYST 3, under 4 ns at the other four corners: the
       stretch row is missed at ss_hot and ss_cold (docs/crossings.md, Hysteresis).
   * - R22
     - CI time with the new modes. Every-corner chatter, width ramps and channel B's rows add
       about 25 to 30 minutes to today's 23 on 8 cores (estimate).
     - low
     - New rows in CI at tt and their worst corner, each bench's step count stated in the README;
       every corner and mode in ``make hysteresis``, recorded in docs/crossings.md. The detector
       grew from about 430 to 726 transistors (decode 424, mux 133 with its gate drivers and
       dummy switches), and ngspice's cost goes with devices times steps: the spec check alone
       took 2682 s (CI run of a61e464). The transient benches now step by truncation error at
       trtol 1 (at most 0.5 ns through edges, 5 ns on holds; delay at tt, fast 643 steps
       against 4,456, its delays within 6 ps), KLU solves every deck without .noise (4 times
       faster on offset's DC sweeps), the model's string noise runs on each tap's copy alone,
       and the longest runs are listed first.
     - The CI run's wall time on a clean clone with an empty HOME.
     - Missed: 1982 s on a clean clone of 94de6e8 with an empty HOME (SIGNOFF PASS core,
       SIGNOFF OPEN droop), against 30 minutes: the spec check 1196 s with all eight cores busy
       to its end, the faults check 664 s, where signoff runs each fault's rows on two cores
       and the offset fault's 100 runs set the length. On the way: the spec check alone 2682 s
       (CI run of a61e464, stopped in its faults check); with the steps by truncation error and
       KLU, 2984 s in all, the faults check 1149 s (dacf58d); with each tap's noise on its own
       copy, 2045 s (ccf6e73). The same code with its records took 1839 s (CI run of fab949f,
       spec check 1045 s, faults check 668 s). With the second rail: 3044 s and 17,546 s of CPU
       on a clean clone of 1f1e001 (spec check 1985 s, faults check 961 s), channel B's rows at
       tt and their worst corner; the macro has about 1,300 transistors, 856 of them the
       decode's kit cells. ``ci:wall_time`` and ``ci:cpu_time`` stand in signoff/pending.
       Since then the decode gives no SELB (the mux's PMOS halves on SN): 995 transistors, the
       decode's kit cells 552, and a run of delay or function at tt about a quarter shorter:
       2358 s and 13,645 s of CPU (CI run of d51ab71, with every tap's rows). With larger
       largest steps in the delay, resolve, modes, modes_speed and en2 benches (their runs 4,805
       s against 5,654 s): 2623 s and 14,419 s (CI run of 2e829e7), on a machine that ran the
       unchanged benches about a fifth slower than before (stability 781 against 638 s).
   * - R23
     - Crosstalk through a shared VREF. One decision kicks 22 to 27 fC into VREF; on one shared
       40 pF node that moves the other channel's trip by 1.0 to 1.2 mV at its rail, against a
       1 mV row.
     - medium
     - Each channel's 20 pF behind its own rppd of about 5 kOhm from the pin
       (cells/vref_filter.sp: w 1 um, l 19 um).
     - crosstalk bench (rows crosstalk_trip_shift, crosstalk_flag2_crossings); each channel's own
       kick on its plate, ``vref_dip_mv`` of delay and b_delay; vref_noise (row
       vref_filter_noise).
     - Met: ``make second-rail`` (cells of ad92d20), channel B's trip moves -0.062 to -0.142 mV
       at the rail while channel A toggles at 20 MHz, six corners, both modes; no FLAG2 crossing
       5 mV above the trip. Each channel's own kick on its plate at tt, fast: 1.23 mV (A) and
       1.24 mV (B), against 1.20 mV on the shared 20 pF before. The rppd's noise shows in
       .noise: 0.97 to 1.25 times sqrt(kT/C) at the plate. The plate now recovers from its own
       kick in about 140 ns instead of 40 ns (finding 18).
   * - R24
     - Macro area. The strings' cmim is 27 pF each, and the decode's default ORFS die is
       140 x 140 um with its ring on TopMetal: 94,000 um2 before bias, mux, straps and spacing,
       against 0.1 mm2.
     - medium
     - Decode on a die sized to its cells, fed by the macro's straps; target restated at
       0.12 mm2.
     - Not built yet (it belongs to the drawn macro).
     - Not built yet.
   * - R25
     - Chatter ramp too short. A 60 mV ramp centred on the trip never reaches trip + 40 mV or
       trip + 60 mV plus noise peaks, so at HYST 2 and 3 FLAG would never fall.
     - low
     - The chatter bench ramps from trip - 30 mV to trip + 20*HYST + 30 mV and back at
       60 mV/us.
     - Chatter bench (rows chatter_extra_edges, chatter_edges_hyst0).
     - Met: ``make hysteresis`` (cells of c0a7f6a), 0 extra edges at HYST 1 at all six corners;
       at HYST 0, 2 at tt, ss_hot and ff_cold in fast mode, 0 elsewhere and in low power.
   * - R26
     - A local compensated node sees less than its plates. A node at T7 with plates to T0 and
       T15 sees 3.70 of its 6 pF to AC ground (3.33 pF at bcs, 8.1 times the 411 fF load),
       because T0 and T15 move with the load's charge.
     - medium
     - Seven compensated nodes (T0, T3, T6, T9, T12, T15, T17), each anchored by plates to
       VSENSE and VSS at its ratio, neighbours joined by 4.5 pF section plates; the anchors are
       sized by nodal analysis of all plates so that each node sees 20.0 times the largest load
       to AC ground at bcs (cells/tap_string.py). The taps between nodes reach VTAP through at
       most 0.69 kOhm (T1), the release taps through 0.52 kOhm (T18). The load is left out of the
       balance (finding 23), and a 123 fF speed-up plate from the rail to VTAP (finding 24)
       hands VTAP part of its step.
     - taps (taps_typical, taps_corners, taps_slowest, taps_lp, node_step_error),
       hyst_delay (hyst_release_fast_all, node_step_error_release); ``make taps``.
     - Met: see the CI run's rows in the README (every tap under 4 ns at ss_hot; each node's
       VTAP step within +-3 % at tt and ss_hot).
   * - R27
     - The load cannot simply be halved, and the area target fails: 320 of VTAP's 395 fF is
       the pair, every smaller pair tried failed the headroom rule, and three to four own
       dividers take 27 to 36 pF a channel.
     - medium
     - Planned at today's load: the pair is unchanged (headroom as before). The cmim ledger
       (cells/tap_string.py's header): a channel's string 39,000 um2 (58.5 pF of plates), its
       VREF filter 13,456 um2 (20.2 pF), its speed-up plate 81 um2, channel A's bias 2,329 um2
       (VBP, VBP2, IBIAS), channel B's 997 um2: 108,400 um2 of plates for the macro, and with
       the two cores (9,550 um2), muxes, decode (about 40 x 80 um) and bias outside the plates
       (the rppd rows under them) about 0.123 mm2 before MIM clearances, straps and routing,
       against the 0.15 mm2 target. The plates are 62 % of the 174,800 um2 of MIM that the kit
       recommends for a whole chip (MIM.gR): stated for the integrator.
     - The ledger; the drawn macro (not built yet).
     - Estimated, not drawn yet.
   * - R28
     - The string-current lever misstated: the string draws 14.8 uA at ff_cold already.
     - low
     - The string's resistors are unchanged (100 kOhm, 14.8 uA at 1.32 V, bcs, -40 C): the
       compensated nodes and the section plates bring the taps' Thevenin resistance down
       without more current.
     - string (string_current).
     - Met: string_current as before (CI run in the README).
   * - R29
     - The drawn decode is not the simulated one: ORFS re-synthesises the RTL.
     - medium
     - Belongs to the drawn macro.
     - Not built yet.
     - Not built yet.
   * - R30
     - The plate fault would not be caught by the taps rows alone: leaving out a plate can make
       a node's taps faster.
     - medium
     - Fault node_plate_left_out (tests/faults/node_plate_left_out.patch) leaves out T9's plate
       to VSENSE and is aimed at the two-sided row node_step_error (+-3 %, tt and ss_hot).
       At tt it leaves T9's VTAP 22 % short 1 ns after the step, and TAP 9 slower (4.77 ns;
       taps bench on a patched copy).
     - faults check (node_plate_left_out fails spec:node_step_error).
     - Caught: see the CI run in the README.
   * - 14
     - Release hand-over kicks FLAG back. With HYST 1, fast mode, ss_hot and the rail rising at
       5 mV/us, the old switch turned off 0.15 ns before the new one turned on and its channel
       charge pulled the floating VTAP 6.5 mV down for 0.4 ns while OUT2 still sat at the
       buffer's threshold: FLAG fell, rose and fell again (hyst_width).
     - high
     - Each NMOS switch gate on a local driver with a strong PMOS and a weak NMOS: a switch turns
       on fast and off slowly, so the new tap holds VTAP while the old one lets go (make before
       break); a dummy switch on SELB was tried and left a 5 mV dip for 60 ps.
     - hyst_width (rows hyst_width_error, hyst_trip_shift: four crossings or the run fails),
       hyst_delay (row hyst_release_edges) and chatter (row chatter_extra_edges).
     - Fixed, then replaced by the dummy switches of finding 16: ``make hysteresis`` (cells of
       c0a7f6a) gives four crossings in all 36 width runs at TAP 15 and one crossing after every
       release step (36 runs).
   * - 15
     - FLAG loaded by the decode. Fed back to the decode, FLAG drove seven kit cell inputs,
       19.7 fF in the kit's typical Liberty, beside the 50 fF the delay rows assume.
     - low
     - One sg13g2_buf_1 on FLAG in the mapping (cells/tap_decode.py): 2.3 fF.
     - cells/tap_decode.sp, rebuilt check; delay rows on the detector.
     - Met: FLAG drives one buffer input; delay_fast 3.44 ns at ss_hot (CI run of 94de6e8).
   * - 16
     - Droop hand-over kicks FLAG back at other taps. With the make-before-break drivers of
       finding 14 the new switch turned on in tens of ps with nothing to cancel its channel
       charge: at tt, fast mode, HYST 1, TAP 2 it pushed VTAP 13 mV up for 0.3 ns at the droop
       edge and FLAG rose, fell and rose (hyst_width at every tap: 10 of 48 fast-mode runs at
       tt; TAP 15, the rows' tap, was clean).
     - high
     - A 1.5 um dummy NMOS per switch on VTAP, gated by the switch gate's complement one
       inverter earlier, and a strong symmetric second inverter (cells/tap_mux.sp).
     - hyst_width at every tap and HYST 1 to 3: both modes at tt, fast mode at ss_cold and
       ss_hot (``make hysteresis``).
     - Fixed: four crossings in all 192 every-tap runs of ``make hysteresis`` (cells of
       c0a7f6a); width error +0.002 to +0.452 mV. The dummies' load on VTAP moved
       hyst_release_fast at ss_hot from 3.74 to 3.89 ns (limit 4 ns).
   * - 17
     - FLAG2 late without IBIAS. With channel B on and IBIAS absent, VDDA's rise coupled onto the
       IBIAS diode's gate line through twice as many units as before; the line rose to 70 mV and
       leaked away over about 1 us, both channels' units leaked into their PMOS diodes, and FLAG2
       came to 1 only 1.1 us after VDDA was up (ff 1.08 V 105 C, fast, VSENSE2 at 1.32 V, en2
       bench).
     - high
     - 2 pF of cmim on the IBIAS line (cells/bias.sp, XCIB): it stays at 5 mV, FLAG2 is at 1
       from 0.7 us.
     - en2 bench (row b_noibias), modes bench (row modes_noibias) at every corner.
     - Fixed: b_noibias 100 % at all six corners in both modes (``make second-rail``, cells of
       ad92d20).
   * - 18
     - Each VREF plate remembers its own kick longer. Behind 5 kOhm and the bench's 2 kOhm the
       plate recovers in about 140 ns instead of 40 ns, so a decision within that time of the
       last one sees up to 1.2 mV at the input (3.9 mV at the rail) of the last kick, toward the
       other state: the rising-rail edge of the delay bench, 100 ns after the falling one, came
       2.61 to 2.56 ns at tt, fast.
     - low
     - None in the circuit: the hysteresis (6.4 mV at the input at HYST 1) exceeds the residue,
       and the delay rows improve with it. The chatter, hysteresis and function rows show it.
     - chatter, hyst_delay and function rows in CI; ``make second-rail`` for channel B.
     - Seen in the CI run of 1f1e001: chatter_extra_edges 0, hyst_release_edges 1 in every
       run, width error +0.075 to +0.453 mV (0.385 mV at most on the one-channel cells),
       delay_fast 3.38 ns at ss_hot (3.44 ns before).
   * - 19
     - Two-channel decode mapped flat slows channel A's hand-over. ABC shared logic between the
       channels and mapped channel A's select with other cells than the landed decode: on the
       release at ss_hot, fast, HYST 1, SEL16 fell about 0.3 ns before SEL15 rose, VTAP swung
       4.5 mV toward FLAG = 1 for 0.3 ns at the decision point, and FLAG made a runt pulse
       (chatter: two extra edges).
     - high
     - rtl/tap_channel.sv is one channel's decode, placed twice by tap_decode; the mapper keeps
       the hierarchy through ABC, so each channel's select cones equal the landed decode's.
     - chatter and hyst_delay rows (channel A), b_hyst_delay rows (channel B), logic bench.
     - Fixed: chatter_extra_edges 0 at tt and ss_hot, HYST 1, fast (chatter bench on the cells of
       ad92d20); the CI run's rows in the README.
   * - 20
     - The IBIAS line's 2 pF slows the bias after a SPEED change. The diode's line now settles
       with about 2 pF over the diode's gm (some 60 ns at 5 uA) instead of 0.5 pF of gates, so
       20 ns after SPEED goes to 1 the tail has not settled: modes_settle_fast 3.9957 ns at
       ss_hot against 3.68 ns on the one-channel cells (CI run of 1f1e001), 4 ps inside 4 ns.
       One modes_speed run at ss_hot, fast, with 37.5 fF on the line instead gave 3.77 ns; with
       the VREF filter's rppd halved it gave 4.01 ns, so the filter is not the cause.
     - medium
     - None yet: the row is met. The levers are a smaller capacitor with a pull-down of the line
       that acts only without IBIAS, or stronger VBP leakers (finding 17 needs FLAG2 at 1 within
       1 us of VDDA without IBIAS), each to be run against modes_settle_fast and b_noibias at
       every corner.
     - modes_speed (row modes_settle_fast) at every corner, en2 (row b_noibias).
     - Met with 4 ps to spare (CI run of 1f1e001); with the plate behind 20 kOhm of rhigh and the
       speed-up plate (finding 24), 3.86 ns (CI run of d51ab71).
   * - 21
     - Hand-over undoes a marginal decision at ss_hot. With one noise seed and one ramp the
       chatter bench read 0 at HYST 1; over seeds 7, 11 and 13, 20 and 60 mV/us and 2 and 3 mV
       rms (fast, HYST 1, cells of 80dce3b) it reads 0 in all 12 cases at tt and 2, 2 and 4
       extra edges in 3 of 12 at ss_hot. At the droop edge SEL15 falls about 0.5 ns before
       SEL16 rises and VTAP floats 3.1 mV up while FLAG is at 0.9 V; at the release SEL16's
       turn-off kicks T16 13 mV and VTAP 7 mV down for 0.5 ns: FLAG turns back at both edges
       (seed 13). With seed 11 a 1 ns noise dip brings FLAG to 0.60 V and back before the
       decode (about 2 ns round the loop) has moved VTAP at all (docs/failures.md).
     - high
     - None kept in the circuit. Four attempts, in docs/failures.md: a capacitor from the buffer to
       OUT1, slow turn-off of the mux's switches, the decode with FLAG entering last, and a
       decision kick in the core (for a few ns after each FLAG edge two stacks gated by FLAG and
       by FLAG inverted through a slow inverter pushed OUT1 the way the decision went). The kick
       held every noise case, but at DC the slow inverter's output is FLAG inverted, so near
       FLAG's midpoint both stacks conduct: the benches that place the trip by a DC sweep met a
       current into OUT1 there, and the noise bench's operating point did not converge (the CI
       run of a0069f2 was stopped after 27 minutes on it). It was reverted; a window taken from
       a coupling capacitor, which draws nothing at DC, is the lever left. The bench takes
       {seed}, {ramp} and {rms} and ramps at its rate only through +-5 rms about the live
       threshold, so a 20 mV/us run costs about 340 s.
     - chatter (rows chatter_extra_edges and chatter_extra_edges_slow in CI at tt and ss_hot,
       seed 7); the three seeds, both ramps and both rms at every corner in ``make
       hysteresis``.
     - Open. On the cells of a257b05 (compensated nodes, speed-up plate) the sweep at ss_hot
       still gave 2 extra edges in 4 of 12 cases (seed 13 at 20 mV/us and 2 mV rms, seed 11 at
       20 mV/us and 3 mV rms, seeds 7 and 13 at 60 mV/us and 3 mV rms); on those of fc492f4 (the decode
       without SELB) the CI case chatter_extra_edges_slow reads 2 at tt, a listed miss in
       signoff/pending. A run of seed 13 at ss_hot with its nodes saved shows the release case:
       FLAG fell slowly with VTAP 0.9 mV above VREF, the noise took VTAP 1.6 mV below VREF
       while FLAG was at 0.2 V, and the hand-over to T15 came after the preamplifier had turned;
       the levers left are a buffer with its own hysteresis (the core drawn again) and the
       decode taking FLAG from an earlier node. With the decision kick (cells of edf8772,
       reverted) HYST 1 gave 0 extra edges in all 72 cases of the sweep at the six corners
       (docs/crossings.md), which shows the loop's delay to be the cause; still open on the
       landed cells.

   * - 22
     - Compensated nodes load the rail pin. Seven nodes anchored only to VSENSE and VSS put
       23 pF of plates on VSENSE; behind the benches' 10 Ohm the pin settled in about 0.2 ns,
       and TAP 15 took 3.65 ns at ss_hot (3.44 ns on the old chain) and modes_settle_fast
       4.50 ns (taps and modes_speed benches).
     - high
     - Section plates between neighbouring nodes, which cost the rail little charge, and
       anchors shrunk to what the 20-times rule needs: 11.7 pF on VSENSE with 4.5 pF sections.
     - taps, modes_speed.
     - Fixed with findings 23 and 24 (CI run in the README).
   * - 23
     - The selected load counted in every node's balance leaves the six unselected nodes 4 %
       long at a step, and that charge leaves the string through its 56 and 30 kOhm ends in
       about 1 us: the selected tap drifts toward the previous step (2.9 % at T15 300 ns later,
       string alone at ss_hot), and the next edge is slower (TAP 15 at ss_hot 3.67 ns with the
       whole load counted, 3.48 ns with none).
     - medium
     - The balance counts none of the load (LOAD_IN_BALANCE 0): the selected node's short step
       is shared at once through its section plates and settles in a few ns, and no charge is
       left for the slow mode.
     - taps (node_step_error), hyst_delay (node_step_error_release).
     - Fixed (CI run in the README).
   * - 24
     - modes_settle_fast over 4 ns with the new string: 4.26 ns at ss_hot (the old chain
       overshot T15 by about 2 mV for a few ns, which sped the rising edge); VTAP reaches its
       tap through the selected switch and the pair's gate in about 0.3 ns at ss_hot, and the
       mirror has not settled 20 ns after SPEED rises.
     - high
     - A 123 fF cap_cmim from each rail to its VTAP (16 % of the rail step at once, under the
       175 fF at which VTAP would pass its tap's level) and the IBIAS plate behind 20 kOhm of
       rhigh (finding 20's lever): modes_settle_fast 4.17 ns with the rhigh alone, 3.86 ns with
       both; TAP 15 at ss_hot 3.17 ns; b_noibias stays 100 % (en2 at ff_hot_lo and tt).
     - modes_speed (modes_settle_fast), taps, en2 (b_noibias).
     - Fixed (CI run in the README).
   * - 25
     - node_step_error is judged at tt and ss_hot, as planned, but VTAP is latest at ss_cold:
       there T0, T3 and T6, selected, step 4.57, 4.07 and 3.29 % short 1 ns after the rail step
       (``make taps`` on the cells of fc492f4), against +-3 %; the delays there are at most
       2.80 ns.
     - medium
     - None yet. The levers are a larger speed-up plate (up to the 175 fF at which VTAP would
       pass its tap's level) or a wider switch, each to be weighed against the hand-over kicks.
       The plate at 10 x 10 um (about 150 fF) brings ss_cold to -3.29, -2.54 and -1.57 % at
       T0, T3 and T6 (taps bench, cells of a0069f2 without the kick); at 10.4 x 10.4 um (about 164 fF)
       T0 reads -2.74 % at ss_cold but T15 +2.64 % at ss_hot and T17 +2.70 % on the release at
       HYST 2 (taps and hyst_delay benches, cells of edf8772 with the plate changed): one plate
       cannot serve T0, whose tap step is the largest share of the rail's, and T15 and T17,
       where it overshoots. Kept at 10 x 10 um.
     - ``make taps`` (every corner); the row's corners would add ss_cold once it is met.
     - Open: -3.29 % at T0, ss_cold; within +-3 % at T3 to T6 there, and at every node at the
       other five corners (-1.53 to +1.89 %, taps bench on the cells of edf8772, whose kick acted
       only after FLAG moved, after the 1 ns point).
   * - 26
     - The extraction gives a device whose source and drain are one net that net's whole junction
       area. A 1 x 1 um NMOS with its channel on OUT1 (a first form of the decision kick) came out
       with 27 um2 and 240 um of source junction, OUT1's n-well tie, and the fast delays at ss_hot
       grew 0.39 and 0.51 ns, most of it that junction (half the device gave 0.32 and 0.49 ns); a PMOS with its channel on the buffer's first inverter drew 8 um2. The
       drawn core's dummies already carry such areas on VSS and VCS, where source, drain and
       body are one net and the junction carries no voltage.
     - medium
     - No device in the core has source and drain on one signal net (the kick's later form used
       stacks, each terminal on its own net, and was reverted for finding 21's reason).
     - The extracted core's netlist (signoff core.toml, pex), delay bench at ss_hot.
     - Closed: no such device in the landed core.
