# cells and corners built so far; the CI sample is the same set for now
LIBRARY_CELLS   := sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_ebufn_2 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_1 sg13g2_xor2_1
LIBRARY_CORNERS := typ_1p20V_25C
SAMPLE_CELLS    := sg13g2_a21oi_1 sg13g2_buf_8 sg13g2_dfrbp_1 sg13g2_ebufn_2 sg13g2_inv_1 sg13g2_mux2_1 sg13g2_nand2_1 sg13g2_xor2_1
SAMPLE_CORNERS  := typ_1p20V_25C

CELLS   ?= $(LIBRARY_CELLS)
CORNERS ?= $(LIBRARY_CORNERS)
JOBS    ?= $(shell nproc)

PYTHON  ?= python3.11
VENV    := .venv
# the package runs from this tree, never from an installed copy, so that a patched copy of the
# project (a planted fault) runs its own code
REJOULE := PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m rejoule

.PHONY: all sample cells merge liberty costs probe held-leakage creep devices step-comparison test load-invariant flop-split sta-check constraint-probe kit-constraints map signoff clean-cache clean

all: cells merge

cells: $(VENV)/ready
	$(REJOULE) cells --corners $(CORNERS) --cells $(CELLS) --jobs $(JOBS)

merge: $(VENV)/ready
	$(REJOULE) merge --corners $(CORNERS) --cells $(LIBRARY_CELLS)
	@du -sh build | sed 's/^/build folder: /'

sample:
	$(MAKE) CELLS="$(SAMPLE_CELLS)" CORNERS="$(SAMPLE_CORNERS)" LIBRARY_CELLS="$(SAMPLE_CELLS)" all

# the committed sample library is refreshed by hand, never by CI, so that signoff's rebuilt
# check compares it with a fresh build
liberty: sample
	cp build/lib/rejoule_sg13g2_typ_1p20V_25C.lib liberty/rejoule_sg13g2_typ_1p20V_25C.lib

# the cost a point of each cell's kind of deck, which orders the decks that a build runs; taken
# from the run records of a cold build of the sample
costs: $(VENV)/ready
	$(REJOULE) costs --cells $(SAMPLE_CELLS) --write rejoule/cells/costs.toml

probe: $(VENV)/ready
	$(REJOULE) probe --corner typ_1p20V_25C --cells $(SAMPLE_CELLS) --jobs $(JOBS) \
		--report reports/probe-typ_1p20V_25C.md

held-leakage: $(VENV)/ready
	$(REJOULE) held-leakage --corner typ_1p20V_25C --cell sg13g2_ebufn_2 --report reports/ebufn_2-leakage-typ_1p20V_25C.md

creep: $(VENV)/ready
	$(REJOULE) creep --corner typ_1p20V_25C --cells $(LIBRARY_CELLS) --jobs $(JOBS) \
		--report reports/creep-typ_1p20V_25C.md

# Id tables, fit records and playback at every device corner; the summary compares the fits
# with the committed typical library's leakage
devices: $(VENV)/ready
	$(REJOULE) devices --jobs $(JOBS) --report reports/fits.md

# the sample with the fine step over every whole transient in build/fine, against the step rule
step-comparison: sample
	$(REJOULE) --build build/fine cells --fine-steps --corners $(SAMPLE_CORNERS) --cells $(SAMPLE_CELLS) --jobs $(JOBS)
	$(REJOULE) compare-steps --reference build/fine --corner $(SAMPLE_CORNERS) --cells $(SAMPLE_CELLS)

test: $(VENV)/ready
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q

# the load invariant on sg13g2_buf_8 alone, the check that stands for the load-energy fault
load-invariant: $(VENV)/ready
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q tests/test_invariants.py -k test_load_invariant_buf_8

# dfrbp_1 built afresh, and its Q and Q_N shares of one CLK event against a direct run, the check
# that stands for the fault of an event written on both outputs
flop-split: $(VENV)/ready
	$(MAKE) CORNERS=typ_1p20V_25C CELLS=sg13g2_dfrbp_1
	REJOULE_LIBRARY=$(CURDIR)/build/lib/rejoule_sg13g2_typ_1p20V_25C.lib PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m pytest -q \
		tests/test_flop_runs.py -k test_q_and_q_n_add_up_to_one_clock_event

# OpenSTA's reading of ebufn_2's Z tables in the built library against direct runs, which stands in
# for signoff's items on Z, since signoff loads Z with the index value itself
sta-check: $(VENV)/ready
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python -m rejoule.checks.three_state_sta --corner typ_1p20V_25C \
		--library build/lib/rejoule_sg13g2_typ_1p20V_25C.lib --jobs $(JOBS) --report reports/ebufn_2-sta-typ_1p20V_25C.md

# Yosys maps the counter and the chain of yosys/ onto every library in build/lib; a generic cell
# left, a warning or no library at all fails
map:
	@set -e; for lib in build/lib/*.lib; do \
		out=build/map/$$(basename $$lib .lib); mkdir -p $$out; \
		LIBERTY=$$lib MAPPED=$$out yosys -q -e '.*' -l $$out/yosys.log -c yosys/map.tcl; \
		echo "mapped onto $$lib:"; grep -h -E '^ +[0-9]+ +[0-9.]+ +(cells|sg13g2_)' $$out/counter.stat $$out/chain.stat; \
	done

# direct constraint searches along every edge of the built library's constraint tables, from which
# the constraint axes' added points of rejoule/cells/grid.toml are chosen
constraint-probe: $(VENV)/ready
	$(REJOULE) constraint-probe --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 \
		--library build/lib/rejoule_sg13g2_typ_1p20V_25C.lib --jobs $(JOBS) --report reports/constraint-probe-typ_1p20V_25C.md

# the built library's constraint tables against the kit's, type by type
kit-constraints: $(VENV)/ready
	$(REJOULE) kit-constraints --corner typ_1p20V_25C --cells sg13g2_dfrbp_1 \
		--library build/lib/rejoule_sg13g2_typ_1p20V_25C.lib

signoff: all
	signoff run signoff/library.toml

clean-cache:
	rm -rf build/cache build/run

clean:
	rm -rf build

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q $$($(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@
