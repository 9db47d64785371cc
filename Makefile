# Dawlet: build and characterisation. `make models` writes the spiral and pad models.
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
ITF     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
GEOM    := tools/geometry.toml
RHO_SUB ?= 50
MODELS  := build/models

# ---- spiral and pad models (tools/spiral.py, tools/pad.py; geometry in tools/geometry.toml)
SPIRALS := lg ls ld
.PHONY: models clean
models: $(SPIRALS:%=$(MODELS)/%.sp) $(MODELS)/pad.sp

$(MODELS)/pad.sp: tools/pad.py tools/spiral.py $(GEOM)
	$(PYTHON) tools/pad.py rf --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

$(MODELS)/%.sp: tools/spiral.py $(GEOM)
	$(PYTHON) tools/spiral.py $* --table $(GEOM) --itf $(ITF) --rho-sub $(RHO_SUB) -o $@

clean:
	rm -rf build
