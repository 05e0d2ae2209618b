# sar9 build, simulation and sign-off

CELLS    := sar9_bootsw sar9_cdac sar9_drv sar9_comp sar9_decap
CONFIG   := signoff/sar9.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# NETLISTS
# xschem comments out the top cell's .subckt card; it is restored here so the file runs as it is.
build/%.spice: xschem/%.sch | build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build/netlist-$* -N $*.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/netlist-$*/$*.spice > $@

build/xschem-home/.xschem:
	mkdir -p $@

clean:
	rm -rf build
