CELLS := lna_core rf_buffer bias_dac gm_replica strongarm
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test signoff main schematics
all: netlists cal model layout

test: all
	python3 -m pytest -q

signoff: all
	signoff run signoff/siblna.toml

# whole circuit from power-up at typical: prints the code found and the 666 MHz tone gain
main: all
	signoff sim signoff/siblna.toml top --corner tt

# the leaf schematics are typed out from the device lists in the generator
schematics:
	python3 xschem/gen_schematics.py

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem $<
	@test -s $@

.PHONY: model
model: build/model/siblna.osdi

build/model/siblna.osdi: model/siblna.va
	@mkdir -p build/model
	openvaf $< -o $@

.PHONY: cal
cal: build/cal/siblna_cal.vvp

build/cal/siblna_cal.vvp: rtl/siblna_cal.sv rtl/siblna_cal_cosim.sv
	@mkdir -p build/cal
	iverilog -g2012 -o build/cal/siblna_cal.vvp -s siblna_cal_cosim rtl/siblna_cal.sv rtl/siblna_cal_cosim.sv

# the logic's own testbenches in Icarus, the self-checking search and the reset test
.PHONY: logic
logic:
	signoff sim signoff/siblna.toml logic --corner tt

# transistor two-tone and 1 dB compression at the trimmed code against the model, about two hours
.PHONY: linearity-check
linearity-check: all
	signoff run linearity/siblna_linearity.toml

# comparator decision time, kickback and offset over corners and 20 mismatch seeds, about 8 minutes
.PHONY: strongarm-check
strongarm-check: build/xschem/strongarm.spice
	python3 benches/blocks/strongarm_check.py --seeds 20

LAYOUTS := rf_buffer bias_dac gm_replica lna_core
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/bias_dac.gds: layout/dac_array.tcl

# pictures for the docs, from the built GDS
layout-png: layout
	$(PYTHON_EXE) doc/layout/render.py $(LAYOUTS)

# the logic through the stock OpenROAD flow on sky130hd, into build/flow/
.PHONY: flow
flow:
	flow/run_flow.sh

# the shortest bench of each block at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: all
	signoff run crossings/siblna_crossings.toml
	signoff run crossings/siblna_iref.toml

# whole-circuit noise figure with lna_core and rf_buffer on their RC extractions, at held
# codes, outside CI (16 to 26 minutes with its four corners in parallel, in the runs recorded in doc/design_notes.rst)
.PHONY: nf-rc
nf-rc: all
	signoff run noise/siblna_nf_rc.toml

# one bench at one corner while designing, e.g. make bench BENCH=gain_drift CORNER=slow
.PHONY: bench
bench: all
	signoff sim signoff/siblna.toml $(BENCH) --corner $(or $(CORNER),tt) --samples 0

# plots, results table and Touchstone files from a finished signoff run, which it does not start
.PHONY: datasheet
datasheet:
	python3 doc/datasheet.py $(or $(RUN),build/signoff/siblna)
