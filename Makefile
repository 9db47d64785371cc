# Dawlet: build and characterisation.
#   make        the spiral and pad models, then the typical characterisation: every bench at tt
#   make test   the models from source, the drawn core and its extraction, pytest, then `signoff run` on
#               each configuration in signoff/
#   make gds    the drawn core (layout/core.py, KLayout with the kit's PCells) into build/gds/, never committed
#   make extracted  Magic's extraction of the drawn core (signoff extract) and its reduced copy for sign-off
#   make layout-png  doc/layout.png from build/gds/dawlet_core.gds (layout/plot.py)
#   make lef    the core's LEF abstract into build/lef/ (layout/lef.py), judged by signoff/dawlet_core.toml
#   make model  model/dawlet.va compiled by OpenVAF into build/model/ (the model bench compiles its own)
#   make touchstone   the macro's S-parameters at each corner into build/touchstone/, never committed
#   make compression  the transistor-level compression record at tt on the schematic, into build/char/
#   make datasheet    doc/datasheet.md and its plots from the last runs (tools/datasheet.py)
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
ITF      ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
GEOM     := tools/geometry.toml
RHO_SUB  ?= 50
MODELS   := build/models
CONFIG   := signoff/dawlet.toml
BENCHES  := sparam package noise power function testmode isolation inductors bias pins
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
PYTHON_EXE ?= /opt/eda/bin/python
EXTRACTED := build/extracted
# Every sign-off configuration in signoff/ (the locked limits file is included by them, not run alone).
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all models model gds extracted layout-png lef characterise substrate results test pytest rules signoff datasheet clean compression touchstone crossings
all: models characterise

# ---- spiral and pad models (tools/spiral.py, tools/pad.py; geometry in tools/geometry.toml)
# ---- Python packages the project imports (requirements.txt), installed on first use
PYDEPS := build/python-deps.stamp
$(PYDEPS): requirements.txt
	@mkdir -p build
	@$(PYTHON) -c "import numpy, skrf, matplotlib, pytest" 2>/dev/null \
	    || $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import numpy, skrf, matplotlib, pytest"
	@touch $@

SPIRALS := lg ls ld
models: $(SPIRALS:%=$(MODELS)/%.sp) $(MODELS)/pad.sp | $(PYDEPS)

$(MODELS)/pad.sp: tools/pad.py tools/spiral.py $(GEOM) | $(PYDEPS)
	$(PYTHON) tools/pad.py rf --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

$(MODELS)/%.sp: tools/spiral.py $(GEOM) | $(PYDEPS)
	$(PYTHON) tools/spiral.py $* --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

# ---- the drawn core: every block and dawlet_core as GDS (layout/core.py reads the block netlists in
# circuit/ for its sizes and nets), Magic's full extraction of the core, and its reduced copy, the one the
# macro's rows run on (signoff/dawlet.toml, extracted): tools/pex_reduce.py joins the fingers of each
# extracted multi-finger device into one instance with m copies (R28); signoff checks it against the
# schematic and Magic's capacitance. signoff/dawlet_core.toml runs the full extraction.
# The drawing's sources: layout/lef.py and layout/plot.py read the GDS and do not draw it.
LAYOUT_SRC := $(filter-out layout/lef.py layout/plot.py layout/rules.py,$(wildcard layout/*.py)) $(wildcard circuit/*.sp)
gds: build/gds/dawlet_core.gds
# The kit's PCell library writes each pre-processed module to the temporary folder under a fixed name
# (bondpad_code_pre.py, ...) and removes it after loading: two KLayout runs at once (signoff builds its
# faults in parallel copies) remove each other's files. Each run gets a temporary folder of its own.
build/gds/dawlet_core.gds: $(LAYOUT_SRC)
	@mkdir -p build/gds/tmp
	TMPDIR=$(abspath build/gds/tmp) klayout -zz -t -r layout/core.py

extracted: $(EXTRACTED)/dawlet_core_reduced.spice
$(EXTRACTED)/dawlet_core_reduced.spice: build/gds/dawlet_core.gds tools/pex_reduce.py
	signoff extract signoff/dawlet_core.toml dawlet_core
	$(PYTHON) tools/pex_reduce.py $(EXTRACTED)/dawlet_core.spice -o $@

layout-png: build/gds/dawlet_core.gds
	@mkdir -p build/gds/tmp
	TMPDIR=$(abspath build/gds/tmp) $(PYTHON_EXE) layout/plot.py

# ---- the Verilog-A model (model/dawlet.va, OpenVAF) for users; the model bench (model/fit.py, run by
# signoff at each corner) compiles its own copy and writes the fitted parameters, model_card.inc, in its
# run's folder
model: build/model/dawlet.osdi
build/model/dawlet.osdi: model/dawlet.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---- views for an integrator: the LEF abstract of the drawn core (layout/lef.py)
lef: build/lef/dawlet_core.lef
build/lef/dawlet_core.lef: build/gds/dawlet_core.gds layout/lef.py layout/kit.py circuit/dawlet_core.sp
	@mkdir -p build/lef build/gds/tmp
	TMPDIR=$(abspath build/gds/tmp) $(PYTHON_EXE) layout/lef.py $< $@

# ---- records too long for CI: the transistor-level compression record at tt (schematic), and the
# macro's Touchstone files at each corner
# compression: benches/compression.sp (input power stepped from -30 to -5 dBm at 2.44 GHz, 300 ns a level;
# about 16 min) at tt on the schematic core. Its [[bench]] is added here to a copy of $(CONFIG) under
# build/char/, never to signoff/ (CI would run it at every corner), with 60 minutes for the run (signoff's
# default is 30); tools/compression.py, its post script, writes build/char/compression.csv and prints
# p1db_in_dbm; signoff's output, under a line with the run's date, is build/char/compression.txt. The
# schematic route needs the spiral and pad models only, not the drawn core.
COMPRESSION_CFG := build/char/compression.toml
compression: models
	@mkdir -p build/char
	@rm -rf build/char/compression_run build/char/compression.csv build/char/compression.txt
	@{ cat $(CONFIG); printf '\n# Added by make compression (a record, not a sign-off row).\n[[bench]]\nname = "compression"\ndeck = "benches/compression.sp"\npost = "python3 tools/compression.py --csv build/char/compression.csv"\nminutes = 60\n'; } > $(COMPRESSION_CFG)
	@echo "== compression (tt, schematic core)"
	@{ echo "compression record: tt, schematic core, run of $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	    signoff sim $(COMPRESSION_CFG) compression --corner tt --schematic --out build/char/compression_run; \
	    } > build/char/compression.txt 2>&1; status=$$?; cat build/char/compression.txt; \
	    test $$status -eq 0 -a -s build/char/compression.csv || { echo "compression: failed (build/char/compression_run)"; exit 1; }

# touchstone: the sparam bench on the extracted core as signed off, at each of the locked corners; each run
# in build/touchstone/run_CORNER (its output in run_CORNER.txt), its Touchstone file copied to
# build/touchstone/dawlet_CORNER.s2p. Never committed. signoff sim exits 1 for a row missed as well as
# for a failed run (s21_typ, a tt row, is judged at every corner it is run at), so a run counts as good
# when it wrote dawlet.s2p and its output names no error.
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_cold
touchstone: models extracted
	@mkdir -p build/touchstone
	@for c in $(TOUCHSTONE_CORNERS); do \
	    echo "== sparam ($$c, extracted core)"; \
	    run=build/touchstone/run_$$c; rm -rf $$run $$run.txt build/touchstone/dawlet_$$c.s2p; \
	    signoff sim $(CONFIG) sparam --corner $$c --out $$run > $$run.txt 2>&1; \
	    head -1 $$run.txt; \
	    if grep -qi error $$run.txt || ! test -s $$run/spec/sparam/$$c/dawlet.s2p; then \
	        cat $$run.txt; echo "touchstone: the sparam run failed at $$c ($$run)"; exit 1; fi; \
	    cp $$run/spec/sparam/$$c/dawlet.s2p build/touchstone/dawlet_$$c.s2p || exit 1; \
	done

# ---- the datasheet (doc/datasheet.md and its plots, from the last runs)
# tools/datasheet.py reads the last `signoff run signoff/dawlet.toml` (rows, bench figures, Touchstone and
# NF curves, the model bench), the drawn core's run (area, DRC, LVS), tools/geometry.toml and the compression
# record in build/char; it fails, naming the input, when one is missing. It runs nothing itself.
datasheet:
	$(PYTHON) tools/datasheet.py --run build/signoff/dawlet --core-run build/signoff/dawlet_core --char build/char

# ---- typical characterisation: each bench once at tt; the figures go to build/char/BENCH.txt
# (signoff sim prints what the bench prints, and the rows it meets or misses; it is not a sign-off).
characterise: models extracted
	@mkdir -p build/char
	@status=0; for b in $(BENCHES); do \
	    echo "== $$b (tt, extracted core)"; \
	    signoff sim $(CONFIG) $$b --corner tt > build/char/$$b.txt 2>&1; \
	    cat build/char/$$b.txt; \
	    if ! grep -q "^$$b tt: [a-z0-9_]*=" build/char/$$b.txt || grep -qi "not measured\|gave no value" build/char/$$b.txt; then \
	        echo "characterise: $$b gave no value at tt (build/char/$$b.txt)"; status=1; fi; \
	done; exit $$status

# ---- substrate run (design review R4): the spirals and pads at 37.5 and 62.5 ohm cm (the process
# specification's spread of 50), sparam, noise and inductors at tt; figures in build/char/substrate_*.txt.
# The models are put back at 50 ohm cm afterwards, also when a run fails.
substrate:
	@mkdir -p build/char
	@status=0; for r in 37.5 62.5; do \
	    $(MAKE) -B --no-print-directory models RHO_SUB=$$r >/dev/null || { status=1; break; }; \
	    for b in sparam noise inductors; do \
	        echo "== $$b (tt, extracted core, substrate $$r ohm cm)"; \
	        signoff sim $(CONFIG) $$b --corner tt > build/char/substrate_$${r}_$$b.txt 2>&1 || status=1; \
	        head -1 build/char/substrate_$${r}_$$b.txt; \
	    done; \
	done; \
	$(MAKE) -B --no-print-directory models >/dev/null || status=1; exit $$status

# ---- the README's table of results, from the last `signoff run signoff/dawlet.toml`
results:
	$(PYTHON) tools/results.py --run build/signoff/dawlet --readme README.md

# ---- the crossings record (outside CI): each block's shortest bench once at the seven crossings of process,
# supply, temperature and passives that the specification's ranges allow beside the locked corners, on the
# extracted core as signed off. tools/crossings.py config writes build/crossings/dawlet.toml, which includes
# $(CONFIG) and adds the crossings as corners (never in signoff/, which `make test` runs whole), and prints
# their names; each bench's output, under a line with the run's date, is build/crossings/BENCH.txt, its
# runs in build/crossings/BENCH/. signoff sim exits 1 for a missed row as for a failed run, so every bench
# runs; tools/crossings.py record then writes doc/crossings.md and fails if any run gave no value. The
# mismatch rows are left out (--samples 0). About 10 minutes at -j 2, 8 of them the testmode bench.
CROSSINGS_DIR := build/crossings
CROSSINGS_BENCHES := sparam noise bias power pins isolation inductors testmode
crossings: models extracted
	@mkdir -p $(CROSSINGS_DIR)
	@corners=$$($(PYTHON) tools/crossings.py config $(CROSSINGS_DIR)/dawlet.toml) && \
	    signoff validate $(CROSSINGS_DIR)/dawlet.toml && \
	    stamp=$$(date -u '+%Y-%m-%d %H:%M UTC') && \
	    for b in $(CROSSINGS_BENCHES); do \
	        echo "== $$b ($$corners, extracted core)"; \
	        rm -rf $(CROSSINGS_DIR)/$$b $(CROSSINGS_DIR)/$$b.txt; \
	        { echo "crossings $$b, run of $$stamp"; \
	            signoff sim $(CROSSINGS_DIR)/dawlet.toml $$b --corner $$corners --samples 0 -j 2 \
	                --out $(CROSSINGS_DIR)/$$b; } > $(CROSSINGS_DIR)/$$b.txt 2>&1; \
	        grep '^row ' $(CROSSINGS_DIR)/$$b.txt || tail -3 $(CROSSINGS_DIR)/$$b.txt; \
	    done
	$(PYTHON) tools/crossings.py record --run $(CROSSINGS_DIR) --config $(CONFIG) -o doc/crossings.md

# ---- tests: pytest on the tools, then the whole sign-off of each configuration
test: models extracted pytest rules signoff

# rules: LU.b and the space beside a wide line measured on the drawn core (layout/rules.py). It stands in
# for the rows lu_b_violations and wide_space_violations of signoff/dawlet_core.toml, which signoff leaves
# unmeasured (signoff/pending), and fails the make on any violation or on a run that prints no count.
rules: build/gds/dawlet_core.gds
	@mkdir -p build/rules
	$(PYTHON) layout/rules.py $< > build/rules/rules.txt
	@cat build/rules/rules.txt
	@grep -qx 'lu_b_violations = 0' build/rules/rules.txt && grep -qx 'wide_space_violations = 0' build/rules/rules.txt \
	    || { echo "rules: a violation, or no count printed (build/rules/rules.txt)"; exit 1; }

pytest: | $(PYDEPS)
	$(PYTHON) -m pytest -q tests

signoff: models extracted lef
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
