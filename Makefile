# IBADEX build and checks

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ibadex.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

include tb/Makefile.cosim

.PHONY: all deps ramp test signoff tables probe check-probe headroom nodesets clean

all: cosim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the 33-level ramp at the typical corner
ramp: deps cosim
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt
	cat build/signoff/ibadex.sim.conversion/spec/conversion/tt/post.log

test: deps cosim check-probe
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# cell headroom with R_deg at its silicon value
headroom:
	$(SIGNOFF) sim $(CONFIG) headroom --corner slow_cold

# gm/ID and delay tables
tables:
	$(PYTHON) tools/gmid_tables.py --out doc/tables

# gate-bulk probe of the start-up bench
probe:
	$(PYTHON) tools/vgb_pairs.py benches/startup.sp spice/*.sp $(KIT_CELLS) --out benches/startup_vgb.inc

check-probe:
	mkdir -p build
	$(PYTHON) tools/vgb_pairs.py benches/startup.sp spice/*.sp $(KIT_CELLS) --out build/startup_vgb.inc
	diff -u benches/startup_vgb.inc build/startup_vgb.inc

# starting points of the static benches, from their own operating points at
# slow_cold, from which every corner converges directly; rerun after a netlist change
STABILITY_RUN := build/signoff/ibadex.sim.stability/spec/stability/slow_cold
NOISE_RUN := build/signoff/ibadex.sim.noise/spec/noise/slow_cold
nodesets:
	$(SIGNOFF) sim $(CONFIG) stability --corner slow_cold
	$(PYTHON) tools/nodesets.py $(STABILITY_RUN)/opstate_dump.ic \
		--state pgood_low=$(STABILITY_RUN)/opstate_pgood_low.ic \
		--state positive=$(STABILITY_RUN)/opstate_positive.ic \
		--out benches/stability_nodesets.inc \
		--origin "the operating points of the stability bench at slow_cold"
	$(SIGNOFF) sim $(CONFIG) noise --corner slow_cold
	$(PYTHON) tools/nodesets.py $(NOISE_RUN)/opstate_dump.ic --out benches/noise_nodesets.inc \
		--origin "the operating point of the noise bench at slow_cold"

clean: clean-cosim
	rm -rf build
