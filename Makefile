# wholerow-retarget: build, sign off and test the whr libraries.
#   make lib TEMPLATE=hd272   cells -> GDS/.mag (build/), sign-off, LEF into lib/<template>/
#   make test                 the sign-off of every template + pytest (what CI runs)
#   make corners              Liberty of every built corner, both templates (fails: not all built)
TEMPLATE ?= hd272
TEMPLATES ?= hd272 hs333
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)
# tool caches and state under build/, never under $HOME (the same as whr.tools.tool_caches)
export MPLCONFIGDIR := $(CURDIR)/build/.home/matplotlib
export XDG_CACHE_HOME := $(CURDIR)/build/.home/cache
export XDG_STATE_HOME := $(CURDIR)/build/.home/state
export KLAYOUT_HOME := $(CURDIR)/build/.home/klayout

.PHONY: all setup lib signoff test clean
all: lib

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# the sign-off harness over every cell of a template (one Magic, netgen, KLayout run)
signoff-%: setup
	@s=$$(date +%s); $(PY) -m whr.signoff $* && echo "stage signoff-$*: $$(( $$(date +%s) - s )) s"

signoff: signoff-$(TEMPLATE)

lib: signoff-$(TEMPLATE)
	$(PY) -m whr.lib $(TEMPLATE)

# the test run's verdict for the CI summary: pytest's JUnit results and exit status
# (build/pytest.xml, build/pytest.rc; removed first, so a run that stops early leaves none)
# While the hd272 sign-off routes (one process), the hs333 Liberty cross-check's simulations
# run beside it (xcheck-cache-hs333): they land in its per-simulation cache, which the
# pytest cross-check then reads; the verdict is pytest's (a failure here is judged there).
test: setup
	@rm -f build/pytest.xml build/pytest.rc
	$(MAKE) -j$(JOBS) $(addprefix signoff-,$(TEMPLATES)) xcheck-cache-hs333
	@s=$$(date +%s); $(PY) -m pytest -q --durations=15 --junitxml=build/pytest.xml tests; rc=$$?; \
	echo $$rc > build/pytest.rc; echo "stage pytest: $$(( $$(date +%s) - s )) s (exit status $$rc)"; exit $$rc

clean:
	rm -rf build

xcheck-cache-%: signoff-%
	@s=$$(date +%s); $(PY) -m whr.xcheck $* > build/$*/xcheck-cache.log 2>&1; rc=$$?; \
	echo "stage xcheck-cache-$*: $$(( $$(date +%s) - s )) s (exit status $$rc, judged by pytest)"

# Verilog models, blackbox, LEF/GDS pin check, datasheets (lib/<template>/)
views-%: signoff-%
	$(PY) -m whr.views $*

# OpenROAD pin access of every cell of lib/<template>/ (SPEC.md 1.2)
pinaccess-%: setup
	$(PY) -m whr.pinaccess $*

# abutment with kit cells (Magic + KLayout DRC) and XOR against kit cells
kitcheck-%: signoff-%
	$(PY) -m whr.kitcheck $*

# hs333 is built by retargeting (library.build -> whr.retarget); these add the
# retarget report (widths, re-folds, sign-off, compaction: lib/<t>/retarget.md), the area
# table (lib/<t>/area.md) and the sensitive-pair / nwell audit of the built library
retarget-%: signoff-%
	$(PY) -m whr.retarget $*
	$(PY) -m whr.area $*

audit-%: setup
	$(PY) -m whr.cli audit $* --pairs --wells

# RC extraction, functional checks at tt/ss, Liberty into lib/<template>/ (whr.char)
char-%: signoff-%
	$(PY) -m whr.char $*

# Liberty corners of every template: the characteriser writes every corner of its corner
# table (whr.corners: tt_025C_1v80, ss_100C_1v60) for each of $(TEMPLATES); the
# other corners the project targets are not built (UNMET.md, "Liberty corners per
# template"), so after building what exists make corners says so in one line and fails.
.PHONY: corners
corners: $(addprefix char-,$(TEMPLATES))
	@echo "make corners: built $$($(PY) -c 'from whr.corners import CORNERS; print(" ".join(CORNERS))') for $(TEMPLATES); the other Liberty corners are not built (UNMET.md, Liberty corners per template)" >&2; exit 2

# the blocks of our cells through the platform's own ORFS flow (block/README.md): the
# parity store (hand netlist) and the configuration register (RTL, 64 whr__hdlat_1) on
# each template: library sign-off, platform, ORFS, Magic + KLayout DRC, netgen LVS,
# OpenSTA, gate-level simulation, PNG; numbers in block/README.md.  Wall time printed.
BLOCK_TEMPLATES ?= hs333 hd272
BLOCK_DESIGNS ?= whr_parity_store whr_config_bank
.PHONY: block
block-%: setup
	@rc=0; for d in $(BLOCK_DESIGNS); do $(PY) block/flow.py $* --design $$d || rc=1; done; exit $$rc

block: setup
	@start=$$(date +%s); rc=0; \
	for t in $(BLOCK_TEMPLATES); do for d in $(BLOCK_DESIGNS); do $(PY) block/flow.py $$t --design $$d || rc=1; done; done; \
	echo "make block: wall time $$(( $$(date +%s) - start )) s ($(BLOCK_TEMPLATES); $(BLOCK_DESIGNS); $(JOBS) cores)"; \
	exit $$rc

# the full strike sweep (every stored state, tt and ss) of the five latches on their
# hand CDL: build/sens/<cell>_<corner>.yaml, tests/cases/<kind>_pairs.yaml, then the
# sensitivity section of lib/hd272/latches.md (whr.sensreport).  Progress on stderr.
SENS_CELLS ?= whr__dlat_1 whr__dice_1 whr__dmr_1 whr__tmr_1 whr__hdlat_1
SENS_CORNERS ?= tt,ss
.PHONY: sens
sens: setup
	@start=$$(date +%s); i=0; n=$(words $(SENS_CELLS)); \
	for c in $(SENS_CELLS); do i=$$((i + 1)); s=$$(date +%s); \
	  echo "== make sens [$$i/$$n] $$c ($(SENS_CORNERS))" >&2; \
	  $(PY) -m whr.cli sens $$c --corner $(SENS_CORNERS) || exit 2; \
	  echo "== make sens [$$i/$$n] $$c: $$(( $$(date +%s) - s )) s" >&2; \
	done; \
	$(PY) -m whr.sensreport && echo "make sens: wall time $$(( $$(date +%s) - start )) s ($(JOBS) cores)"
