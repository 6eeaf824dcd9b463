# SPURT build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := spurt_ls spurt_mux spurt_iref spurt_pump spurt_buffer spurt_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl convert test signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# one conversion of the four electrodes at typical
convert: all
	signoff sim signoff/spurt.toml convert --corner tt --samples 0

test:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	python3 -m pytest -q

# whole sign-off of the channel
signoff: all
	signoff run signoff/spurt.toml

# controller for d_cosim
rtl: build/rtl/spurt_ctrl.vvp

build/rtl/spurt_ctrl.vvp: rtl/spurt_ctrl.sv bench/spurt_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ bench/spurt_ctrl_cosim.sv rtl/spurt_ctrl.sv

clean:
	rm -rf build
