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

# signoff keeps a command bench's stderr in its log, so the progress lines are read there
LOOP_LOG := build/signoff/enklo.sim.loop_tran/spec/loop_tran/tt/command.log

loop: netlist
	@echo "loop_tran at tt: oscillator at three bank codes, pump over the trim codes, then the settling"
	@echo "run beside two ten-cycle transistor runs, up to 3 ngspice processes, 30 to 45 minutes"
	@echo "progress: tail -f $(LOOP_LOG)"
	signoff sim signoff/enklo.toml loop_tran --corner tt

clean:
	rm -rf build
