CELLS    := felt_bias felt_ladder felt_buf felt_ota felt_rst felt_cint felt_refsel felt_cmp felt_mux felt_park
CORE_CELLS := felt_ota felt_rst felt_cint felt_refsel felt_cmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL      := rtl/felt_ctrl.sv
SCAN_RTL := rtl/felt_scan.sv $(RTL)
RESULTS  := build/test/results

.PHONY: all netlist rtl layout lef mimcheck layout-png plots noise demo crossings opcheck mismatch heldout sensorfault halfswitch test own-tests signoff-run clean

all: netlist rtl layout lef

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# LAYOUT
# The core drawn by its Magic script; the GDS and Magic's own files stay in build/layout.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Cores for the runs outside CI (make mismatch JOBS=3); signoff's own choice when unset
SIMJ := $(if $(JOBS),-j $(JOBS))

LEAVES_DRAWN := felt_bias felt_ladder felt_buf
LEAVES4_DRAWN := felt_mux felt_park
# The core's leaves written alone too, for the model bench's block decks
CORE_DRAWN := felt_ota felt_rst felt_cmp

layout: build/layout/felt.gds build/layout/felt4.gds build/netlist/felt.spice build/netlist/felt4.spice build/netlist/felt_core.spice $(CORE_DRAWN:%=build/layout/%.gds)

# The macro: the drawn core and leaves placed and wired by layout/felt.tcl
build/layout/felt.gds: layout/felt.tcl layout/macro.tcl build/layout/felt_core.gds $(LEAVES_DRAWN:%=build/layout/%.gds)
	rm -f $@ build/lef/$(notdir $(basename $@)).lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/felt.tcl >felt.log 2>&1
	@test -s $@ || { echo "magic wrote no felt.gds"; tail -20 build/layout/felt.log; exit 1; }

# The macro felt4: felt's parts with the multiplexer and the parking amplifier, placed
# and wired by layout/felt4.tcl with the procs of layout/macro.tcl
build/layout/felt4.gds: layout/felt4.tcl layout/macro.tcl build/layout/felt_core.gds $(LEAVES_DRAWN:%=build/layout/%.gds) $(LEAVES4_DRAWN:%=build/layout/%.gds)
	rm -f $@ build/lef/felt4.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/felt4.tcl >felt4.log 2>&1
	@test -s $@ || { echo "magic wrote no felt4.gds"; tail -20 build/layout/felt4.log; exit 1; }

# The macros' LEFs, written by Magic beside their GDS
lef: build/lef/felt.lef build/lef/felt4.lef

build/lef/felt4.lef: build/layout/felt4.gds
	@test -s $@ || { echo "magic wrote no felt4.lef"; tail -20 build/layout/felt4.log; exit 1; }

# The macro scripts write each LEF beside the GDS, while the pins' class and use are known
build/lef/felt.lef: build/layout/felt.gds
	@test -s $@ || { echo "magic wrote no felt.lef"; tail -20 build/layout/felt.log; exit 1; }

build/layout/felt_core.gds: layout/felt_core.tcl layout/lib.tcl $(CORE_CELLS:%=layout/%.tcl)
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/felt_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/felt_core.tcl >magic.log 2>&1
	@test -s $@ || { echo "magic wrote no felt_core.gds"; tail -20 build/layout/magic.log; exit 1; }

# A leaf drawn alone by layout/cell.tcl, in a folder of its own
build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/cell.tcl
	@mkdir -p build/layout/$*
	rm -f build/layout/$*/*.mag build/layout/$*/$*.gds $@
	cd build/layout/$* && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/cell.tcl >magic.log 2>&1
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds"; tail -20 build/layout/$*/magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@

# MIM EXTRACTION CHECK
# Magic's sky130A rules extract metal4 over a MIM unit's bottom plate as parasitic
# capacitance between the plates, which the top plate shields in silicon.
mimcheck:
	rm -rf build/mimcheck && mkdir -p build/mimcheck
	cd build/mimcheck && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mimcheck.tcl >magic.log 2>&1
	tclsh scripts/mimcheck.tcl build/mimcheck/mim_unit.spice

# The layouts' pictures for the README, outside CI (generated files, committed)
layout-png: build/layout/felt_core.gds build/layout/felt.gds build/layout/felt4.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/felt_core.gds doc/plots/felt_core_layout.png 1200 680
	$(PYTHON_EXE) scripts/layout_png.py build/layout/felt.gds doc/plots/felt_layout.png 1600 520
	$(PYTHON_EXE) scripts/layout_png.py build/layout/felt4.gds doc/plots/felt4_layout.png 1600 720

# The datasheet's plots, outside CI (generated files, committed): from the last
# `signoff run signoff/felt.toml` in build/signoff/felt and a leakage sweep over temperature.
plots:
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	test -f build/signoff/felt/report.json || { echo "plots: run signoff run signoff/felt.toml first"; exit 1; }
	signoff sim signoff/felt.toml leakage --corner tt --at temp=-40,-10,27,65,105 --out build/plots/leakage_tt
	tclsh scripts/plots.tcl build/signoff/felt build/plots/leakage_tt doc/plots

# The datasheet's noise estimate from .noise, outside CI
noise:
	signoff sim corners/datasheet.toml noise --corner tt --out build/noise

# The core's schematic with its leaves, for its own configuration
build/netlist/felt_core.spice: spice/felt_core.spice $(NETLISTS)
	cat spice/felt_core.spice $(CORE_CELLS:%=build/netlist/%.spice) >$@

# The macro's schematic, whole, for its own configuration
FELT_NETLISTS := $(filter-out build/netlist/felt_mux.spice build/netlist/felt_park.spice,$(NETLISTS))

build/netlist/felt.spice: spice/felt.spice spice/felt_core.spice $(FELT_NETLISTS)
	grep -v '^\.include' spice/felt.spice >$@
	cat spice/felt_core.spice $(FELT_NETLISTS) >>$@

# felt4's schematic, whole
build/netlist/felt4.spice: spice/felt4.spice spice/felt_core.spice $(NETLISTS)
	grep -v '^\.include' spice/felt4.spice >$@
	cat spice/felt_core.spice $(NETLISTS) >>$@

# CONTROLLER
rtl: build/cosim/felt_ctrl.vvp build/cosim/felt_scan.vvp build/rtl/lint.ok

build/rtl/lint.ok: $(SCAN_RTL)
	@mkdir -p build/rtl
	verilator --lint-only -Wall $(RTL)
	verilator --lint-only -Wall $(SCAN_RTL)
	yosys -q -p "read_slang $(RTL); synth -top felt_ctrl" -l build/rtl/synth.log
	yosys -q -p "read_slang $(SCAN_RTL); synth -top felt_scan" -l build/rtl/synth_scan.log
	@touch $@

build/cosim/felt_ctrl.vvp: benches/cosim/felt_ctrl_cosim.sv $(RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

build/cosim/felt_scan.vvp: benches/cosim/felt_scan_cosim.sv $(SCAN_RTL)
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# MAIN JOB
# Reads 100 kOhm and 10 MOhm on transistors at the typical corner, fits the trim, and
# reads the sensor R (make demo R=4.7meg), the three runs side by side.
R ?= 1meg
demo: all
	tclsh scripts/demo.tcl $(R)

# CROSSINGS
# Each block's shortest benches at the locked corners and at the crossings of the
# specification's ranges (corners/crossings.toml), one corner a worker, then every
# device's model bin with ngspice's parameter check on.
CROSSINGS     := tt ss_cold ff_hot ff_hot_low ss_hot ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot ff_lowrc_cold tt_lowrc_cold
BLOCK_BENCHES := bias_start ladder buf_loop ota_ol ota_loop ota_op rst_leak rst_delay cint cmp_dc cmp_delay cmp_op refsel mux park
MARGIN_BENCHES := ota_op buf_loop cmp_op park

crossings: all
	rm -rf build/crossings
	$(MAKE) --no-print-directory -k -j8 $(CROSSINGS:%=build/crossings/%.log) BENCHES="$(BLOCK_BENCHES)"; \
	  code=$$?; tclsh scripts/modelcheck.tcl corners/crossings.toml $(CROSSINGS) || code=1; \
	  grep -h "^row" $(CROSSINGS:%=build/crossings/%.log); exit $$code

# SATURATION MARGINS AND MODEL BINS
opcheck: all
	rm -rf build/crossings
	$(MAKE) --no-print-directory -k -j8 $(CROSSINGS:%=build/crossings/%.log) BENCHES="$(MARGIN_BENCHES)"; \
	  code=$$?; tclsh scripts/modelcheck.tcl corners/crossings.toml $(CROSSINGS) || code=1; \
	  grep -h "^row" $(CROSSINGS:%=build/crossings/%.log); exit $$code

# Benches that probe devices inside a block run on its schematic, where the devices
# keep their names; the others run on the drawn blocks' extractions.
PROBE_BENCHES := bias_start buf_loop ota_op cmp_op park

build/crossings/%.log:
	@mkdir -p build/crossings
	@: >$@; code=0; \
	  drawn="$(filter-out $(PROBE_BENCHES),$(BENCHES))"; probed="$(filter $(PROBE_BENCHES),$(BENCHES))"; \
	  if [ -n "$$drawn" ]; then signoff sim corners/crossings.toml $$drawn --corner $* --out build/crossings/$*/drawn >>$@ 2>&1 || code=1; fi; \
	  if [ -n "$$probed" ]; then signoff sim corners/crossings.toml $$probed --corner $* --schematic --out build/crossings/$*/schematic >>$@ 2>&1 || code=1; fi; \
	  grep -v "^row" $@; exit $$code

# MISMATCH
# Thirty fixed-seed mismatch samples at tt of the whole circuit's main rows, and the
# input offsets of the OTA, the buffer and the comparator from their block benches.
mismatch: all
	rm -rf build/mismatch && mkdir -p build/mismatch
	signoff sim signoff/felt.toml ota_op buf_loop cmp_dc --corner tt --schematic --samples 30 $(SIMJ) --out build/mismatch/offsets | tee build/mismatch/offsets.log
	signoff sim signoff/felt.toml convert supply ripple detuned stability --corner tt --samples 30 $(SIMJ) --out build/mismatch/rows | tee build/mismatch/rows.log

# HELD-OUT RESISTANCES
# The model and the transistors at 330 kOhm and 4.7 MOhm, which neither the trim nor
# the agreement uses.
heldout: all
	signoff sim signoff/felt.toml model_heldout --corner ss_cold --out build/heldout/ss_cold
	signoff sim signoff/felt.toml model_heldout --corner ff_hot --out build/heldout/ff_hot

# SENSOR FAULTS
# A shorted and then an open sensor on the whole circuit: about 90 minutes a corner,
# the two corners side by side.
sensorfault: all
	rm -rf build/sensorfault
	$(MAKE) --no-print-directory -k -j2 build/sensorfault/ss_cold.log build/sensorfault/ff_hot.log

build/sensorfault/%.log:
	@mkdir -p build/sensorfault
	signoff sim signoff/felt.toml sensorfault --corner $* $(SIMJ) --out build/sensorfault/$* >$@ 2>&1; \
	  code=$$?; cat $@; exit $$code

# RESET SWITCH AT HALF WIDTH
# The 1 MOhm ramp of the supply bench on the drawn macro with the switch's two devices
# drawn at half their width (a copy of felt_rst.tcl with the nfet's fingers 1.25 um and
# the pfet's 0.5 um), against the macro as drawn (design review R2). The copy's reset
# switch is extracted alone first and must hold the two narrow fingers of each device.
halfswitch: all
	rm -rf build/halfswitch && mkdir -p build/halfswitch/src build/halfswitch/layout
	cp layout/*.tcl build/halfswitch/src/
	sed -i -e 's/^    set hn 1.25$$/    set hn 0.625/' -e '/XMSP/s/ 1 0.35 nf 2/ 0.5 0.35 nf 2/' build/halfswitch/src/felt_rst.tcl
	grep -q "^    set hn 0.625$$" build/halfswitch/src/felt_rst.tcl
	grep -q "XMSP .* 0.5 0.35 nf 2" build/halfswitch/src/felt_rst.tcl
	cp build/layout/felt_bias.gds build/layout/felt_ladder.gds build/layout/felt_buf.gds build/halfswitch/layout/
	cd build/halfswitch/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../src/felt_core.tcl >core.log 2>&1
	cd build/halfswitch/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../src/felt.tcl >felt.log 2>&1
	test -s build/halfswitch/layout/felt.gds
	mkdir -p build/halfswitch/rst && cd build/halfswitch/rst && CELL=felt_rst magic -dnull -noconsole -rcfile $(MAGICRC) ../src/cell.tcl >draw.log 2>&1 \
	  && CELL=felt_rst magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl >extract.log 2>&1
	test "$$(grep -c 'nfet_01v8_lvt .*w=1.25 l=0.25' build/halfswitch/rst/felt_rst.spice)" = 2
	test "$$(grep -c 'pfet_01v8 .*w=0.5 l=0.35' build/halfswitch/rst/felt_rst.spice)" = 2
	signoff sim signoff/felt.toml supply --corner tt $(SIMJ) --out build/halfswitch/full | tee build/halfswitch/full.log
	signoff sim signoff/felt.toml supply --corner tt $(SIMJ) -D layout=build/halfswitch/layout --out build/halfswitch/half | tee build/halfswitch/half.log

# TESTS
test: all
	@rm -rf build/test && mkdir -p build/test && date +%s >build/test/start
	-@$(MAKE) --no-print-directory own-tests
	-@$(MAKE) --no-print-directory signoff-run
	@echo "tests took $$(( $$(date +%s) - $$(cat build/test/start) )) s"
	@echo "open items (signoff/pending):"; if grep -q . signoff/pending; then sed 's/^/  /' signoff/pending; else echo "  none"; fi
	@tclsh scripts/summary.tcl $(RESULTS)

# Own tests of the measurements: tcltest file and its result's name
OWN_TESTS := measure:measure flow:flow-reports lef:lef-pins model:model-measure logic:logic-measure demo:demo-trim

own-tests:
	@mkdir -p build/test
	@for pair in $(OWN_TESTS); do \
	  file=$${pair%%:*}; name=$${pair#*:}; \
	  if tclsh tests/$$file.test >build/test/$$file.log 2>&1 && grep -q "Failed	0" build/test/$$file.log; \
	  then echo "$$name PASS" >>$(RESULTS); else echo "$$name FAIL" >>$(RESULTS); fi; \
	  tail -1 build/test/$$file.log; \
	done
	@iverilog -g2012 -o build/test/ctrl_tb.vvp tests/ctrl/felt_ctrl_tb.sv $(RTL) && vvp -n build/test/ctrl_tb.vvp >build/test/ctrl.log 2>&1; \
	  if grep -q "^[0-9]* passed, 0 failed" build/test/ctrl.log; \
	  then echo "controller PASS" >>$(RESULTS); else echo "controller FAIL" >>$(RESULTS); fi
	@grep "passed\|FAIL" build/test/ctrl.log

# felt.toml, which keeps every core busy for most of its run, runs beside the others,
# which take a core or two each; the logs are printed in order once all have ended.
signoff-run:
	@mkdir -p build/test
	@rm -f build/test/signoff-*.code
	@(signoff run signoff/felt.toml >build/test/signoff-felt.log 2>&1; echo $$? >build/test/signoff-felt.code) & \
	  for config in $(filter-out signoff/felt.toml,$(CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config >build/test/signoff-$$name.log 2>&1; echo $$? >build/test/signoff-$$name.code; \
	  done; \
	  wait
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/test/signoff-$$name.log; \
	  if [ "$$(cat build/test/signoff-$$name.code 2>/dev/null)" = 0 ]; then echo "signoff-$$name PASS" >>$(RESULTS); \
	  else echo "signoff-$$name FAIL" >>$(RESULTS); fi; \
	done

clean:
	rm -rf build
