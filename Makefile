# Dawlet: build and characterisation.
#   make        the spiral and pad models, then the typical characterisation: every bench at tt
#   make test   the models from source, pytest, then `signoff run` on each configuration in signoff/
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
ITF      ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
GEOM     := tools/geometry.toml
RHO_SUB  ?= 50
MODELS   := build/models
CONFIG   := signoff/dawlet.toml
BENCHES  := sparam package noise power function testmode inductors
# Every sign-off configuration in signoff/ (the locked limits file is included by them, not run alone).
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all models characterise substrate results test pytest signoff clean
all: models characterise

# ---- spiral and pad models (tools/spiral.py, tools/pad.py; geometry in tools/geometry.toml)
SPIRALS := lg ls ld
models: $(SPIRALS:%=$(MODELS)/%.sp) $(MODELS)/pad.sp

$(MODELS)/pad.sp: tools/pad.py tools/spiral.py $(GEOM)
	$(PYTHON) tools/pad.py rf --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

$(MODELS)/%.sp: tools/spiral.py $(GEOM)
	$(PYTHON) tools/spiral.py $* --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

# ---- typical characterisation: each bench once at tt; the figures go to build/char/BENCH.txt
# (signoff sim prints what the bench prints, and the rows it meets or misses; it is not a sign-off).
characterise: models
	@mkdir -p build/char
	@set -e; for b in $(BENCHES); do \
	    echo "== $$b (tt, schematic)"; \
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
	        echo "== $$b (tt, schematic, substrate $$r ohm cm)"; \
	        signoff sim $(CONFIG) $$b --corner tt > build/char/substrate_$${r}_$$b.txt 2>&1 || status=1; \
	        head -1 build/char/substrate_$${r}_$$b.txt; \
	    done; \
	done; \
	$(MAKE) -B --no-print-directory models >/dev/null || status=1; exit $$status

# ---- the README's table of results, from the last `signoff run signoff/dawlet.toml`
results:
	$(PYTHON) tools/results.py --run build/signoff/dawlet --readme README.md

# ---- tests: pytest on the tools, then the whole sign-off of each configuration
test: models pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: models
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
