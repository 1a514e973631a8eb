# Review table

The project's own table of the findings of the design review of the plan (R1 to R12) and of the
cases of its second review (C1, C2; see doc/design_review.rst): the run or test that closes each,
and its result. "CI run" is `signoff run signoff/droop.toml` as .ci/run calls it; its figures are
in build/signoff/droop/report.json and spec/table.md.

| id | finding | run or test | result |
|---|---|---|---|
| R1 | Miller kick into the tap | VTAP on INT (diode side), VREF on INR; delay bench prints vref_dip_mv (VREF moved at the moment FLAG switches) at every corner | met: VREF moved 1.19 to 1.43 mV at the decision in fast mode over the four corners, 0.55 to 0.85 mV in low-power mode (20 pF); 2.2 to 2.7 mV with 10 pF, recorded in docs/failures.md |
| R2 | input RC of the string | cmim across three sections of equal RC (tap_string.py); delay bench prints vtap_step_error_pct; string bench prints step_error_pct | T15 holds 20.4 times its largest MOS load (an AC run of the string alone at tt and ff_cold, against the load from an .op of mux and pair); VTAP 1 ns after the rail step within -1.5 to +2.2 % of its settled step (fast mode, four corners); string step_error_pct -0.88 to +0.51 % |
| R3 | stage-1 node swamped by stage 2 | OUT1 ledger in cells/preamp.sp; delay and function at every corner | ledger 67 fF of devices and wire (target 60 fF), 117 fF seen by an AC current at tt; function 32 of 32 at every corner; delay met at tt, ss_cold and ff_cold, 4.01 ns at ss_hot, fast mode: pending |
| R4 | headroom at ss_cold, 1.08 V | droop.size refuses under 30 mV (tests/test_size.py: tail at gm/ID 8, pair at L 0.13 um, the first clamp's rise); headroom row | met: tests/test_size.py passes (refusals seen); headroom row 43.4 mV at ss_cold, 1.08 V, fast mode |
| R5 | headroom only at balance | headroom bench at the trip point and 100 mV either side, both modes; idle_margin_mv reported | met: least margin 43.4 mV (fast) and 148.5 mV (low power) over the trip point and 100 mV either side; idle_margin_mv at vsense_max (rail 220 mV above TAP 15's trip, 520 mV above TAP 0's) -33.9 mV in fast mode, 119.7 mV in low power: reported, outside the row's range |
| R6 | string ratio drifts with heads | one unit rppd in series and parallel (tap_string.py); string bench at every corner (t15_error_ppm, worst_error_ppm) | met: worst tap ratio error 94.9 ppm, T15 -9.3 ppm, equal within 0.02 ppm at all four corners (string bench) |
| R7 | polarity that benches cannot see | delay and resolve time FLAG rising on the falling step and falling on the rising one and check its final level; fault mirror_side (stage 1 inverted) must fail function_typical | met: delay and resolve check FLAG's final levels (flag_ok 1 at every corner); the fault mirror_side is caught (faults check of the CI run) |
| R8 | FLAG undefined without bias | leakers XMKD, XMKO (symmetric) and pull-up XMKU built in cells/preamp.sp | built; the modes bench that shows it (IBIAS absent, IBIAS after VDDA) is not built yet: pending |
| R9 | SPEED toggle starves the bias | the seven switched units are switched in their drains, gates on the diode (cells/bias.sp) | built; the modes bench that toggles SPEED 50 mV either side of the trip is not built yet: pending |
| R10 | power tie of the x8 pin | tail 40/320 uA, stage 2 10/80 uA, bias branch 5/40 uA; power rows | met: 562 uW fast and 93.6 uW low power at tt, the larger flag state (power bench) |
| R11 | model misses delay terms | droop.model (third stage) | not built yet: pending |
| R12 | planted offset fault inside the limit | fault with the pair at a ninth of its area (third stage) | not built yet: pending |
| C1 | pair out of saturation at idle with a plain mirror | OUT1 clamp XMC; droop.size checks INR and the tail with VTAP at 0.382 V; headroom bench | fixed: clamp built; headroom row met (43.4 mV); droop.size checks INR and the tail at VTAP 0.382 V and passes (55 mV on the OUT1 side, 41 mV on the tail, fast) |
| C2 | settling after a SPEED change | settling time stated in the README's pin table; modes run with the 50 mV step after each change | not built yet: pending |
