# SPURT build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := spurt_ls spurt_mux spurt_iref spurt_pump spurt_buffer spurt_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl layout rules picture drawings datasheet drift codes convert install test signoff crossings flow clean

all: netlists rtl layout

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# blocks drawn in Magic, with EXTBlock added over the rppd resistors
DRAWN := spurt_ls spurt_mux spurt_iref spurt_core spurt_channel
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: $(wildcard layout/*.tcl) layout/add_extblock.py
	@mkdir -p build/layout
	cd build/layout && printf 'source ../../layout/$*.tcl\nload $*\ngds write $*.gds\nquit -noprompt\n' \
	  | magic -dnull -noconsole -rcfile $(MAGICRC) > $*.log 2>&1
	@grep -q '^$*: drawn' build/layout/$*.log && ! grep -E "^Error|invalid command|can't " build/layout/$*.log \
	  || { echo "magic did not draw $*, see build/layout/$*.log"; rm -f $@; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $@

# own measurement of LU.b and the wide-metal spacing on every drawn block,
# and the kit's antenna deck on the channel, which signoff does not run
rules: layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/rules.py build/layout/$$block.gds || exit 1; done
	$(PYTHON_EXE) layout/antenna.py build/layout/spurt_channel.gds --work build/antenna

# pictures of the drawn core and channel for the documents
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/spurt_core.gds doc/spurt_core_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/spurt_channel.gds doc/spurt_channel_layout.png

# schematic drawings for the datasheet, through SVG (rsvg-convert is in Debian's librsvg2-bin)
drawings: doc/spurt_pump_schematic.png doc/spurt_buffer_schematic.png

doc/%_schematic.png: xschem/%.sch
	@mkdir -p build/drawings $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem zoom_full; xschem print svg build/drawings/$*.svg 4000 2600; exit' $<
	rsvg-convert -b white build/drawings/$*.svg -o build/drawings/$*.png
	convert build/drawings/$*.png -trim +repage -bordercolor white -border 20 -colors 32 PNG8:$@

# datasheet curves from the model and the buffer loop at every corner, outside CI
datasheet: all
	signoff sim signoff/spurt.toml model buffer_ac --corner tt,ss_cold,ff_hot --samples 0 -j 4 \
	  --out build/datasheet | tee build/datasheet.log
	iverilog -g2012 -o build/datasheet/sequence.vvp bench/logic/sequence.sv rtl/spurt_ctrl.sv
	vvp -n build/datasheet/sequence.vvp > build/datasheet/sequence.txt
	$(PYTHON) doc/datasheet_plots.py build/datasheet/spec

# gain of the extracted channel against temperature and supply at tt, outside CI
DRIFT_TEMPERATURES := -20,0,27,55,85
DRIFT_SUPPLIES := 3.0,3.15,3.3,3.45,3.6
drift: all install
	@mkdir -p build/drift
	signoff sim signoff/spurt_channel.toml convert --corner tt --samples 0 -j 4 \
	  --at temp=$(DRIFT_TEMPERATURES) --out build/drift/temperature | tee build/drift/temperature.log
	signoff sim signoff/spurt_channel.toml convert --corner tt --samples 0 -j 4 \
	  --at vdd=$(DRIFT_SUPPLIES) --out build/drift/supply | tee build/drift/supply.log
	$(PYTHON) doc/drift_plots.py build/drift/temperature.log build/drift/supply.log \
	  $(DRIFT_TEMPERATURES) $(DRIFT_SUPPLIES) | tee build/drift/gain.txt

# one conversion of 5 and 10 pF at each of range codes 01, 10 and 11 on the drawn channel, outside CI
codes: all install
	signoff sim bench/codes.toml convert_code --corner tt --samples 0 -j 3 --at rng=1,2,3 \
	  --out build/codes | tee build/codes.log

# one conversion of the four electrodes at typical
convert: all
	signoff sim signoff/spurt.toml convert --corner tt --samples 0

# Python packages that the tests, benches and model import, in a virtual environment
# A Debian python3 refuses pip outside one (PEP 668), so nothing is installed into the system.
install: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: install
	$(PYTHON) -m pytest -q

# shortest bench of each block at the crossings of the ranges, outside CI
CROSSING_BENCHES := pump buffer_dc buffer_ac iref_ac startup comp_delay ls_delay
CROSSING_CORNERS := ss_cold,ff_hot_low_supply,ss_transistors_bcs_passives,ff_transistors_wcs_passives
crossings: all
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  --out build/crossings | tee build/crossings.log

# whole sign-off of the channel
signoff: all
	signoff run signoff/spurt.toml

# controller through the kit's stock OpenROAD flow
flow:
	bash flow/run.sh

# controller for d_cosim
rtl: build/rtl/spurt_ctrl.vvp build/rtl/spurt_ctrl_pair.vvp build/rtl/spurt_ctrl_faults.vvp build/rtl/spurt_ctrl_wake.vvp

# The conversion decks start settled with vdda up and the reference running, so they keep their 160-cycle wait.
COSIM_WAKE := -Pspurt_ctrl_cosim.N_WAKE=160

build/rtl/spurt_ctrl.vvp: rtl/spurt_ctrl.sv bench/spurt_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall $(COSIM_WAKE) -o $@ bench/spurt_ctrl_cosim.sv rtl/spurt_ctrl.sv

# controller of the two-channel bench, which ends after its second Cend
build/rtl/spurt_ctrl_pair.vvp: rtl/spurt_ctrl.sv bench/spurt_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall $(COSIM_WAKE) -Pspurt_ctrl_cosim.SCAN_CENDS=2 -o $@ bench/spurt_ctrl_cosim.sv rtl/spurt_ctrl.sv

# controller of the electrode-fault bench, which ends after three scans of four
build/rtl/spurt_ctrl_faults.vvp: rtl/spurt_ctrl.sv bench/spurt_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall $(COSIM_WAKE) -Pspurt_ctrl_cosim.SCAN_CENDS=12 -o $@ bench/spurt_ctrl_cosim.sv rtl/spurt_ctrl.sv

# controller of the wake bench, with the product's own wake read from the RTL and two Cends
PRODUCT_WAKE = $(shell sed -n 's/^ *parameter int N_WAKE *= *\([0-9]*\).*/\1/p' rtl/spurt_ctrl.sv)
build/rtl/spurt_ctrl_wake.vvp: rtl/spurt_ctrl.sv bench/spurt_ctrl_cosim.sv
	@mkdir -p build/rtl
	@[ -n "$(PRODUCT_WAKE)" ] || { echo "no N_WAKE default in rtl/spurt_ctrl.sv"; exit 1; }
	iverilog -g2012 -Wall -Pspurt_ctrl_cosim.N_WAKE=$(PRODUCT_WAKE) -Pspurt_ctrl_cosim.SCAN_CENDS=2 \
	  -o $@ bench/spurt_ctrl_cosim.sv rtl/spurt_ctrl.sv

clean:
	rm -rf build
