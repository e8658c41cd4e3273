# STRAYCOILCHARGER build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the shortest bench of each block, run at the crossings
CROSSING_BENCHES ?= tripdelay,readyramp,oneshot,halfbridge

.PHONY: all sequencer layout flow charge logic pytest test sweep crossings esr points model-sweeps clean

CORE := comparator oneshot reference
GDS := $(CORE:%=build/gds/%.gds)

all: sequencer layout

sequencer: build/sequencer.spice

# synthesise the sequencer onto sky130_fd_sc_hd
build/synth/sequencer.v: rtl/sequencer.sv
	@mkdir -p $(@D)
	yosys -q -l build/synth/yosys.log -p "read_slang $<; synth -top sequencer -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  stat -liberty $(LIBERTY); write_verilog -noattr $@"

# convert the gate-level netlist to transistors
build/sequencer.spice: build/synth/sequencer.v scripts/netlist2spice.py
	$(PYTHON) scripts/netlist2spice.py $< $(CELL_SPICE) $@

# place and route the sequencer with ORFS, timed at its slow and fast corners
flow:
	$(PYTHON) scripts/flow.py

# draw the core
layout: $(GDS)

$(GDS) &: layout/core.py
	$(PYTHON) layout/core.py --out build/gds

# picture of the drawn core for the datasheet
doc/core.png: $(GDS) scripts/plot_layout.py
	klayout -zz -r scripts/plot_layout.py -rd out=$@ -rd work=build/core_plot.gds -rd gds="$(GDS)"

charge: sequencer
	$(SIGNOFF) sim signoff/straycoilcharger.toml charge --corner tt > build/charge.log || { cat build/charge.log; exit 1; }
	@cat build/charge.log
	@grep '^charge tt:' build/charge.log | grep -o 'net_power_uw=[^,]*' | sed 's/net_power_uw=/net battery power at tt (schematic): /; s/$$/ uW/'

# the sequencer's self-checking bench and reset test, on the RTL and the gates
logic: sequencer
	$(PYTHON) scripts/logic.py

pytest:
	$(PYTHON) -m pytest -v tests

test: sequencer layout pytest
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# longer runs for the datasheet, results recorded in doc/, failed points too
sweep: sequencer
	-$(PYTHON) scripts/sweep_tuning.py --codes 2,3,4,5,6,7 --vdd 1.4,1.6,1.8 --ctune 385 --jobs 8 --output doc/tuning_codes.csv
	-$(PYTHON) scripts/sweep_tuning.py --codes 4 --vdd 1.6 --ctune 355,367,375,385,395,405 --jobs 6 --output doc/tuning_ctune.csv
	$(PYTHON) scripts/plot_tuning.py doc/tuning_codes.csv doc/tuning_ctune.csv doc/tuning.png

# each block's shortest bench at the crossings of the specification's ranges, failures recorded too
crossings: sequencer layout
	-$(PYTHON) scripts/crossings.py --benches $(CROSSING_BENCHES) --jobs 2 --output doc/crossings.csv

# the charge bench over the coil ESR at each corner, failures recorded too
esr: sequencer layout
	-$(PYTHON) scripts/charge_sweep.py --at esr=4.8,5.4,6.1,6.7 --jobs 4 --output doc/esr_sweep.csv

# transistor points beside the model's curves over the code and the cycle count at tt
points: sequencer layout
	-$(PYTHON) scripts/charge_sweep.py --at code=4,8 --at vdd=1.4,1.6,1.8 --corners tt --jobs 4 --output doc/points_code.csv
	-$(PYTHON) scripts/charge_sweep.py --at ncyc=1,5 --corners tt --jobs 2 --output doc/points_cycles.csv

# the model's curves for the datasheet, parameters from block runs at tt (1.4, 1.6 and
# 1.8 V), ss_cold and ff_hot, with the points of make esr and make points beside them
model-sweeps: sequencer layout
	$(PYTHON) scripts/model_sweeps.py --jobs 6

clean:
	rm -rf build
