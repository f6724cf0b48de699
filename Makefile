# RESUB build
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
KITS := sky130A ihp-sg13g2
CELLS_sky130A := resub_subtractor resub_bdi
CELLS_ihp-sg13g2 := resub_subtractor

# the pulse timing is built on both kits, its calibration on SKY130 so far
TIMED_KITS := sky130A ihp-sg13g2
CALIBRATED_KITS := sky130A

schematics := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/spice/$(cell).spice))
layouts := $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),build/$(kit)/gds/$(cell).gds))
biases := $(foreach kit,$(KITS),build/$(kit)/bias.toml)
timings := $(foreach kit,$(TIMED_KITS),build/$(kit)/timing.toml)
extracted := build/extracted/resub_subtractor.spice
sources := $(wildcard resub/*.py resub/layout/*.py resub/templates/*.j2 resub/templates/*/*.j2)
table_files := $(wildcard tables/*/*.csv)

.PHONY: all schematics layouts bias timing extract calibrate size size-% bdi tables test check-guard-ring signoff clean

all: schematics layouts bias timing

schematics: $(schematics)
layouts: $(layouts)
bias: $(biases)
timing: $(timings)
extract: $(extracted)

build/%/spice/resub_subtractor.spice: design/%/subtractor.toml $(sources)
	$(PYTHON) -m resub netlist --kit $* --sizes $< --out $@

build/%/gds/resub_subtractor.gds: design/%/subtractor.toml $(sources)
	@mkdir -p $(dir $@)
	$(PYTHON) -m resub.layout --kit $* --cell resub_subtractor --sizes $< --out $@

build/%/spice/resub_bdi.spice: design/%/bdi.toml $(sources)
	$(PYTHON) -m resub netlist --kit $* --cell resub_bdi --sizes $< --out $@

build/%/gds/resub_bdi.gds: design/%/bdi.toml $(sources)
	@mkdir -p $(dir $@)
	$(PYTHON) -m resub.layout --kit $* --cell resub_bdi --sizes $< --out $@

build/%/bias.toml: design/%/subtractor.toml specs/default.toml $(sources) $(table_files)
	$(PYTHON) -m resub bias --kit $* --sizes $< --out $@ --work build/$*/bias_runs

build/%/timing.toml: build/%/bias.toml specs/default.toml $(sources)
	$(PYTHON) -m resub timing --kit $* --spec specs/default.toml --bias $< --out $@

# signoff extracts the SKY130 cell that the calibration simulates; SG13G2's extraction would write the same file,
# so it is left to signoff run
$(extracted): build/sky130A/spice/resub_subtractor.spice build/sky130A/gds/resub_subtractor.gds
	signoff extract signoff/pixel_sky130.toml resub_subtractor

# The calibration is a design result like the sizes: it runs outside CI and design/KIT/calibration.toml is
# committed; the frame benches refuse it when the extracted netlist or the timing has changed since.
# EARLIER=1 starts each point's trim from the committed file's charge and residual instead of a short sawtooth.
# EXTEND=1 adds to the committed file the backgrounds that it lacks, at the file's own settings.
calibrate: $(extracted) $(foreach kit,$(CALIBRATED_KITS),build/$(kit)/timing.toml)
	$(foreach kit,$(CALIBRATED_KITS),$(PYTHON) -m resub calibrate --kit $(kit) --netlist $(extracted) \
		$(if $(EXTEND),--extend,--out) design/$(kit)/calibration.toml --work build/$(kit)/calibration_runs \
		$(if $(EARLIER),--earlier design/$(kit)/calibration.toml) --jobs $(or $(JOBS),6) &&) true

# the tables and the sizes are committed; a test rebuilds one table
tables:
	$(PYTHON) -m resub characterise --kit sky130A --out tables --work build/characterise
	$(PYTHON) -m resub characterise --kit ihp-sg13g2 --out tables --work build/characterise

bdi:
	$(PYTHON) -m resub bdi --kit sky130A --spec specs/default.toml

size: $(foreach kit,$(KITS),size-$(kit))

size-%:
	$(PYTHON) -m resub size --kit $* --spec specs/default.toml --work build/$*/size_runs

check-guard-ring: $(layouts)
	@set -e; $(foreach kit,$(KITS),$(foreach cell,$(CELLS_$(kit)),\
		$(KLAYOUT_PYTHON) checks/guard_ring.py --kit $(kit) --cell $(cell) build/$(kit)/gds/$(cell).gds;))

test: all extract
	$(PYTHON) -m pytest -v tests

signoff: all extract
	signoff run signoff/pixel_sky130.toml
	signoff run signoff/pixel_ihp.toml

clean:
	rm -rf build
