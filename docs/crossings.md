# Crossings and mismatch

Runs outside CI of the project's benches at the crossings of the specification's ranges, and of
the fast delay over mismatch. Each figure below is typed from the run named beside it; the runs
write under build/ (not committed). The detector benches (delay, power, function, offset) run on
the extracted core (capacitance extraction of layout/core.py); headroom and balance on the
schematic of bias, preamp and buffer; string on the schematic of string and mux.

## The crossings

sweeps/crossings.toml is signoff/droop.toml with nine more corners (vsense_max 1.32 V at each):

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| sf_cold_lo | sf | 1.08 V | -40 C | typical |
| sf_hot_lo | sf | 1.08 V | 105 C | typical |
| sf_hot_hi | sf | 1.32 V | 105 C | typical |
| fs_cold_hi | fs | 1.32 V | -40 C | typical |
| fs_hot_lo | fs | 1.08 V | 105 C | typical |
| fs_hot_hi | fs | 1.32 V | 105 C | typical |
| ff_hot_lo | ff | 1.08 V | 105 C | typical |
| ss_hot_bcs | ss | 1.08 V | 105 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs |

ff_hot_lo and fs_hot_hi are also corners of signoff/droop.toml itself, so every row without a
corner list is judged there in CI as well.

`make crossings` runs, in this order (CROSSINGS is the list above):

    signoff sim sweeps/crossings.toml string --corner $(CROSSINGS) --out build/crossings/string -j 4
    signoff sim sweeps/crossings.toml headroom delay power function --corner $(CROSSINGS) --out build/crossings/detector -j 4
    signoff sim sweeps/crossings.toml offset --samples 0 --corner $(CROSSINGS) --at fast=0,1 --out build/crossings/trip -j 4
    signoff sim sweeps/crossings.toml balance --corner $(CROSSINGS) --out build/crossings/balance -j 4

The string, detector and offset figures below come from the first three commands, run one after
another on the cells as committed in f9fe68b; the balance figures from the fourth, with -j 8 (which
changes only how many runs go at once), on the cells with XMKP2.

### Detector, fast mode (SPEED 1)

| corner | delay, falling rail (FLAG rises) | delay, rising rail (FLAG falls) | headroom margin | power | function |
|---|---|---|---|---|---|
| sf_cold_lo | 2.05 ns | 2.62 ns | 112.1 mV | 454 uW | 32 of 32 |
| sf_hot_lo | 2.30 ns | 3.04 ns | 33.5 mV | 471 uW | 32 of 32 |
| sf_hot_hi | 2.15 ns | 2.83 ns | 29.2 mV | 597 uW | 32 of 32 |
| fs_cold_hi | 1.93 ns | 2.23 ns | 128.5 mV | 585 uW | 32 of 32 |
| fs_hot_lo | 2.39 ns | 2.95 ns | 66.0 mV | 465 uW | 32 of 32 |
| fs_hot_hi | 2.28 ns | 2.78 ns | 64.4 mV | 594 uW | 32 of 32 |
| ff_hot_lo | 2.14 ns | 2.69 ns | 61.8 mV | 481 uW | 32 of 32 |
| ss_hot_bcs | 2.60 ns | 3.37 ns | 41.3 mV | 456 uW | 32 of 32 |
| ff_cold_wcs | 1.67 ns | 2.07 ns | 132.0 mV | 601 uW | 32 of 32 |

### Detector, low-power mode (SPEED 0)

| corner | delay, falling rail (FLAG rises) | delay, rising rail (FLAG falls) | headroom margin | power | function |
|---|---|---|---|---|---|
| sf_cold_lo | 6.43 ns | 7.89 ns | 182.6 mV | 74.7 uW | 32 of 32 |
| sf_hot_lo | 7.33 ns | 8.69 ns | 141.1 mV | 78.9 uW | 32 of 32 |
| sf_hot_hi | 7.26 ns | 8.78 ns | 137.2 mV | 94.3 uW | 32 of 32 |
| fs_cold_hi | 7.15 ns | 7.62 ns | 181.8 mV | 87.6 uW | 32 of 32 |
| fs_hot_lo | 8.59 ns | 8.28 ns | 153.5 mV | 78.5 uW | 32 of 32 |
| fs_hot_hi | 8.58 ns | 8.42 ns | 151.4 mV | 93.5 uW | 32 of 32 |
| ff_hot_lo | 7.26 ns | 7.56 ns | 163.7 mV | 80.7 uW | 32 of 32 |
| ss_hot_bcs | 8.81 ns | 9.55 ns | 131.1 mV | 79.3 uW | 32 of 32 |
| ff_cold_wcs | 5.93 ns | 6.97 ns | 197.4 mV | 89.2 uW | 32 of 32 |

Delay: 50 mV overdrive at TAP 15 (delay bench). Headroom: the least saturation margin of pair and
tail at the trip point and 100 mV either side (headroom bench). Power: the larger FLAG state
(power bench). Function: the 16 taps each way (function bench).

The rows judged by that run: delay_fast met (at most 3.37 ns, ss_hot_bcs, against 4 ns);
delay_lp met (at most 9.55 ns, ss_hot_bcs, against 40 ns); power_fast met (601 uW, ff_cold_wcs,
against 800 uW); power_lp met (94.3 uW, sf_hot_hi, against 100 uW); headroom and headroom_hot met
(least 29.2 mV, sf_hot_hi, fast); function_typical and function_corners met (32 at every point);
delay_fast_stretch missed (2 ns; a stretch row, as in CI). The least headroom, 29.2 mV at sf
1.32 V 105 C, is above the row's 0 mV and just under the 30 mV that droop.size asks of the design
at ss_cold and ss_hot; the sizing rule is not run at sf.

### String (schematic of string and mux)

| corner | string current | worst tap ratio error | VTAP step error 1 ns after the rail step |
|---|---|---|---|
| sf_cold_lo | 13.34 uA | 94.9 ppm | -0.42 % |
| sf_hot_lo | 13.07 uA | 94.9 ppm | -0.07 % |
| sf_hot_hi | 13.07 uA | 94.9 ppm | +0.01 % |
| fs_cold_hi | 13.34 uA | 94.9 ppm | +0.02 % |
| fs_hot_lo | 13.07 uA | 94.9 ppm | +0.02 % |
| fs_hot_hi | 13.07 uA | 94.9 ppm | +0.02 % |
| ff_hot_lo | 13.07 uA | 94.9 ppm | +0.03 % |
| ss_hot_bcs | 14.48 uA | 94.9 ppm | -1.16 % |
| ff_cold_wcs | 12.16 uA | 94.9 ppm | +0.79 % |

string_current met: at most 14.48 uA (ss_hot_bcs) against 20 uA.

### Trip without mismatch

Offset bench with no mismatch (`--samples 0`): the rail's trip point less 1.10 V, TAP 15, at the
corner's own supply (0.25 mV steps of the rail), on the cells of f9fe68b. Balance bench: the trip
of bias, preamp and buffer alone, at the pair's input (the project's row balance_offset,
+-0.5 mV), run again after the VBP2 leaker XMKP2 was added to bias (the fourth command above).

| corner | trip at the rail, fast | trip at the rail, low power | balance, fast | balance, low power |
|---|---|---|---|---|
| sf_cold_lo | +0.62 mV | +2.13 mV | +0.00 mV | +0.30 mV |
| sf_hot_lo | -0.63 mV | +0.87 mV | -0.37 mV | -0.15 mV |
| sf_hot_hi | -1.13 mV | +1.39 mV | -0.61 mV | -0.05 mV |
| fs_cold_hi | +0.13 mV | +3.13 mV | -0.17 mV | +0.49 mV |
| fs_hot_lo | -0.13 mV | +0.87 mV | -0.19 mV | -0.13 mV |
| fs_hot_hi | -0.87 mV | +1.62 mV | -0.45 mV | -0.05 mV |
| ff_hot_lo | -0.88 mV | +0.63 mV | -0.46 mV | -0.23 mV |
| ss_hot_bcs | +0.26 mV | +1.09 mV | -0.05 mV | -0.05 mV |
| ff_cold_wcs | -0.38 mV | +2.88 mV | -0.35 mV | +0.42 mV |

Before XMKP2 the balance bench gave 0.97 mV at fs_cold_hi and 0.89 mV at ff_cold_wcs in low-power
mode (and 0.89 mV at ff_cold, a corner of the configuration, in CI); the offset columns, run
before XMKP2, carry that shift (3.1 mV at the rail at most). Missed after it: balance_offset at
sf 1.32 V 105 C, fast (-0.61 mV), after three attempts (docs/failures.md, trip shift from the VBP
leaker); it stands in signoff/pending as crossings:balance_offset. The detector, string and offset
crossings were not run again after XMKP2.

## Mismatch of the fast delay

`make mismatch`:

    signoff sim sweeps/mismatch.toml delay --corner ss_hot --samples 20 --out build/mismatch -j 4

On the cells of f9fe68b (before XMKP2): 20 mismatch samples of the extracted core's detector at ss_hot (ss, 1.08 V, 105 C, wcs passives),
fast mode, TAP 15, 50 mV overdrive, with signoff's fixed seeds. Without mismatch: 3.36 ns on the
rising-rail edge (FLAG falls), 2.56 ns on the falling-rail edge; low power 9.40 ns. Over the
samples the slower edge (rising rail) lies between 3.14 and 3.66 ns, sigma 0.147 ns; the falling
rail between 2.41 and 2.74 ns, sigma 0.088 ns. The row delay_fast_mismatch of sweeps/mismatch.toml
(mean and 3 sigma, at most 4 ns) is met at 3.79 ns: the fast delay of a 3 sigma part at the
slowest corner.
