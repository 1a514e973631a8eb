# reckon-droop: tables, generated netlists, tests and sign-off
PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
BENCH  ?= delay
CORNER ?= tt

.PHONY: all tables netlists test signoff sim clean

all: test

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, ss and ff at -40 and 105 C (one ngspice thread each)
tables:
	$(PYTHON) -m droop.gmid --out build/gmid --jobs 3

# generated netlists, typed from their sources into build/netlists; signoff compares them
# with the committed copies in cells/
netlists:
	$(PYTHON) cells/tap_decode.py build/netlists/tap_decode.sp
	$(PYTHON) cells/tap_string.py build/netlists/tap_string.sp

# unit tests, then the sizing table held against the netlists and the headroom rule
test: tables
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m droop.size --tables build/gmid

# the whole sign-off of the detector's transistor runs
signoff: netlists
	signoff run signoff/droop.toml

# one bench at one corner while designing: make sim BENCH=delay CORNER=ss_cold
sim:
	signoff sim signoff/droop.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
