# ENKLO build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlist lint test signoff loop crossing drift drift_process recovery clean

all: netlist

# LEAF CELLS
netlist: $(NETLISTS)

# xschem needs its user folder even under an empty HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@test -s $@

# LOGIC
# The package comes first, since every module imports it
RTL := rtl/enklo_pkg.sv rtl/sync2.sv rtl/reset_sync.sv rtl/clock_gate.sv rtl/word_cross.sv \
       rtl/frequency_counter.sv rtl/bandsearch.sv rtl/trim.sv rtl/lockdet.sv rtl/regs.sv rtl/seq.sv \
       rtl/enklo_logic.sv

lint:
	@mkdir -p build
	verilator --lint-only -Wall --top-module enklo_logic $(RTL)
	iverilog -g2012 -Wall -s enklo_logic -o build/logic_lint.vvp $(RTL)

# LAYOUT
# Magic writes the cell and the kit's generated devices beside it
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/vco_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_core.tcl < /dev/null > vco_core.log 2>&1; \
	  status=$$?; if grep -i "error" vco_core.log; then exit 1; fi; test $$status = 0
	$(PYTHON_EXE) -c "$$ADD_EXTBLOCK" $@
	@test -s $@

# EXTRACTED CORE
# The benches of the PLL run Magic's extraction with identical fingers written once
.PHONY: extract
extract: build/extracted/vco_core_grouped.spice

build/extracted/vco_core_grouped.spice: build/layout/vco_core.gds build/xschem/vco_core.spice layout/group_fingers.py
	signoff extract layout/extract.toml vco_core
	python3 layout/group_fingers.py build/extracted/vco_core.spice $@

# Magic leaves EXTBlock (111/0) off its rppd resistors, which then extract as no device,
# so the GDS gets it over each resistor's own pSD, as the kit's PCell draws it
define ADD_EXTBLOCK
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(number):
    return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
block = (region(14) & region(128).sized(700)).merged() - region(111)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
endef
export ADD_EXTBLOCK
PYTHON_EXE ?= python3

# CHECKS
test: netlist lint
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

# CROSSING CORNERS
# One bench at one corner at a time, since vco_bands and out_modes run two ngspice processes each
CROSSING_BENCHES := phase_offset vco_bands out_modes
CROSSING_CORNERS := slow_cold fast_hot slow_fast_passives fast_slow_passives

crossing: netlist extract
	@mkdir -p build/crossing
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "signoff sim corners/crossing.toml $$bench --corner $$corner --samples 0"; \
	  signoff sim corners/crossing.toml $$bench --corner $$corner --samples 0 \
	    > build/crossing/$$bench.$$corner.log 2>&1 || status=1; \
	  cat build/crossing/$$bench.$$corner.log; \
	done; done; exit $$status

# TEMPERATURE DRIFT AND RAIL RECOVERY
# Outside CI. Each fit runs ENKLO_JOBS ngspice processes (2 unless set) for about 15 minutes.
ENKLO_JOBS ?= 2
export ENKLO_JOBS
RECOVERY_CORNERS := tt

build/drift/params_%.json: | netlist extract
	@mkdir -p build/drift
	signoff sim corners/drift.toml drift_fit --corner $* --out build/signoff/drift_fit_$* \
	  > build/drift/drift_fit.$*.log 2>&1; status=$$?; cat build/drift/drift_fit.$*.log; test $$status = 0
	cp build/signoff/drift_fit_$*/spec/drift_fit/$*/params.json $@

# The ends first, then each end against 27 C, since the bands at tt lie above both ends
drift: build/drift/params_tt_cold.json build/drift/params_tt_hot.json build/drift/params_tt.json
	python3 benches/drift.py build/drift/params_tt_cold.json build/drift/params_tt_hot.json \
	  --names cold hot --temps -40 125 --out build/drift/ends > build/drift/drift.log; status=$$?; cat build/drift/drift.log; test $$status = 0
	python3 benches/drift.py build/drift/params_tt_cold.json build/drift/params_tt.json \
	  --names cold tt --temps -40 27 --out build/drift/cold_tt > build/drift/drift_cold_tt.log; status=$$?; cat build/drift/drift_cold_tt.log; test $$status = 0
	python3 benches/drift.py build/drift/params_tt.json build/drift/params_tt_hot.json \
	  --names tt hot --temps 27 125 --out build/drift/tt_hot > build/drift/drift_tt_hot.log; status=$$?; cat build/drift/drift_tt_hot.log; test $$status = 0

# Slow and fast devices from -40 to 125 C, each at its locked corner's supply
drift_process: build/drift/params_ss_cold.json build/drift/params_slow.json build/drift/params_fast.json \
               build/drift/params_ff_hot.json
	python3 benches/drift.py build/drift/params_ss_cold.json build/drift/params_slow.json \
	  --names ss_cold slow --temps -40 125 --out build/drift/ss > build/drift/drift_ss.log; status=$$?; cat build/drift/drift_ss.log; test $$status = 0
	python3 benches/drift.py build/drift/params_fast.json build/drift/params_ff_hot.json \
	  --names fast ff_hot --temps -40 125 --out build/drift/ff > build/drift/drift_ff.log; status=$$?; cat build/drift/drift_ff.log; test $$status = 0

recovery: $(foreach corner,$(RECOVERY_CORNERS),build/drift/params_$(corner).json)
	@status=0; for corner in $(RECOVERY_CORNERS); do \
	  echo "signoff sim corners/drift.toml recovery --corner $$corner"; \
	  signoff sim corners/drift.toml recovery --corner $$corner --out build/signoff/recovery_$$corner \
	    > build/drift/recovery.$$corner.log 2>&1 || status=1; \
	  cat build/drift/recovery.$$corner.log; \
	done; exit $$status

clean:
	rm -rf build
