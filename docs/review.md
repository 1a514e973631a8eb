# Review table

The project's own table of the findings of the design review of the plan (R1 to R12) and of the
cases of its second review (C1, C2; see doc/design_review.rst): the run or test that closes each,
and its result. "CI run" is `signoff run signoff/droop.toml` as .ci/run calls it; its figures are
in build/signoff/droop/report.json and spec/table.md.

| id | finding | run or test | result |
|---|---|---|---|
| R1 | Miller kick into the tap | VTAP on INT (diode side), VREF on INR; delay bench prints vref_dip_mv (VREF moved at the moment FLAG switches) at every corner | R1_RESULT |
| R2 | input RC of the string | cmim across three sections of equal RC (tap_string.py); delay bench prints vtap_step_error_pct; string bench prints step_error_pct | R2_RESULT |
| R3 | stage-1 node swamped by stage 2 | OUT1 ledger in cells/preamp.sp; delay and function at every corner | R3_RESULT |
| R4 | headroom at ss_cold, 1.08 V | droop.size refuses under 30 mV (tests/test_size.py: tail at gm/ID 8, pair at L 0.13 um, the first clamp's rise); headroom row | R4_RESULT |
| R5 | headroom only at balance | headroom bench at the trip point and 100 mV either side, both modes; idle_margin_mv reported | R5_RESULT |
| R6 | string ratio drifts with heads | one unit rppd in series and parallel (tap_string.py); string bench at every corner (t15_error_ppm, worst_error_ppm) | R6_RESULT |
| R7 | polarity that benches cannot see | delay and resolve time FLAG rising on the falling step and falling on the rising one and check its final level; fault mirror_side (stage 1 inverted) must fail function_typical | R7_RESULT |
| R8 | FLAG undefined without bias | leakers XMKD, XMKO (symmetric) and pull-up XMKU built in cells/preamp.sp | built; the modes bench that shows it (IBIAS absent, IBIAS after VDDA) is not built yet: pending |
| R9 | SPEED toggle starves the bias | the seven switched units are switched in their drains, gates on the diode (cells/bias.sp) | built; the modes bench that toggles SPEED 50 mV either side of the trip is not built yet: pending |
| R10 | power tie of the x8 pin | tail 40/320 uA, stage 2 10/80 uA, bias branch 5/40 uA; power rows | R10_RESULT |
| R11 | model misses delay terms | droop.model (third stage) | not built yet: pending |
| R12 | planted offset fault inside the limit | fault with the pair at a ninth of its area (third stage) | not built yet: pending |
| C1 | pair out of saturation at idle with a plain mirror | OUT1 clamp XMC; droop.size checks INR and the tail with VTAP at 0.382 V; headroom bench | C1_RESULT |
| C2 | settling after a SPEED change | settling time stated in the README's pin table; modes run with the 50 mV step after each change | not built yet: pending |
