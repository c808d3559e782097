# OpenCornerFlops flow

SHELL := /bin/bash
VENV = .venv
PYTHON ?= $(VENV)/bin/python
OCF = $(PYTHON) -m ocf
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export TIMEFORMAT = make: step took %R s wall, %U s user

CORNER_SPECS = corners/reference.toml corners/default.toml
ALL_CORNERS = tt_0p70v_25c ss_0p63v_m40c ss_0p63v_125c ff_0p77v_125c tt_0p50v_25c
CORNERS ?= $(ALL_CORNERS)
SAMPLE_CORNER = tt_0p70v_25c
# DFFLQNx2 left the sample with the scan flop: CI on 2 cores took 44 min 20 s without it (run V in
# reports/runs.md), and the scan flop's units and the new checks would have taken it past 45 minutes
SAMPLE_CELLS = DFFHQNx1_ASAP7_75t_R
# cells outside the sample whose committed constraint tables the push-out check covers at the sample corner
PUSHOUT_CELLS = DFFLQNx2_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx2_ASAP7_75t_R ICGx2_ASAP7_75t_R SDFHx1_ASAP7_75t_R
# committed units whose setup and hold CI bisects between grid points at the sample corner
BETWEEN_CELLS = ICGx2_ASAP7_75t_R DHLx1_ASAP7_75t_R
WORKERS ?= 0

.PHONY: help all venv corner characterise merge unseen check test sample sample-merge fault-unit fault-qcrit fault-playback misses \
	stale pushout between mapping paths playback qcrit-csv window-check window-plot signoff units pending memory report clean

# every target with the first line of the comment above it
help:
	@awk '/^# /{if (!c) c = substr($$0, 3)} /^[a-z][a-z-]*:/{split($$1, t, ":"); printf "%-14s %s\n", t[1], c} \
	  /^$$/{c = ""}' Makefile

# full run: characterise, commit-ready copies in lib/, merged libraries, the critical charge at the unseen
# fall constants
all: venv
	$(MAKE) characterise merge unseen

# the venv holds the packages that pyproject.toml lists, from PyPI
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	time ( python3 -m venv $(VENV) && \
	  $(VENV)/bin/pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))') )
	touch $@

# every cell at every corner of the spec files, its misses written and its files copied to lib/ and reports/
characterise: venv
	$(OCF) characterise --corners $(CORNER_SPECS) --corner $(CORNERS) --workers $(WORKERS)
	$(OCF) misses --write --corner $(CORNERS)
	for corner in $(CORNERS); do $(OCF) publish --corner $$corner || exit 1; done

# one library per corner from the units just built
merge: venv
	for corner in $(CORNERS); do $(OCF) merge --corner $$corner --rebuilt build || exit 1; done

# direct bisection at the fall constants between grid points, against every committed model
unseen: venv
	time $(OCF) unseen --corners $(CORNER_SPECS) --corner $(CORNERS) --workers $(WORKERS)

# a corner of your own: CELLS at every corner of SPEC characterised into build/corner/, merged, played back with
# their claims and checked at the unseen fall constants; it writes nothing that is committed
SPEC ?=
CELLS ?= DFFHQNx1_ASAP7_75t_R
CORNER_BUILD = build/corner
corner: venv
	@test -n "$(SPEC)" || { echo "make corner needs SPEC=<corner spec file>; see Getting started in README.md" >&2; exit 2; }
	names=$$($(PYTHON) -c 'import sys; from ocf import specs; print(" ".join(c.name for c in specs.read_corners(sys.argv[1])))' $(SPEC)) && \
	$(OCF) --build $(CORNER_BUILD) characterise --corners $(CORNER_SPECS) $(SPEC) --corner $$names --cell $(CELLS) \
	  --workers $(WORKERS) && \
	printf '# Open items of the units built in $(CORNER_BUILD), a row each\n' > $(CORNER_BUILD)/pending && \
	for corner in $$names; do \
	  $(OCF) --build $(CORNER_BUILD) misses --write --corner $$corner --pending $(CORNER_BUILD)/pending && \
	  $(OCF) --build $(CORNER_BUILD) merge --corner $$corner --rebuilt $(CORNER_BUILD) --committed $(CORNER_BUILD)/lib \
	  || exit 1; \
	done && \
	$(OCF) --build $(CORNER_BUILD) playback --corners $(CORNER_SPECS) $(SPEC) --corner $$names --cell $(CELLS) \
	  --libs $(CORNER_BUILD)/lib --pending $(CORNER_BUILD)/pending --workers $(WORKERS) && \
	$(OCF) --build $(CORNER_BUILD) unseen --corners $(CORNER_SPECS) $(SPEC) --corner $$names --cell $(CELLS) \
	  --committed $(CORNER_BUILD)/lib --workers $(WORKERS) && \
	echo "corner: per-cell libraries in $(CORNER_BUILD)/lib/<corner>/, merged ones in $(CORNER_BUILD)/lib/," \
	  "critical-charge rows in $(CORNER_BUILD)/qcrit/, window profiles in $(CORNER_BUILD)/window/, open items in" \
	  "$(CORNER_BUILD)/pending, records in $(CORNER_BUILD)/units/ and $(CORNER_BUILD)/reports/"

# every test, the CI sample, stale units, sign-off and the open items; the list is printed whatever failed
check: venv
	rm -rf build/reports
	status=0; $(MAKE) -k test sample sample-merge misses stale qcrit-csv pushout between mapping paths playback \
	  window-check signoff \
	  || status=$$?; \
	$(MAKE) --no-print-directory units || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# the unit tests
test:
	time $(PYTHON) -m pytest -q

# the sample is rebuilt one cell at a time, so that each cell's time is measured
sample:
	rm -rf build/sample
	for cell in $(SAMPLE_CELLS); do \
	  time $(OCF) --build build/sample characterise --corners $(CORNER_SPECS) \
	    --corner $(SAMPLE_CORNER) --cell $$cell --workers $(WORKERS) || exit 1; \
	done

# the sample corner takes its rebuilt units from the sample, every other unit comes from lib/; the sample's
# window rows must come out as committed
sample-merge:
	$(OCF) --build build/sample window-rebuilt --corner $(SAMPLE_CORNER)
	for corner in $(ALL_CORNERS); do \
	  if [ $$corner = $(SAMPLE_CORNER) ]; then rebuilt="--rebuilt build/sample"; else rebuilt=""; fi; \
	  $(OCF) merge --corner $$corner $$rebuilt || exit 1; \
	done

# a planted fault's build: one committed unit written again from its values by the current writer,
# without simulating, and its corner merged
fault-unit:
	$(OCF) --build build/sample rewrite --corners $(CORNER_SPECS) --corner $(SAMPLE_CORNER) --cell $(FAULT_CELL)
	$(OCF) merge --corner $(SAMPLE_CORNER) --rebuilt build/sample

# a planted fault's own check in the strike method: the critical charge of the sample flop's node MH
fault-qcrit:
	$(OCF) --build build/sample qcrit --corners $(CORNER_SPECS) --corner $(SAMPLE_CORNER) \
	  --cell DFFHQNx1_ASAP7_75t_R --node MH --workers $(WORKERS)

# a planted fault's own check in the writer: playback of the sample corner's merged library
fault-playback:
	$(OCF) playback --corners $(CORNER_SPECS) --corner $(SAMPLE_CORNER) --workers $(WORKERS)

# the sample's misses against the rows of signoff/pending
misses:
	$(OCF) --build build/sample misses --corner $(SAMPLE_CORNER)

# every committed unit's manifest against the current decks, and its spot points
stale:
	time $(OCF) stale --corners $(CORNER_SPECS) --workers $(WORKERS)

# delays at the written setup and hold of the sample and of the committed latches and clock gate,
# by decks without the push-out or clock-gate rule
pushout:
	time $(OCF) pushout --corners $(CORNER_SPECS) --corner $(SAMPLE_CORNER) --cell $(SAMPLE_CELLS) --workers $(WORKERS)
	time $(OCF) pushout --corners $(CORNER_SPECS) --corner $(SAMPLE_CORNER) --cell $(PUSHOUT_CELLS) --libs lib \
	  --workers $(WORKERS)

# setup and hold bisected between grid points against the committed tables of the clock gate and a latch at the
# sample corner; the sample flop's own check points run with its rebuild
between:
	time $(OCF) --build build/between between --corners $(CORNER_SPECS) --corner $(SAMPLE_CORNER) \
	  --cell $(BETWEEN_CELLS) --workers $(WORKERS)

# the merged libraries under Yosys: two counters and a latch register at every corner
mapping:
	time $(OCF) mapping --corner $(ALL_CORNERS)

# whole timed paths through the merged libraries, OpenSTA against ngspice, at every corner
paths:
	time $(OCF) paths --corner $(ALL_CORNERS) --workers $(WORKERS)

# every written critical-charge model struck at its unseen fall constant, and every rise claim, at every corner
playback:
	time $(OCF) playback --corners $(CORNER_SPECS) --workers $(WORKERS)

# direct strikes at the smallest critical charge of committed window profiles: one slave profile of every
# flip-flop at the sample corner, and of the first flip-flop at every other corner
window-check:
	time $(OCF) window-check --corner $(ALL_CORNERS) --all-flops $(SAMPLE_CORNER) --workers $(WORKERS)

# a PNG of each cell's window profiles at the reference corner, under build/window/
window-plot:
	$(OCF) window-plot --corner $(SAMPLE_CORNER)

# every row of the committed critical-charge CSVs against the committed Liberty
qcrit-csv:
	$(OCF) qcrit-csv

# signoff run on what was just built, whole
signoff:
	time signoff run signoff/ocf.toml

# where each unit of the merged libraries came from
units:
	@$(OCF) units --corner $(ALL_CORNERS)

# the open items
pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending || echo "  none"

# peak memory of one clock-to-output deck
memory: venv
	$(OCF) memory

# worst arc errors and figures from signoff's report
report: venv
	$(OCF) report --corner $(ALL_CORNERS)

# remove what the build made
clean:
	rm -rf build
