# reckon-droop: tables, generated netlists, tests and sign-off
PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
BENCH  ?= delay
CORNER ?= tt

.PHONY: all tables netlists test signoff sim crossings mismatch hysteresis taps second-rail model-points datasheet layout layout-rules layout-png clean

all: test

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff at -40 and 105 C (one ngspice thread each)
tables:
	$(PYTHON) -m droop.gmid --out build/gmid --jobs 3

# generated netlists, typed from their sources into build/netlists; signoff compares them
# with the committed copies in cells/
netlists:
	$(PYTHON) cells/tap_decode.py build/netlists/tap_decode.sp
	$(PYTHON) cells/tap_string.py build/netlists/tap_string.sp
	$(PYTHON) benches/chatter_noise.py build/netlists/chatter_noise.inc

# unit tests, then the sizing table held against the netlists and the headroom rule
test: tables
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m droop.size --tables build/gmid

# the whole sign-off: the drawn core alone, then the detector's transistor runs on it
signoff: netlists layout
	signoff run signoff/core.toml
	signoff run signoff/droop.toml

# one bench at one corner while designing: make sim BENCH=delay CORNER=ss_cold
sim:
	signoff sim signoff/droop.toml $(BENCH) --corner $(CORNER)

# outside CI: the crossings of the specification's ranges, block by block, and 20 mismatch
# samples of the fast delay at ss_hot; both recorded in docs/crossings.md. Each row is judged at
# its own points (an --at on the command line would judge every row in both modes); offset takes
# --at so that the corner's supply replaces the row's 1.08 V. balance misses at sf 1.32 V 105 C,
# fast (listed in signoff/pending), so the target ends with that miss.
CROSSINGS = sf_cold_lo,sf_hot_lo,sf_hot_hi,fs_cold_hi,fs_hot_lo,fs_hot_hi,ff_hot_lo,ss_hot_bcs,ff_cold_wcs
crossings:
	signoff sim sweeps/crossings.toml string --corner $(CROSSINGS) --out build/crossings/string -j 7
	signoff sim sweeps/crossings.toml headroom delay power function b_delay en2_current --corner $(CROSSINGS) --out build/crossings/detector -j 7
	signoff sim sweeps/crossings.toml offset --samples 0 --corner $(CROSSINGS) --at fast=0,1 --out build/crossings/trip -j 7
	signoff sim sweeps/crossings.toml balance --corner $(CROSSINGS) --out build/crossings/balance -j 7

mismatch:
	signoff sim sweeps/mismatch.toml delay --corner ss_hot --samples 20 --out build/mismatch -j 4

# outside CI: the hysteresis rows at every corner of the configuration, each at its own HYST
# codes and modes (CI runs them at tt and at each row's worst corner); the chatter bench in low
# power as well, where its rows (fast mode) do not apply, so that run records counts and its
# verdict is not the target's; the width at every tap at tt in both modes, and at ss_cold and
# ss_hot in fast mode, where the mux's hand-over kick turned FLAG back; and last the chatter rows
# widened to every noise seed of chatter_noise.inc, 20 and 60 mV/us and 2 and 3 mV rms, at HYST 0
# (counts for reference; that verdict is not the target's) and at HYST 1, where
# chatter_extra_edges must hold at every point. At HYST 1 it misses at ss_hot (listed in
# docs/crossings.md), so the target ends with that miss. Recorded in docs/crossings.md.
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot_lo,fs_hot_hi
CHATTER = --at seed=7,11,13 --at ramp=20,60 --at rms=2,3 --at fast=1
hysteresis: layout
	signoff sim signoff/droop.toml hyst_width hyst_delay --corner $(CORNERS) --out build/hysteresis/rows -j 8
	-signoff sim signoff/droop.toml chatter --corner $(CORNERS) --at hyst=0,1 --at fast=0 --out build/hysteresis/chatter_lp -j 8
	signoff sim signoff/droop.toml hyst_width --corner tt --at tap=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --at hyst=1,2,3 --at fast=0,1 --out build/hysteresis/taps -j 8
	signoff sim signoff/droop.toml hyst_width --corner ss_cold,ss_hot --at tap=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --at hyst=1,2,3 --at fast=1 --out build/hysteresis/taps_slow -j 8
	-signoff sim signoff/droop.toml chatter --corner $(CORNERS) $(CHATTER) --at hyst=0 --out build/hysteresis/chatter_hyst0 -j 8
	signoff sim signoff/droop.toml chatter --corner $(CORNERS) $(CHATTER) --at hyst=1 --out build/hysteresis/chatter -j 8

# outside CI: every tap at every corner of the configuration in both modes (CI runs every tap at
# tt and ss_hot in fast mode, low power at tt and ss_hot, and the three slowest taps at the other
# corners). Recorded in docs/crossings.md.
taps: layout
	signoff sim signoff/droop.toml taps --corner $(CORNERS) --at tap=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --at fast=0,1 --out build/taps -j 8

# outside CI: channel B's rows at every corner of the configuration, each in its own modes (CI
# runs them at tt and at each row's worst corner), and its offset's 50 samples in both modes.
# Recorded in docs/crossings.md.
second-rail: layout
	signoff sim signoff/droop.toml crosstalk en2 --corner $(CORNERS) --out build/second_rail/long -j 8
	signoff sim signoff/droop.toml b_delay b_function b_hyst_delay power_two en2_current vref_noise --corner $(CORNERS) --out build/second_rail/rows -j 8
	signoff sim signoff/droop.toml b_offset --corner tt --at fast=0,1 --at vdd=1.08 --out build/second_rail/offset -j 8

# outside CI: transistor points beside the model's delay curves (three taps, three overdrives, both
# modes, tt), then the datasheet's runs and plots: the model's parameters at every corner, the 50
# offset samples at tt, the hysteresis loop at tt and docs/plots.py (needs matplotlib in $(PYTHON))
model-points: layout
	signoff sim sweeps/points.toml points --corner tt --at tap=0,7,15 --at od=0.02,0.05,0.2 --at fast=0,1 --out build/datasheet/points -j 6

datasheet: layout
	signoff sim signoff/droop.toml model --out build/datasheet/model -j 6
	signoff sim signoff/droop.toml offset --corner tt --out build/datasheet/offset -j 6
	signoff sim sweeps/loop.toml hyst_loop --corner tt --at hyst=0,1,2,3 --at fast=0,1 --out build/datasheet/loop -j 8
	$(MAKE) model-points
	$(PYTHON) docs/plots.py

# drawn core: the kit's PCells placed and wired by layout/core.py. The kit's PCell library writes
# and deletes a fixed file in the temporary folder while loading, so concurrent builds (the planted
# faults redraw the core side by side) each get their own TMPDIR.
klayout_core = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	klayout -zz -r layout/core.py -rd gds=build/layout/core.gds $(1); status=$$?; rm -rf $$tmp; exit $$status

layout:
	$(call klayout_core)

# LU.b tie distance and wide-line spacing measured on the drawn core
layout-rules:
	$(PYTHON) -m droop.layout_rules build/layout/core.gds --top core

layout-png:
	$(call klayout_core,-rd png=docs/core_layout.png)

clean:
	rm -rf build
