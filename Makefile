# naicap build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
PYTHON ?= python3

.PHONY: all python netlist layout test logic signoff typical mismatch settle report plots creep gaincode crossed flow gates area model model-noise model-linearity psrr clean

all: netlist

netlist: $(NETLISTS)

# Netlist one leaf cell as a subcircuit.
# xschem can exit 0 without writing a netlist, or with a symbol it could not
# find, so the result is checked.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

# bit slices drawn once and placed in their arrays
build/xschem/naicap_inject.spice: xschem/naicap_ofsslice.sch xschem/naicap_ofsslice.sym
build/xschem/naicap_cfarray.spice: xschem/naicap_cfslice.sch xschem/naicap_cfslice.sym

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

layout: $(LAYOUTS)

# Draw one cell with its Magic script; the script writes build/layout/CELL.gds.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null
	@test -s $@ || { echo "no layout in $@"; exit 1; }

# Python packages of the trim, the measurements and the tests
python:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Run the channel at the typical corner.
typical: python netlist layout gates
	signoff sim signoff/naicap.toml channel --corner tt

test: python netlist
	$(PYTHON) -m pytest -q tests

# Run the logic bench and reset test of naicap_ctrl in Icarus, around the
# channel model with parameters from block runs at the typical corner.
logic: python netlist layout
	signoff sim signoff/naicap.toml logic --out build/signoff/logic

# Trim of 30 fixed-seed mismatch samples at the typical corner, held over
# supply and temperature. Its result is recorded in the datasheet.
mismatch: python netlist layout
	signoff sim signoff/naicap.toml trim --corner tt --samples 30

# Route naicap_ctrl on the stock OpenROAD flow and time it at the slow and
# fast corners. The routed netlist is left in build/flow/naicap_ctrl.v.
flow:
	$(PYTHON) flow/run

# Area of every block and of the macro: the OTA and the arrays from their
# layouts, naicap_ctrl from the routed block, the other cells estimated from
# their devices.
area: python netlist layout gates
	$(PYTHON) -m naicap.area

# Route naicap_ctrl, compile the routed netlist for d_cosim and write
# build/flow/naicap_ctrl.spice, the subcircuit through which naicap_ctrl
# drives the channel benches.
GATES := build/flow/naicap_ctrl.spice
$(GATES): rtl/naicap_ctrl.sv $(filter-out flow/README.md,$(wildcard flow/*)) naicap/flow.py naicap/cosim.py naicap/gates.py
	$(PYTHON) flow/run
	$(PYTHON) -m naicap.cosim

gates: $(GATES)

signoff: netlist layout gates
	signoff run signoff/naicap.toml

# Copy the last sign-off's table into the documents; RUN names the run.
RUN ?= the last signoff run
report:
	$(PYTHON) -m naicap.report "$(RUN)" README.md doc/datasheet.md

# Datasheet plots from the last sign-off's run folders.
plots:
	$(PYTHON) -m naicap.plots

# Long run: full-scale imbalance for 4 ms at the typical corner, for the
# creep of the input common mode. Its result is recorded in the design review.
creep: netlist layout
	signoff sim benches/long.toml creep --corner tt

# Long run: one trim point read with the trim bench's settling and again
# with 400 us a segment, at the slowest corner and the held point of the
# coldest supply. Its result is recorded in the design review.
settle: python netlist layout
	signoff sim benches/long.toml settle --corner slow_cold

# Sensitivity over the gain code at the trim conditions, and the trim
# model's units fitted to it, at the three corners. Its result is recorded
# in the design review.
gaincode: python netlist layout
	signoff sim benches/long.toml gaincode --corner tt,slow_cold,fast_hot

# Each block's shortest bench, the loop's and the whole channel's at the
# crossed corners of benches/crossed.toml. Its result is recorded in the
# design review.
CROSSED = slow_hot,slow_cold_high,fast_cold,fast_hot_low,slow_cold_bcs,fast_hot_wcs,sf_cold,fs_hot
crossed: netlist layout gates
	signoff sim benches/crossed.toml ota dcfb cfarray inject bias demod lpf amp_ac stability channel --corner $(CROSSED)

# The model against the transistors at the three corners.
model: python netlist layout gates
	signoff sim signoff/naicap.toml model --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/model

# Long records on the model: 100 ms of output noise at each corner for four
# fixed seed pairs, against the channel noise bench's estimate. Its result is
# recorded in the datasheet.
model-noise: python netlist layout
	signoff sim benches/long.toml model_noise --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/model_noise
	$(PYTHON) -m naicap.model plot-noise build/signoff/model_noise doc/model_noise.png

# Sweep on the model: +/-50 fF in steps of 2.5 fF at each corner. Its result
# is recorded in the datasheet.
model-linearity: python netlist layout
	signoff sim benches/long.toml model_linearity --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/model_linearity
	$(PYTHON) -m naicap.model plot-linearity build/signoff/model_linearity doc/model_linearity.png

# Long run: 10 mV of supply ripple at the carrier, at the chopper's edges
# and at 1 kHz, referred to the input, with naicap_ctrl clocking, at the
# typical corner. Its result is recorded in the datasheet.
psrr: python netlist layout gates
	signoff sim benches/long.toml psrr --corner tt --out build/signoff/psrr

clean:
	rm -rf build
