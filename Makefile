# OpenCornerFlops flow

PYTHON ?= .venv/bin/python
OCF = $(PYTHON) -m ocf
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

CORNER_SPECS = corners/reference.toml
CORNERS ?= tt_0p70v_25c
SAMPLE_CORNER = tt_0p70v_25c
SAMPLE_CELLS = DFFHQNx1_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R
WORKERS ?= 0

.PHONY: all characterise merge check test sample sample-merge misses signoff pending memory report clean

# full run: characterise, commit-ready copies in lib/, merged libraries
all: characterise merge

characterise:
	$(OCF) characterise --corners $(CORNER_SPECS) --corner $(CORNERS) --workers $(WORKERS)
	$(OCF) misses --write --corner $(CORNERS)
	for corner in $(CORNERS); do $(OCF) publish --corner $$corner || exit 1; done

merge:
	for corner in $(CORNERS); do $(OCF) merge --corner $$corner --rebuilt build || exit 1; done

# every test, the CI sample, sign-off and the open items; the list is printed whatever failed
check:
	status=0; $(MAKE) -k test sample sample-merge misses signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

test:
	$(PYTHON) -m pytest -q

sample:
	rm -rf build/sample
	$(OCF) --build build/sample characterise --corners $(CORNER_SPECS) \
	  --corner $(SAMPLE_CORNER) --cell $(SAMPLE_CELLS) --workers $(WORKERS)

sample-merge:
	$(OCF) merge --corner $(SAMPLE_CORNER) --rebuilt build/sample

misses:
	$(OCF) --build build/sample misses --corner $(SAMPLE_CORNER)

signoff:
	signoff run signoff/ocf.toml

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending || echo "  none"

memory:
	$(OCF) memory

report:
	$(OCF) report

clean:
	rm -rf build
