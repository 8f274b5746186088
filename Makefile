# megamotioncolumn: build, simulate and sign off

CORNER ?= typ
CONFIG := signoff/megamotioncolumn.toml
PYTHON ?= python3
LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

export PDK_ROOT ?= /opt/pdk

.PHONY: all deps rtl rtl-test synth-check unit sim wake test signoff pending core model sweep-rate datasheet clean

all: rtl

# tools and Python packages; the EDA tools come with the machine
deps:
	@for tool in ngspice iverilog vvp yosys signoff stdbuf; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice's Icarus bridge ivlng.so"; exit 1; }
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt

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

# reference frame, 100 ms of power-down, enable, three frames
wake: deps rtl
	signoff sim $(CONFIG) wake --corner $(CORNER)

signoff: deps rtl
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: deps rtl unit rtl-test synth-check signoff pending

core model sweep-rate datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending"; exit 1

clean:
	rm -rf build spec
