PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := primitives transconductor
# every drawn cell that holds devices, but resistor_single, which is drawn without dummies
STRUCTURE_CELLS := sample_nfet sample_pfet sample_mirror sample_cascode_mirror sample_pair sample_pair_two pair_abba_6 \
	pair_abba_10 mirror_copies mirror_pfet cascode_input cascode_legs cascode_bias sample_resistors sample_chain \
	resistor_w0p35 resistor_w0p69 resistor_w1p41 resistor_w2p85 resistor_w5p73 resistor_least resistor_many \
	resistor_wide resistor_chain_odd fvf mult4q rsense iamp cmfb transconductor

.PHONY: all layouts check test structure drop headroom cmfb schematic filtered budgets signoff sizing datasheet pictures benchmark clean

all: layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

layouts: $(VENV)/installed
	$(PY) designs/primitives/samples.py build
	$(PY) designs/transconductor/layout.py build

# the whole sizing study, outside CI; it rewrites doc/sizing/
sizing: $(VENV)/installed
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test,sizing]'
	$(PY) -m sizing.study --out build/sizing --doc doc/sizing

# the transconductor's figures at every corner and over the samples, on the schematic; outside CI, it
# rewrites doc/transconductor/
datasheet: $(VENV)/installed
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test,sizing]'
	signoff sim signoff/transconductor.toml ac --schematic
	signoff sim signoff/transconductor.toml tran --schematic
	$(PY) -m sizing.datasheet --doc doc/transconductor

# the library against Magic's device generator on 100 nfets, five paired runs; outside CI
benchmark: $(VENV)/installed
	$(PY) benchmarks/compare.py --rounds 5 --out build/benchmark

# the rsense test extracts the drawn cell, so the layouts come first
test: layouts
	$(PY) -m pytest -q --durations=15

structure: layouts
	$(PY) -m oshmirror.structure $(addprefix build/gds/,$(addsuffix .gds,$(STRUCTURE_CELLS)))

# static drop from the S port to every unit's source of the extracted cascoded sample, idle and at 65 uA a unit
drop: layouts
	signoff extract signoff/primitives.toml sample_cascode_mirror
	$(PY) -m sizing.drop build/extracted/sample_cascode_mirror.spice sample_cascode_mirror --out build/drop

# pictures of drawn cells for the README, with the kit's layer colours; outside CI, it rewrites doc/primitives/ and
# the layout pictures in doc/transconductor/
pictures: layouts
	$(PY) -m oshmirror.picture build/gds/sample_cascode_mirror.gds doc/primitives/sample_cascode_mirror.png
	$(PY) -m oshmirror.picture build/gds/iamp.gds doc/transconductor/iamp_layout.png --width 2400 --height 1000
	$(PY) -m oshmirror.picture build/gds/cmfb.gds doc/transconductor/cmfb_layout.png --width 2400 --height 1000
	$(PY) -m oshmirror.picture build/gds/transconductor.gds doc/transconductor/transconductor_layout.png --width 2000 --height 1930

# supply and output drops and node capacitance of the extracted iamp at tt 27 C, idle and at both 1 mA p-p peaks;
# outside make check, where tests/test_budgets.py holds each budget as a case of its own
budgets: filtered
	$(PY) -m sizing.budgets build/filtered/magic/iamp.spice --out build/budgets

# V_DS - V_DSAT of every device of iamp, cmfb and the top's bias and of the quad at idle and at the 1 and 1.8 mA
# p-p peaks, on the schematic and then on Magic's own netlists of the drawn iamp and cmfb, which make filtered
# extracts
headroom: filtered
	$(PY) -m sizing.headroom --out build/headroom
	$(PY) -m sizing.headroom --extracted build/filtered/magic/iamp.spice build/filtered/magic/cmfb.spice --out build/headroom_extracted

# phase margin of the output common-mode loop, idle and at the 1 mA p-p peak, on the schematic and then with the
# extracted capacitance of OUTP, OUTN, VOC, DB and FR from Magic's netlists of iamp and cmfb
cmfb: filtered
	$(PY) -m sizing.cmfb --out build/cmfb
	$(PY) -m sizing.cmfb --out build/cmfb_extracted --extracted build/filtered/magic/iamp.spice build/filtered/magic/cmfb.spice

# the own rows of iamp and the cmfb, on the schematic; both run even after a failure
schematic:
	@status=0; signoff sim signoff/transconductor.toml iamp --schematic || status=1; \
	signoff sim signoff/cmfb.toml cmfb --schematic || status=1; exit $$status

# Magic's netlists of the drawn cells less the MOS devices with every terminal on VDD or VSS, which the
# sign-off simulates, and one run of the iamp bench at tt 27 C on each netlist, whose figures must agree to
# four digits. An empty filtered var empties the cells' extracted key, so that signoff extract writes Magic's
# own. A row missed in the two runs is left to the sign-off to report, so only the comparison stops make.
FILTERED := iamp mult4q cmfb transconductor
TOP := -D top=build/gds/transconductor.gds
FILTER_RUNS := signoff sim signoff/transconductor.toml iamp --corner tt_27C --samples 0 -j 1
filtered: layouts
	signoff extract -D filtered= $(TOP) signoff/transconductor.toml $(FILTERED) --to build/filtered/magic --out build/signoff/filtered.extract
	for cell in $(FILTERED); do $(PY) -m sizing.dummies build/filtered/magic/$$cell.spice build/filtered/$$cell.spice || exit 1; done
	$(FILTER_RUNS) -D filtered=build/filtered/magic/{cell}.spice --out build/signoff/filtered.magic & \
	$(FILTER_RUNS) --out build/signoff/filtered.filtered; wait
	$(PY) -m sizing.dummies --compare build/signoff/filtered.magic/spec/iamp/tt_27C build/signoff/filtered.filtered/spec/iamp/tt_27C

# every configuration runs even after a failure, then drc, lvs and pex of the whole transconductor, whose locked
# rows the whole run judges on the schematic, and the open items last
signoff: layouts filtered
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; \
	signoff run signoff/transconductor.toml $(TOP) --only drc,lvs,pex --out build/signoff/transconductor.layout || status=1; \
	echo; echo "open items (signoff/pending):"; grep -Ev '^\s*(#|$$)' signoff/pending; exit $$status

check: test structure drop headroom cmfb schematic signoff

clean:
	rm -rf build
