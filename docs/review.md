# Review table

The project's own table of the findings of the design review of the plan (R1 to R12) and of the
cases of its second review (C1, C2; see doc/design_review.rst): the run or test that closes each,
and its result. "CI run" is `signoff run signoff/droop.toml` as .ci/run calls it; its figures are
in build/signoff/droop/report.json and spec/table.md.

| id | finding | run or test | result |
|---|---|---|---|
| R1 | Miller kick into the tap | VTAP on INT (diode side), VREF on INR; delay bench prints vref_dip_mv (VREF moved at the moment FLAG switches) at every corner | met: VREF moved 1.19 to 1.43 mV at the decision in fast mode over the four corners, 0.55 to 0.85 mV in low-power mode (20 pF); 2.2 to 2.7 mV with 10 pF, recorded in docs/failures.md |
| R2 | input RC of the string | cmim across three sections of equal RC (tap_string.py); delay bench prints vtap_step_error_pct; string bench prints step_error_pct | T15 holds 20.4 times its largest MOS load (an AC run of the string alone at tt and ff_cold, against the load from an .op of mux and pair); VTAP 1 ns after the rail step within -1.5 to +2.2 % of its settled step (fast mode, four corners); string step_error_pct -0.88 to +0.51 % |
| R3 | stage-1 node swamped by stage 2 | OUT1 ledger in cells/preamp.sp; capacitance extraction of the drawn core; delay and function at every corner | met: extracted wiring on OUT1 22.8 fF, stage 2 on its own small load; function 32 of 32 at every corner; delay_fast 3.34 ns at ss_hot on the extracted core (CI run of e7d1dc9) |
| R4 | headroom at ss_cold, 1.08 V | droop.size refuses under 30 mV (tests/test_size.py: tail at gm/ID 8, pair at L 0.13 um, the first clamp's rise); headroom row | met: tests/test_size.py passes (refusals seen); headroom row 43.4 mV at ss_cold, 1.08 V, fast mode |
| R5 | headroom only at balance | headroom bench at the trip point and 100 mV either side, both modes; idle_margin_mv reported | met: least margin 43.4 mV (fast) and 148.5 mV (low power) over the trip point and 100 mV either side; idle_margin_mv at vsense_max (rail 220 mV above TAP 15's trip, 520 mV above TAP 0's) -33.9 mV in fast mode, 119.7 mV in low power: reported, outside the row's range |
| R6 | string ratio drifts with heads | one unit rppd in series and parallel (tap_string.py); string bench at every corner (t15_error_ppm, worst_error_ppm) | met: worst tap ratio error 94.9 ppm, T15 -9.3 ppm, equal within 0.02 ppm at all four corners (string bench) |
| R7 | polarity that benches cannot see | delay and resolve time FLAG rising on the falling step and falling on the rising one and check its final level; fault mirror_side (stage 1 inverted) must fail function_typical | met: delay and resolve check FLAG's final levels (flag_ok 1 at every corner); the fault mirror_side is caught (faults check of the CI run) |
| R8 | FLAG undefined without bias | leakers XMKD, XMKO (symmetric), pull-up XMKU in cells/preamp.sp, VBP leaker XMKP in cells/bias.sp; modes bench (IBIAS absent; IBIAS 1 us after VDDA) | met: rows modes_noibias, modes_startup_flag0 and modes_startup_flag1 at every corner in both modes (CI run of e7d1dc9) |
| R9 | SPEED toggle starves the bias | the switched units switched in their drains, gates on the diode (cells/bias.sp); modes_speed bench, SPEED toggled both ways with the rail 50 mV either side of the trip | met: modes_speed_crossings 0 at every corner (CI run of e7d1dc9) |
| R10 | power tie of the x8 pin | tail 40/320 uA, stage 2 10/80 uA, bias branch 5/40 uA; power rows | met: 562 uW fast and 93.6 uW low power at tt, the larger flag state (power bench) |
| R11 | model misses delay terms | droop.model: t_mux (string and mux step response), stage-1 slewing with dV1, C1, Cgd, gm1 and R_on, the VREF kick, the mirror pole, stage 2 and the buffer, each from block runs at the corner (model bench); row model_delay at every corner | met: 1.58 to 7.88 % over the six corners, 7.88 % at fs_hot_hi (CI run of 4a9115d); two failures on the way in docs/failures.md (model delay with stage 1's small-signal capacitance, model reading a slow tap too early) |
| R12 | planted offset fault inside the limit | faults pair_ninth_offset (fails = spec:offset) and pair_ninth_model (fails = spec:model_offset_pair), tests/faults/pair_ninth.patch: the pair at W 16 um, L 0.17 um in schematic and layout | listed miss: the offset row reaches only -16.66 mV (3 sigma of 50 samples, tt 1.08 V, fast; `signoff sim` of the offset bench on a patched copy, and the same in the faults check of the CI run of 4a9115d), inside +-24 mV, because this pair (48 um2 a side) is a small part of the offset: the load, stage 2 and string bring the clean design's sigma to 3.6 mV at the rail, 5.3 mV with the fault. The model's pair prediction catches it (model_offset_pair 1.34 to 1.35 mV against 1.0 mV over the six corners, faults check of the CI run of 4a9115d). The design is not made weaker to catch the fault; droop:faults:*pair_ninth_offset* stands in signoff/pending |
| C1 | pair out of saturation at idle with a plain mirror | OUT1 clamp XMC; droop.size checks INR and the tail with VTAP at 0.382 V; headroom bench | fixed: clamp built; headroom row met (43.4 mV); droop.size checks INR and the tail at VTAP 0.382 V and passes (55 mV on the OUT1 side, 41 mV on the tail, fast) |
| C2 | settling after a SPEED change | modes_speed bench: the 50 mV step 20 ns after each change, held to the new mode's limit; the README's pin table states it | met: modes_settle_fast 3.57 ns (ss_hot), modes_settle_lp 6.62 ns (ff_hot_lo) (CI run of e7d1dc9) |

## Review of the first cut: findings 1 to 8 and cases R13 to R19

The findings of the review of the first cut (runs of the first cut's benches at the hot corners
and crossings) and its cases R13 to R19: the run or test that closes each, and its result.
"CI run" is `.ci/run` on a clean clone of commit e7d1dc9, with the core drawn and extracted;
"crossings" and "mismatch" are the runs recorded in docs/crossings.md (`make crossings`, `make
mismatch`), on the extracted core and the cells of f9fe68b, before the VBP2 leaker XMKP2.

| id | finding | run or test | result |
|---|---|---|---|
| 1 | headroom at hot, low supply: -64 mV at ss 1.08 V 105 C, fast | gm/ID tables at ss and ff 105 C (droop.gmid); droop.size's rule at ss_hot and ss_cold, both modes, trip and 100 mV either side (tests/test_size.py: test_design_headroom, test_hot_model_tracks_bench, test_hot_tables_missing); project row headroom_hot; headroom bench at every corner and crossing | fixed: the NMOS mirror load at gm/ID 10 (docs/failures.md, pair out of saturation at hot); CI run headroom_hot 42.3 mV at ss_hot, fast; headroom 47.5 mV at ss_cold; crossings: least 29.2 mV (sf 1.32 V 105 C, fast) |
| 2 | delay_fast 4.01 ns at ss_hot | delay bench on the extracted core, every corner; crossings; mismatch | fixed: CI run delay_fast 3.34 ns at ss_hot on the extracted core, 2.07 ns at the fastest corner; crossings at most 3.37 ns (ss 105 C, bcs passives); 20 mismatch samples at ss_hot: mean and 3 sigma 3.79 ns |
| 3 | delay_lp 47.7 ns at fs 1.32 V 105 C (R19) | delay bench with ff_hot_lo and fs_hot_hi kept as corners of signoff/droop.toml, so delay_lp holds there; crossings | fixed: low clamp XMCN removed and stage 2 on its own load (docs/failures.md, FLAG held near mid-rail by the low clamp); CI run delay_lp 9.27 ns at ss_hot, 7.77 ns at ff_hot_lo and 9.24 ns at fs_hot_hi; crossings at most 9.55 ns (ss 105 C, bcs) |
| 4 | OUT2 load about 128 fF | OUT2 ledger in cells/preamp.sp; capacitance extraction of the drawn core (signoff/core.toml) | fixed: stage-2 load two 3.62 um PMOS on their own diode (VBP2): 12 fF of devices and 14.0 fF of extracted wiring on OUT2 |
| 5 | middle-section taps slow (TAP 7 4.2 ns tt) | taps bench: all 16 taps at tt (taps_typical), TAPs 6 to 8 at every corner (taps_corners), stretch rows at 4 ns | listed: CI run taps_typical 4.14 ns (TAP 7 at tt; five taps over 4 ns) and taps_corners 5.07 ns (TAP 7, ss_hot), against 4 ns; three attempts on the pair and mux load in docs/failures.md (middle taps slower than TAP 15) each broke headroom's 30 mV rule or did not help; the rows are stretch rows and gate nothing |
| 6 | idle clamp loop not shown stable | stability bench: loop gain broken at the clamp gates, rail from 1.00 V to vsense_max in 5 mV steps, both modes, every corner; 20 mV idle-side step at the worst point | listed: CI run gain margin 3.43 dB at ff_hot_lo in low power and 4.22 dB there in fast mode, against 10 dB; the loop gain reaches 0 dB nowhere; 30 rail points short at ff_hot_lo, fast; the rows stability_gm and stability_short stand in signoff/pending with the best figure after three attempts (docs/failures.md, clamp loop gain margin); stability_flag_crossings met: no FLAG crossing on the 20 mV steps at any corner |
| 7 | no run times a droop from vsense_max | modes bench, droop from vsense_max to 50 mV below the TAP 15 trip; rows modes_droop_fast and modes_droop_lp | fixed: CI run modes_droop_fast 2.63 ns (ss_hot) and modes_droop_lp 9.21 ns (fs_hot_hi) |
| 8 | pair and mirrors off the gm/ID rule of thumb, no test | tests/test_size.py::test_refuses_pair_gm_id_10: the design's sizing with the pair at gm/ID 10 (L 0.5 um) must be refused by droop.size's headroom rule | fixed: the test passes; the pair at gm/ID 10 needs VSG 0.62 V at ss -40 C, which leaves the tail in triode at the trip point (fast mode, ss_cold) and under 30 mV at ss_hot; the mirror load is now at gm/ID 10 as the rule asks |
| R13 | headroom at hot, low supply | as finding 1 | fixed (finding 1) |
| R14 | stage-2 load on the tail's bias | as finding 4; power bench for the new branch | fixed: stage-2 diode fed by switched 2.5 uA NMOS units (one in low power, eight fast); CI run power_fast 524 uW and power_lp 82.6 uW at tt (93.6 uW low power in the first cut) |
| R15 | stability row with no 0 dB crossing | stability bench: where the loop gain crosses 0 dB the phase margin, where it does not the gain margin; a point with neither figure fails the bench | built as R15 asks; listed: the loop gain never reaches 0 dB, so every point is judged by gain margin, under 10 dB in fast mode at every corner but ss_cold and in low power at ff_hot_lo (finding 6) |
| R16 | middle-section taps slow | as finding 5; delay per tap for the datasheet from the taps bench | listed (finding 5); the R16 trial's pair at L 0.25 um was tried as attempt 1 and left 22 mV of headroom at ss_hot, under the 30 mV rule |
| R17 | low-power falling-rail edge at fs hot | delay_lp at the corners ff_hot_lo and fs_hot_hi of signoff/droop.toml | fixed (finding 3) |
| R18 | droop from the top of the rail | as finding 7 | fixed (finding 7) |
| R19 | stage 2 not turned off in low power at hot fast-NMOS corners | delay bench in low power at ff_hot_lo and fs_hot_hi; modes bench (droop from vsense_max, low power) | fixed: with XMCN gone OUT1 falls to its floor and stage 2 turns off; CI run delay_lp 7.77 ns at ff 1.08 V 105 C and 9.24 ns at fs 1.32 V 105 C, against 47.7 ns in the first cut |

Besides the findings: without IBIAS, FLAG stayed at 0 at ff 1.08 V 105 C (the modes bench, row
modes_noibias); fixed by XMKU at 0.2/5 um and the VBP leaker XMKP (docs/failures.md, FLAG at 0
without IBIAS at ff, 105 C); CI run: FLAG at 100 % of VDDA from 1 us after VDDA at every corner
in both modes, up for good 0.73 us after VDDA at ff_hot_lo, fast, the latest. XMKP then moved
the trip 0.89 mV at the pair's input at ff_cold, low power (CI run of 8ceb831, row
balance_offset); the VBP2 leaker XMKP2 brought it to -0.46 to +0.42 mV over the six corners (CI
run), with one crossing still missed (docs/failures.md, trip shift from the VBP leaker). The same
CI run of 8ceb831 showed the planted fault mirror_side no longer caught: its patch changed
layout/core.py, but the detector was judged on the GDS drawn before the patch; the fault now
redraws the core (build = "make layout" in signoff/droop.toml).

## Third stage: the model, the logic and the faults

Findings met while building the model, the logic's benches and flow, and the third-stage faults.

| id | finding | run or test | result |
|---|---|---|---|
| 9 | the model's low-power delay reads high | transistor points at tt (`make model-points`: TAPs 0, 7 and 15, 20, 50 and 200 mV, both modes) beside the model's curves | listed in the datasheet: low power 6 to 27 % high at 20 mV and 41 to 56 % high at 50 and 200 mV (OUT2 charged with its small-signal capacitance, about 40 fF, where the transient slews it like about 26 fF, an estimate); fast mode within 5 % at TAPs 0 and 15 at 20 and 50 mV, 16 to 17 % low at 200 mV and 20 to 27 % high at TAP 7 at 20 and 50 mV; no row holds these points |
| 10 | the model's falling-rail edge reads low | model bench logs at each corner: both edges beside the transistors' | listed: the falling rail is 13 % low at tt (1.78 against 2.04 ns); model_delay judges the slower edge, the rising rail, which leads at every corner |
| 11 | FAST and FASTB drive 14 switch gates each in bias.sp, not 7 | flow/tap_decode.sdc loads them with 50 fF (SEL and SELB 20 fF) | the SDC holds these loads; slack_slow_ns 0.394 and slack_fast_ns 0.164 (flow bench, `signoff sim` at tt) |
| 12 | the platform Liberty under $FLOW_HOME differs from the kit's copies under $PDK_ROOT (the files part from line 21) | none: the flow's timing uses the platform's own files, as ORFS's CORNERS sets them | not investigated; the logic's transistor runs use the kit's SPICE cells, not Liberty |
| 13 | logic_reset's row speaks of the routed netlist | benches/logic.py runs the reset test on the Yosys mapping of rtl/tap_decode.sv and on the committed cells/tap_decode.sp, with the kit's Verilog cell models | listed: the routed netlist is not simulated, because benches share no results. The flow run's 6_final.v (flow bench, `signoff sim` at tt) holds the mapping's logic cells plus 37 sg13g2_buf_1 that the flow inserts at the ports; these hold no state, but the reset test has not been run on them |
