# IBADEX build and checks

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ibadex.toml
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

include tb/Makefile.cosim
include layout/Makefile.layout

.PHONY: all deps ramp test signoff tables probe check-probe rails check-rails stream check-stream headroom nodesets powerup-sweep crossed clean

all: cosim

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the 33-level ramp at the typical corner
ramp: deps cosim layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt
	cat build/signoff/ibadex.sim.conversion/spec/conversion/tt/post.log

test: deps cosim check-probe check-rails check-stream
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

# cell headroom with R_deg at its silicon value
headroom: cosim layout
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

# rail check of every bench that instantiates the top as xdut; the drawn array is simulated flat
TOP_PORTS := VDDA 0 VDDD VREF PGOOD CLK OUTP OUTN $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,POS$(i)) \
	$(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,NEG$(i))

rails:
	$(PYTHON) tools/rail_nodes.py spice/*.sp --ports "$(TOP_PORTS)" --drawn dac_array --out benches/rail_nodes.inc

check-rails:
	mkdir -p build
	$(PYTHON) tools/rail_nodes.py spice/*.sp --ports "$(TOP_PORTS)" --drawn dac_array --out build/rail_nodes.inc
	diff -u benches/rail_nodes.inc build/rail_nodes.inc

# select sources, code table and nodesets of the code-stream bench; the nodesets come from
# the conversion and stability nodesets, so make nodesets reruns this
stream:
	$(PYTHON) tools/code_stream.py --out benches/code_stream_selects.inc --codes benches/code_stream_codes.txt \
		--nodesets benches/code_stream_nodesets.inc

check-stream:
	mkdir -p build/stream
	$(PYTHON) tools/code_stream.py --out build/stream/code_stream_selects.inc --codes build/stream/code_stream_codes.txt \
		--nodesets build/stream/code_stream_nodesets.inc
	diff -u benches/code_stream_selects.inc build/stream/code_stream_selects.inc
	diff -u benches/code_stream_codes.txt build/stream/code_stream_codes.txt
	diff -u benches/code_stream_nodesets.inc build/stream/code_stream_nodesets.inc

# power-up of 40 mismatch samples at each corner, outside CI; one ngspice thread a run
SWEEP_CORES ?= 6
powerup-sweep: cosim layout
	$(SIGNOFF) sim sweeps/powerup.toml powerup -j $(SWEEP_CORES) --out build/powerup_sweep
	$(PYTHON) tools/sweep_count.py build/powerup_sweep/spec/values.csv --row powerup_every_sample --samples 40 \
		--corners tt slow_cold slow_hot fast_hot

# each block's short benches once at the crossed corners, and the model nominal and with
# three mismatch samples, outside CI
CROSSED := ss_cold_high,ff_hot_low,ss_hot_rc_low,ff_cold_rc_high
crossed: cosim layout
	$(SIGNOFF) sim sweeps/crossed.toml powerup latch noise stability headroom --corner $(CROSSED) \
		--samples 0 -j $(SWEEP_CORES) --out build/crossed
	$(SIGNOFF) sim sweeps/crossed.toml model --corner $(CROSSED) --samples 3 -j $(SWEEP_CORES) \
		--out build/crossed_model

# starting points of the static benches and the conversion bench, from their own
# operating points at slow_cold, from which every corner converges directly; rerun
# after a netlist change. The conversion bench's select lines are low at its operating
# point (d_cosim drives them only from the first time point) and high at the end of
# its run. Nodesets on them and on the drivers' inverted inputs send its operating
# point into gmin stepping, which at the hot corners ends in the false bias state.
STABILITY_RUN := build/signoff/ibadex.sim.stability/spec/stability/slow_cold
NOISE_RUN := build/signoff/ibadex.sim.noise/spec/noise/slow_cold
CONVERSION_RUN := build/signoff/ibadex.sim.conversion/spec/conversion/slow_cold
nodesets: cosim layout
	$(SIGNOFF) sim $(CONFIG) stability --corner slow_cold
	$(PYTHON) tools/nodesets.py $(STABILITY_RUN)/opstate_dump.ic \
		--state positive=$(STABILITY_RUN)/opstate_positive.ic \
		--out benches/stability_nodesets.inc \
		--origin "the operating points of the stability bench at slow_cold"
	$(SIGNOFF) sim $(CONFIG) noise --corner slow_cold
	$(PYTHON) tools/nodesets.py $(NOISE_RUN)/opstate_dump.ic --out benches/noise_nodesets.inc \
		--origin "the operating point of the noise bench at slow_cold"
	$(SIGNOFF) sim $(CONFIG) conversion --corner slow_cold
	$(PYTHON) tools/nodesets.py $(CONVERSION_RUN)/opstate_end.ic --out build/conversion_nodesets.inc \
		--origin "the settled end of the conversion bench at slow_cold, code 0, select inputs left out"
	grep -v -e '^\.nodeset v(\(posa\|nega\|pos\|neg\)[0-9]*)' -e '^\.nodeset v(xdut\.xcore\.xdrv[0-9]*\.\(posb\|negb\))' \
		build/conversion_nodesets.inc > benches/conversion_nodesets.inc
	$(MAKE) stream

clean: clean-cosim
	rm -rf build

# selector RTL: the testbench against the model's vectors and the reset test, in Icarus
.PHONY: selector
selector:
	$(SIGNOFF) sim $(CONFIG) selector --corner tt --out build/sim_selector

# selector through the OpenROAD flow on sky130hd, two cores
.PHONY: flow
flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner tt --out build/sim_flow

# datasheet tables and curves from the last whole sign-off run in build/signoff/ibadex
DATASHEET_RUN ?= the sign-off run in build/signoff/ibadex
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/ibadex --run-name "$(DATASHEET_RUN)" --out doc/datasheet.md --plots doc
