# ENKLO build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist test signoff loop clean

all: netlist

# LEAF CELLS
netlist: $(NETLISTS)

# xschem needs its user folder even under an empty HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# CHECKS
test: netlist
	python3 -m pytest -q tests

signoff: netlist
	signoff run signoff/enklo.toml

loop: netlist
	signoff sim signoff/enklo.toml loop_tran --corner tt

clean:
	rm -rf build
