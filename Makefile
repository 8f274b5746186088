# megamotioncolumn: build, simulate and sign off

CORNER ?= typ
CONFIG := signoff/megamotioncolumn.toml
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all deps rtl rtl-test synth-check unit sim wake test signoff pending layout core records model sweep-rate sweep-rate-transistors datasheet figures flow noise-shares noise-transient supply clean

all: rtl

# tools and Python packages; the EDA tools come with the machine
deps:
	@for tool in ngspice iverilog vvp yosys signoff stdbuf; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice's Icarus bridge ivlng.so"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

# sequencer, compiled for ngspice's d_cosim
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer_cosim -o $@ rtl/sequencer.sv rtl/sequencer_cosim.sv

rtl-test: deps
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/sequencer_tb.vvp rtl/sequencer.sv tests/rtl/sequencer_tb.sv
	vvp -n build/rtl/sequencer_tb.vvp

synth-check: deps
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_liberty -lib $(LIB); read_slang rtl/sequencer.sv; \
	  synth -top sequencer; dfflibmap -liberty $(LIB); abc -liberty $(LIB); opt_clean; \
	  stat -liberty $(LIB); check -assert"

unit: deps
	$(PYTHON) -m pytest -q tests

# the whole column at one corner, 100 Hz frames, step on pixel 5
sim: deps rtl
	signoff sim $(CONFIG) column --corner $(CORNER)

# three frames of scanning, 100 ms of power-down, enable, three frames
wake: deps rtl
	signoff sim $(CONFIG) wake --corner $(CORNER)

# core4 drawn by Magic; a Tcl error does not stop Magic, so the log is checked
layout:
	mkdir -p build/layout
	rm -f build/layout/core4.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core4.tcl > build/layout/magic.log 2>&1 </dev/null
	@if grep -q "^Error" build/layout/magic.log || ! test -s build/layout/core4.gds; then \
	  grep "^Error" build/layout/magic.log; echo "layout failed: see build/layout/magic.log"; exit 1; fi

# core4 signed off, then the whole column on its extracted netlist
core: deps rtl layout
	signoff run signoff/core4.toml
	signoff sim $(CONFIG) column --corner $(CORNER)

doc/core4.png: layout/plot_core4.py layout
	$(PYTHON_EXE) layout/plot_core4.py build/layout/core4.gds $@

signoff: deps rtl layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; done; exit $$status

# corner crossings, VRST at the ends of its range, the kit diode, the spread at slow and fast,
# the fall at the crossings, a halving and a rise on the fall deck, the long wake at typ and slow,
# and the kit's logic buffers against their stand-in, run outside CI; the figures are tabled in
# doc/design_notes.md
RECORDS := signoff/records/records.toml
records: deps rtl layout
	rm -rf build/records
	for corner in fast_low slow_bcs fast_wcs; do \
	  for bench in startup level_shift buffer_ac receptor settle pd_charge; do \
	    signoff sim $(RECORDS) $$bench --corner $$corner --out build/records/$$bench-$$corner || exit 1; done; \
	  signoff sim $(RECORDS) column --corner $$corner --at iph=100p --out build/records/column-$$corner || exit 1; done
	signoff sim $(RECORDS) column --corner slow --at iph=100p --at vrst=1.0,1.4 --out build/records/column-vrst
	signoff sim $(RECORDS) column_kit_diode --corner typ --out build/records/column_kit_diode
	signoff sim $(RECORDS) spread --corner slow --samples 3 --out build/records/spread-slow
	signoff sim $(RECORDS) spread --corner fast --samples 3 --out build/records/spread-fast
	signoff sim $(RECORDS) fall --corner fast_low,slow_bcs,fast_wcs --at iph=100p --out build/records/fall-crossings
	signoff sim $(RECORDS) fall --corner slow --at iph=100p --at step=0.5,1.1 --out build/records/fall-steps
	signoff sim $(RECORDS) wake_long --corner typ,slow --out build/records/wake-long
	signoff sim $(RECORDS) logic_buffer --corner typ,slow,fast --out build/records/logic_buffer
	signoff sim $(RECORDS) column_kit_buffers --corner typ,slow,fast --at iph=100p --out build/records/column-kit-buffers
	signoff sim $(RECORDS) wake_kit_buffers --corner typ,slow,fast --out build/records/wake-kit-buffers

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: deps rtl unit rtl-test synth-check signoff pending

# the model at one corner and frame rate, with one pixel's decay on transistors beside it
FRAME ?= 100
model: deps layout
	rm -rf build/model
	signoff sim $(CONFIG) model --corner $(CORNER) --at frame=$(FRAME) --out build/model
	@cat build/model/spec/model/*/command.log

# the model's time constant from 10 to 300 Hz at three corners (doc/sweep_rate.csv and .png)
# With decay=0 the bench skips the transistor decay, so signoff reports its row unmeasured and
# exits 1; the sweep script then fails by itself if a corner left no block figures.
sweep-rate: deps layout
	rm -rf build/sweep-rate
	for corner in typ slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner --at decay=0 --out build/sweep-rate/$$corner; done; true
	$(PYTHON) -m megamotioncolumn.sweep_rate model build/sweep-rate

# one pixel on transistors at 30, 100 and 300 Hz, typ, run outside CI (doc/sweep_rate_transistors.csv)
sweep-rate-transistors: deps layout
	rm -rf build/sweep-rate-transistors
	signoff sim $(CONFIG) model --corner typ --at frame=30,100,300 --out build/sweep-rate-transistors
	$(PYTHON) -m megamotioncolumn.sweep_rate transistors build/sweep-rate-transistors

# each device's share of the sample noise at three corners, from the noise bench's runs
noise-shares: deps layout
	rm -rf build/noise-shares
	signoff sim $(CONFIG) noise --corner typ,slow,fast --out build/noise-shares/runs
	$(PYTHON) -m megamotioncolumn.noise_shares 50 build/noise-shares \
	  $(foreach corner,typ slow fast,build/noise-shares/runs/spec/noise/$(corner))

# the noise bench's sample noise at typ against a transient of pixel 0 with seeded sources, run
# outside CI, on the extracted core4 (NETLIST=schematic takes the schematic)
NETLIST ?= extracted
noise-transient: deps layout
	rm -rf build/noise-transient
	@case $(NETLIST) in schematic|extracted) ;; *) echo "NETLIST is schematic or extracted, not $(NETLIST)"; exit 1;; esac
	signoff sim $(CONFIG) noise --corner typ $(if $(filter schematic,$(NETLIST)),--schematic) --out build/noise-transient/estimate
	$(PYTHON) -m megamotioncolumn.noise_transient build/noise-transient/estimate/spec/noise/typ build/noise-transient

# VDDA ripple in a steady pixel's sample at three corners, into doc/figures/supply.csv
supply: deps layout
	rm -rf build/supply
	signoff sim $(RECORDS) supply --corner typ,slow,fast --out build/supply
	$(PYTHON) -m megamotioncolumn.datasheet supply build/supply

# datasheet and its plots from the record in doc/figures, no simulation
datasheet:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m megamotioncolumn.datasheet

# the last sign-off run's figures into doc/figures, with its commit, date and command
figures:
	$(PYTHON) -m megamotioncolumn.datasheet record $(RECORD_ARGS)

# the sequencer through the stock OpenROAD flow, as its bench runs it
flow:
	flow/run.sh build/flow

clean:
	rm -rf build spec
