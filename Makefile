# Dawlet: build and characterisation.
#   make        the spiral and pad models, then the typical characterisation: every bench at tt
#   make test   the models from source, the drawn core and its extraction, pytest, then `signoff run` on
#               each configuration in signoff/
#   make gds    the drawn core (layout/core.py, KLayout with the kit's PCells) into build/gds/, never committed
#   make extracted  Magic's extraction of the drawn core (signoff extract) and its reduced copy for sign-off
#   make layout-png  docs/layout.png from build/gds/dawlet_core.gds (layout/plot.py)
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

.PHONY: all models gds extracted layout-png characterise substrate results test pytest signoff clean
all: models characterise

# ---- spiral and pad models (tools/spiral.py, tools/pad.py; geometry in tools/geometry.toml)
SPIRALS := lg ls ld
models: $(SPIRALS:%=$(MODELS)/%.sp) $(MODELS)/pad.sp

$(MODELS)/pad.sp: tools/pad.py tools/spiral.py $(GEOM)
	$(PYTHON) tools/pad.py rf --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

$(MODELS)/%.sp: tools/spiral.py $(GEOM)
	$(PYTHON) tools/spiral.py $* --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

# ---- the drawn core: every block and dawlet_core as GDS (layout/core.py reads the block netlists in
# circuit/ for its sizes and nets), Magic's full extraction of the core, and its reduced copy, the one the
# macro's rows run on (signoff/dawlet.toml, extracted): tools/pex_reduce.py joins the fingers of each
# extracted multi-finger device into one instance with m copies (R28); signoff checks it against the
# schematic and Magic's capacitance. signoff/dawlet_core.toml runs the full extraction.
LAYOUT_SRC := $(wildcard layout/*.py) $(wildcard circuit/*.sp)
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

# ---- typical characterisation: each bench once at tt; the figures go to build/char/BENCH.txt
# (signoff sim prints what the bench prints, and the rows it meets or misses; it is not a sign-off).
characterise: models extracted
	@mkdir -p build/char
	@set -e; for b in $(BENCHES); do \
	    echo "== $$b (tt, extracted core)"; \
	    signoff sim $(CONFIG) $$b --corner tt 2>&1 | tee build/char/$$b.txt; \
	done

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

# ---- tests: pytest on the tools, then the whole sign-off of each configuration
test: models extracted pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: models extracted
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
