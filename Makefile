CELLS    := felt_bias felt_ladder felt_buf felt_ota felt_rst felt_cint felt_refsel felt_cmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/felt_ctrl.sv
RESULTS  := build/test/results

.PHONY: all netlist rtl demo opcheck sensorfault test own-tests signoff-run clean

all: netlist rtl

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# CONTROLLER
rtl: build/cosim/felt_ctrl.vvp build/rtl/lint.ok

build/rtl/lint.ok: $(RTL)
	@mkdir -p build/rtl
	verilator --lint-only -Wall $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top felt_ctrl" -l build/rtl/synth.log
	@touch $@

build/cosim/felt_ctrl.vvp: benches/cosim/felt_ctrl_cosim.sv $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# MAIN JOB
# Converts a 1 MOhm sensor on transistors at the typical corner.
demo: all
	signoff sim signoff/felt.toml convert --corner tt

# SATURATION MARGINS
# Operating points of the signal-path devices at the headroom and leakage corners.
opcheck: all
	for corner in ss_cold ff_hot; do \
	  for bench in ota_op buf_loop cmp_op; do \
	    signoff sim signoff/felt.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# SENSOR FAULTS
# A shorted and then an open sensor on the whole circuit: about 25 minutes a corner.
sensorfault: all
	signoff sim signoff/felt.toml sensorfault --corner ss_cold
	signoff sim signoff/felt.toml sensorfault --corner ff_hot

# TESTS
test: all
	@rm -rf build/test && mkdir -p build/test && date +%s >build/test/start
	-@$(MAKE) --no-print-directory own-tests
	-@$(MAKE) --no-print-directory signoff-run
	@echo "tests took $$(( $$(date +%s) - $$(cat build/test/start) )) s"
	@tclsh scripts/summary.tcl $(RESULTS)

own-tests:
	@mkdir -p build/test
	@if tclsh tests/measure.test >build/test/measure.log 2>&1 && grep -q "Failed	0" build/test/measure.log; \
	  then echo "measure PASS" >>$(RESULTS); else echo "measure FAIL" >>$(RESULTS); fi
	@tail -1 build/test/measure.log
	@iverilog -g2012 -o build/test/ctrl_tb.vvp tests/ctrl/felt_ctrl_tb.sv $(RTL) && vvp -n build/test/ctrl_tb.vvp >build/test/ctrl.log 2>&1; \
	  if grep -q "^[0-9]* passed, 0 failed" build/test/ctrl.log; \
	  then echo "controller PASS" >>$(RESULTS); else echo "controller FAIL" >>$(RESULTS); fi
	@grep "passed\|FAIL" build/test/ctrl.log

signoff-run:
	@mkdir -p build/test
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/test/signoff-$$name.log 2>&1; code=$$?; \
	  cat build/test/signoff-$$name.log; \
	  if [ $$code -eq 0 ]; then echo "signoff-$$name PASS" >>$(RESULTS); else echo "signoff-$$name FAIL" >>$(RESULTS); fi; \
	done

clean:
	rm -rf build
