SHELL    := /bin/bash
CELLS    := sar9_bootsw sar9_cdac sar9_drv sar9_comp sar9_decap
CONFIG   := signoff/sar9.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists cosim sim test tcltest drv-step blocks cases clean

all: netlists cosim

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
# depend on that order: result (code, done) first, then dout.
build/sar_ctrl.so: rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/sar_ctrl_cosim.sv ../../rtl/sar_ctrl.sv > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	printf 'VL_DATA(16,result,9,0)\nVL_DATA(,dout,31,0)\n' | cmp - <(grep VL_DATA build/cosim/_obj_dir/outputs.h) \
	  || { echo "d_cosim output order changed: see build/cosim/_obj_dir/outputs.h"; exit 1; }
	printf 'VL_DATA(8,din,3,0)\n' | cmp - <(grep VL_DATA build/cosim/_obj_dir/inputs.h) \
	  || { echo "d_cosim input order changed: see build/cosim/_obj_dir/inputs.h"; exit 1; }
	cp build/cosim/.so $@

build/xschem-home/.xschem:
	mkdir -p $@

clean:
	rm -rf build

# BENCHES
sim: netlists cosim
	signoff sim $(CONFIG) dc8 --corner tt

tcltest:
	tclsh tests/all.tcl

# CHECKS
test: netlists cosim
	tclsh tests/all.tcl
	signoff run $(CONFIG)
	@echo "---- signoff/pending"
	@cat signoff/pending

# BLOCK BENCHES
# make bench-NAME [CORNER=ss_cold] runs one bench of signoff/sar9.toml at one corner
CORNER ?= tt

bench-%: netlists cosim
	signoff sim $(CONFIG) $* --corner $(CORNER)

# DR-1: the largest bottom-plate step at ss_cold with cap high
drv-step: netlists
	signoff sim $(CONFIG) drv_step --corner ss_cold

# Every block bench at every corner, for the block tables in doc/blocks.rst: make -j8 blocks
BLOCK_BENCHES := drv_step cdac_power bootsw bootsw_dc comp_speed
CORNERS       := tt ss_hot ss_cold ff_cold
BLOCK_RUNS    := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(CORNERS),build/blocks/$(bench)@$(corner).log))

blocks: $(BLOCK_RUNS)
	@grep -h '^[a-z_0-9]* [a-z_0-9]*: ' $^

build/blocks/%.log: $(NETLISTS)
	@mkdir -p build/blocks
	signoff sim $(CONFIG) $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) -j 1 \
	  --out build/blocks/$* > $@ 2>&1 || { cat $@; exit 1; }

# GENERATED SOURCES
# The test records are committed; this rewrites them.
cases:
	tclsh tests/cases/make_cases.tcl
	tclsh tests/cases/make_bootsw_cases.tcl
	tclsh tests/cases/make_comp_cases.tcl
