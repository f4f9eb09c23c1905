# felsic-ion build: leaf netlists from xschem, the controller's cosimulation library, tests

CELLS := integrator_ota comparator bias dump_buffer reference steering level_up level_down
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/%.spice)
COSIM := build/cosim/controller_cosim.so
RTL := rtl/controller.sv rtl/controller_cosim.v

.PHONY: all netlists cosim test convert clean
.NOTPARALLEL:

all: netlists cosim

netlists: $(NETLISTS)

# xschem needs a ~/.xschem, and runs one netlist at a time
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/controller_cosim.v ../../rtl/controller.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

test:
	python3 -m pytest -q tests

convert: all
	signoff sim signoff/felsic_ion.toml convert --corner tt

clean:
	rm -rf build
