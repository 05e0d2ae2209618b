SHELL    := /bin/bash
CELLS    := sar9_bootsw sar9_cdac sar9_cdacb sar9_drv sar9_comp sar9_decap sar9_refmux
CONFIG   := signoff/sar9.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists cosim model layout layout-png sim test tcltest drv-step blocks crossings spectrum logic flow ctrl-delays datasheet-plots cdac-power-sources cases clean

all: netlists cosim model layout

netlists: $(NETLISTS)

cosim: build/sar_ctrl.so

# NETLISTS
# top_is_subckt writes the top cell as a real .subckt with its bus ports split;
# the commented form keeps them as one comma list, which ngspice takes as a single port.
build/%.spice: xschem/%.sch | build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist-$* -N $*.spice $<
	sed -e '/^\.end$$/d' build/netlist-$*/$*.spice > $@
	grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# CONTROLLER
# vlnggen takes its output name from a .v file and names the library .so here.
# d_cosim lists outputs in the order of Verilator's header, so the benches
# depend on that order: result (code, done) first, then dout, then doutb.
build/sar_ctrl.so: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/sar_ctrl_cosim.sv ../../rtl/sar_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	printf 'VL_DATA(16,result,9,0)\nVL_DATA(,dout,31,0)\nVL_DATA(,doutb,30,0)\n' | cmp - <(grep VL_DATA build/cosim/_obj_dir/outputs.h) \
	  || { echo "d_cosim output order changed: see build/cosim/_obj_dir/outputs.h"; exit 1; }
	printf 'VL_DATA(8,din,5,0)\n' | cmp - <(grep VL_DATA build/cosim/_obj_dir/inputs.h) \
	  || { echo "d_cosim input order changed: see build/cosim/_obj_dir/inputs.h"; exit 1; }
	cp build/cosim/.so $@

# MODEL
# The real-number model in Verilator, built once and run by the model and agree benches.
# Femtosecond precision keeps the 240 MHz half period exact enough for a coherent sine.
MODEL_SOURCES := rtl/sar_ctrl.sv model/sar9_front.sv model/sar9_model.sv model/model_run.sv

model: build/model/model_run

build/model/model_run: $(MODEL_SOURCES)
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing --trace -Wno-fatal --timescale 1ns/1fs -O2 --top-module model_run \
	  --Mdir build/model/obj -o ../model_run $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { cat build/model/verilator.log; exit 1; }

# LAYOUT
# Magic writes only the GDS; its log goes next to it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUTS := build/layout/sar9_cdac.gds build/layout/sar9_cdacb.gds

layout: $(LAYOUTS)

# One run of the script draws both arrays.
$(LAYOUTS) &: layout/sar9_cdac.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	for gds in $(LAYOUTS); do \
	  test -s $$gds || { cat build/layout/magic.log; echo "magic wrote no $$gds"; exit 1; }; \
	done

# The layout picture in doc/, outside CI: the whole array over one corner
layout-png: build/layout/sar9_cdac.gds
	$(PYTHON_EXE) scripts/layout_png.py
	convert build/layout/whole.png build/layout/corner.png -append -colors 128 doc/sar9_cdac.png

build/xschem-home/.xschem:
	mkdir -p $@

clean:
	rm -rf build

# BENCHES
sim: netlists cosim layout
	signoff sim $(CONFIG) dc8 --corner tt

# The whole converter on a near-Nyquist sine at tt, outside CI (about 45 CPU minutes),
# and the model on the same record at the same corner, nominal as the transistors are
spectrum: netlists cosim model layout
	signoff sim $(CONFIG) spectrum --corner tt -j 1 --out build/spectrum
	signoff sim $(CONFIG) model_spectrum --corner tt -j 1 --out build/spectrum-model

# The controller's testbench and reset test, and its OpenROAD flow
logic:
	tclsh scripts/logic_bench.tcl

flow:
	tclsh flow/run_flow.tcl

# The datasheet's plots in doc/, from a nominal model run at tt and a trace of the
# dc8 inputs, and the four gain steps' SNDR against input amplitude
PLOT_RUN := build/plots/run/spec/model/tt

datasheet-plots: netlists model layout
	signoff sim $(CONFIG) model --corner tt -j 1 --samples 0 --out build/plots/run
	tclsh scripts/model_setup.tcl dc8-levels > build/plots/dc8.levels
	build/model/model_run +params=$(PLOT_RUN)/ramp.params +levels=build/plots/dc8.levels \
	  +codes=build/plots/dc8.codes +vcd=build/plots/dc8.vcd > build/plots/dc8.log
	tclsh scripts/datasheet_plots.tcl $(PLOT_RUN) build/plots/dc8.vcd "make datasheet-plots"
	tclsh scripts/gain_plot.tcl $(PLOT_RUN) "make datasheet-plots"

tcltest:
	tclsh tests/all.tcl

# CHECKS
# Every configuration in signoff/ runs whole even when one fails, so one CI run
# shows every item. The limits file is an include, not a configuration.
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

test: netlists cosim model layout
	tclsh tests/all.tcl
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# BLOCK BENCHES
# make bench-NAME [CORNER=ss_cold] runs one bench of signoff/sar9.toml at one corner
CORNER ?= tt

bench-%: netlists cosim model layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

# DR-1: the largest bottom-plate step at ss_cold with cap high
drv-step: netlists layout
	signoff sim $(CONFIG) drv_step --corner ss_cold

# Every block bench at every corner, for the block tables in doc/blocks.rst: make -j8 blocks
BLOCK_BENCHES := drv_step cdac_power refmux bootsw bootsw_dc comp_speed
CORNERS       := tt ss_hot ss_cold ff_cold
BLOCK_RUNS    := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CORNERS),build/blocks/$(bench)@$(corner).log))

blocks: $(BLOCK_RUNS)
	@grep -h '^[a-z_0-9]* [a-z_0-9]*: ' $^

build/blocks/%.log: $(NETLISTS) build/layout/sar9_cdac.gds
	@mkdir -p build/blocks
	signoff sim $(CONFIG) $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1 \
	  --out build/blocks/$* > $@ 2>&1 || { cat $@; exit 1; }

# CROSSINGS
# Each block's shortest bench once at the crossings of corners/crossings.toml,
# and dc8 at the fast, hot, low-supply one: make -j8 crossings
CROSSING_BENCHES := bootsw_dc drv_step cdac_ratio comp_speed
CROSSING_CORNERS := ss_cold ff_hot_low ss_cold_rclow ff_cold_rchigh
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)@$(corner).log)) \
                    build/crossings/dc8@ff_hot_low.log

crossings: $(CROSSING_RUNS)
	@grep -h '^[a-z_0-9]* [a-z_0-9]*: \|^row ' $^

# A missed row is a result here and is printed with the rest; a run that
# printed no figures failed.
build/crossings/%.log: $(NETLISTS) build/sar_ctrl.so build/layout/sar9_cdac.gds
	@mkdir -p build/crossings
	signoff sim corners/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1 \
	  --out build/crossings/$* > $@.run 2>&1; \
	grep -q '^$(subst @, ,$*): ' $@.run || { cat $@.run; exit 1; }; \
	mv $@.run $@

# GENERATED SOURCES
# The cdac_power sources, the controller's delays and the test records are
# committed; these rewrite them. The flow bench fails while the committed
# delays differ from its run, so ctrl-delays goes on past that failure and
# writes the include from the figures the run left.
ctrl-delays:
	rm -f build/flow/delays.txt
	-tclsh flow/run_flow.tcl
	tclsh scripts/ctrl_delays.tcl build/flow/delays.txt \
	  "the flow bench of $$(date -u +%F) (make ctrl-delays, rtl/sar_ctrl.sv $$(git hash-object rtl/sar_ctrl.sv | cut -c1-10), flow/sar_ctrl.sdc $$(git hash-object flow/sar_ctrl.sdc | cut -c1-10))" \
	  benches/ctrl_delays.spice

cdac-power-sources:
	tclsh benches/generate/cdac_power_pwl.tcl

cases:
	tclsh tests/cases/make_cases.tcl
	tclsh tests/cases/make_bootsw_cases.tcl
	tclsh tests/cases/make_comp_cases.tcl
	tclsh tests/cases/make_block_cases.tcl
