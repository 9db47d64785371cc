# Dawlet build, characterisation and sign-off
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
ITF      ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
GEOM     := tools/geometry.toml
RHO_SUB  ?= 50
MODELS   := build/models
CONFIG   := signoff/dawlet.toml
BENCHES  := sparam package noise power function testmode isolation inductors bias pins
DIFF_CONFIG  := signoff/dawlet_diff.toml
DIFF_BENCHES := sparam package noise power function testmode inductors bias pins
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
PYTHON_EXE ?= /opt/eda/bin/python
EXTRACTED := build/extracted
# sign-off configurations (the limits files are included by them)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all models model gds extracted layout-png lef characterise substrate results test pytest rules signoff datasheet clean compression touchstone crossings
all: models characterise

# PYTHON PACKAGES, installed on first use
PYDEPS := build/python-deps.stamp
$(PYDEPS): requirements.txt
	@mkdir -p build
	@$(PYTHON) -c "import numpy, skrf, matplotlib, pytest" 2>/dev/null \
	    || $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -c "import numpy, skrf, matplotlib, pytest"
	@touch $@

# SPIRAL AND PAD MODELS
SPIRALS := lg ls ld lgd lsd ldd
models: $(SPIRALS:%=$(MODELS)/%.sp) $(MODELS)/pad.sp | $(PYDEPS)

$(MODELS)/pad.sp: tools/pad.py tools/spiral.py $(GEOM) | $(PYDEPS)
	$(PYTHON) tools/pad.py rf --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

$(MODELS)/%.sp: tools/spiral.py $(GEOM) | $(PYDEPS)
	$(PYTHON) tools/spiral.py $* --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

# DRAWN CORE, ITS EXTRACTION AND THE REDUCED COPY THE MACRO'S ROWS RUN ON
# layout/core.py reads circuit/ for sizes and nets; lef.py, plot.py and rules.py only read the GDS.
LAYOUT_SRC := $(filter-out layout/lef.py layout/plot.py layout/rules.py,$(wildcard layout/*.py)) $(wildcard circuit/*.sp)
gds: build/gds/dawlet_core.gds
# A temporary folder per KLayout run: the kit's PCell library writes fixed names in /tmp, and
# signoff builds its faults in parallel copies.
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

# VERILOG-A MODEL (the model bench compiles its own copy)
model: build/model/dawlet.osdi
build/model/dawlet.osdi: model/dawlet.va
	@mkdir -p build/model
	openvaf $< -o $@

# LEF ABSTRACT
lef: build/lef/dawlet_core.lef
build/lef/dawlet_core.lef: build/gds/dawlet_core.gds layout/lef.py layout/kit.py circuit/dawlet_core.sp
	@mkdir -p build/lef build/gds/tmp
	TMPDIR=$(abspath build/gds/tmp) $(PYTHON_EXE) layout/lef.py $< $@

# RECORDS OUTSIDE CI
# compression: input power stepped from -30 to -5 dBm at tt on the schematic, about 17 minutes. Its bench
# is added to a copy of the configuration, since in signoff/ CI would run it at every corner.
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

# touchstone: signoff sim exits 1 for a missed row too, so a run is good when it wrote dawlet.s2p
# and printed no error.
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

# DATASHEET AND RESULTS, from the last runs
datasheet:
	$(PYTHON) tools/datasheet.py --run build/signoff/dawlet --core-run build/signoff/dawlet_core --char build/char

# TYPICAL CHARACTERISATION
# Every bench once at tt into build/char/ (dawlet_diff's without its mismatch samples). signoff sim
# exits 1 for a missed row too, so a bench fails the make only when it prints no value; a grid bench
# (package) tags its lines with its point after the corner.
characterise: models extracted
	@mkdir -p build/char
	@status=0; for b in $(BENCHES); do \
	    echo "== $$b (tt, extracted core)"; \
	    signoff sim $(CONFIG) $$b --corner tt > build/char/$$b.txt 2>&1; \
	    cat build/char/$$b.txt; \
	    if ! grep -q "^$$b tt[^:]*: [a-z0-9_]*=" build/char/$$b.txt || grep -qi "not measured\|gave no value" build/char/$$b.txt; then \
	        echo "characterise: $$b gave no value at tt (build/char/$$b.txt)"; status=1; fi; \
	done; \
	for b in $(DIFF_BENCHES); do \
	    echo "== dawlet_diff $$b (tt, schematic core)"; \
	    signoff sim $(DIFF_CONFIG) $$b --corner tt --samples 0 > build/char/diff_$$b.txt 2>&1; \
	    cat build/char/diff_$$b.txt; \
	    if ! grep -q "^$$b tt[^:]*: [a-z0-9_]*=" build/char/diff_$$b.txt || grep -qi "not measured\|gave no value" build/char/diff_$$b.txt; then \
	        echo "characterise: dawlet_diff $$b gave no value at tt (build/char/diff_$$b.txt)"; status=1; fi; \
	done; exit $$status

# substrate: sparam, noise and inductors at 37.5 and 62.5 ohm cm, the models put back at 50 after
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

results:
	$(PYTHON) tools/results.py --run build/signoff/dawlet --readme README.md
	$(PYTHON) tools/results.py --run build/signoff/dawlet_diff --config signoff/dawlet_diff.toml --readme README.md \
	    --marker "results dawlet_diff"

# crossings: each block's shortest bench once at the seven crossings, on the extracted core, into
# doc/crossings.md; about 10 minutes. The scratch configuration in build/ adds the crossings as corners.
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

# TESTS AND SIGN-OFF
test: models extracted pytest rules signoff

# rules stands in for the two rule rows that signoff leaves unmeasured (signoff/pending).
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
