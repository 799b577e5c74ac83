# ashcap build, main run and tests

BUILD := build
CONFIG := signoff/ashcap.toml
LOOP_RUN := $(BUILD)/signoff/ashcap.sim.loop/spec/loop/tt

.PHONY: all cosim loop test script-tests model-sweep crossed cal-sweep layout clean

all: cosim

# calibration logic for ngspice's d_cosim
cosim: $(BUILD)/cosim/sar_calibration.vvp

$(BUILD)/cosim/sar_calibration.vvp: rtl/sar_calibration.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# main job: the typical 400-cycle run and its plot
loop: cosim layout
	sh scripts/install_packages.sh
	signoff sim $(CONFIG) loop --corner tt | tee $(BUILD)/loop_tt.log
	gnuplot -e "datafile='$(LOOP_RUN)/loop_cycles.txt'; pngfile='$(BUILD)/loop_tt.png'" scripts/loop_plot.gp
	@echo "plot: $(BUILD)/loop_tt.png"

# the scripts' own tests: deck assembly, the model's figures and its spectra
script-tests:
	sh scripts/install_packages.sh
	tclsh tests/test_spice_deck.tcl
	tclsh tests/test_model_run.tcl
	python3 tests/test_spectra.py

# the test command: the scripts' tests, sign-off of every configuration, then the open items
test: cosim layout script-tests
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=$$?; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# crossed corners, outside CI; doc/crossed_corners.rst holds the table
crossed: cosim layout
	@status=0; signoff run signoff/crossed/ashcap_crossed.toml || status=$$?; \
	cat $(BUILD)/signoff/ashcap_crossed/spec/table.md; exit $$status

# acceleration sweep and 6 g overload of the model at tt, outside CI
model-sweep: cosim layout
	signoff sim $(CONFIG) model_sweep --corner tt

# calibration over the trim range, nominal circuit at tt
cal-sweep: cosim layout
	@status=0; signoff sim $(CONFIG) cal_mismatch --corner tt --samples 0 \
	  --at offset_ff=-80,-40,0,40,80 > $(BUILD)/cal_sweep.log 2>&1 || status=$$?; \
	cat $(BUILD)/cal_sweep.log; exit $$status

# charge-integrator cells, drawn by one Magic script, and their simulation
# netlists in build/pex/ with the fingers merged by m
# Magic exits 0 even when the script stops on an error, so every output is
# removed first and must be there again at the end.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -f $(BUILD)/gds/cint_ota.gds $(BUILD)/gds/cint_switches.gds
	rm -f $(BUILD)/pex/cint_ota.spice $(BUILD)/pex/cint_switches.spice
	mkdir -p $(BUILD)/pex
	$(MAGIC) layout/cint.tcl < /dev/null
	@for cell in cint_ota cint_switches; do \
	  test -s $(BUILD)/gds/$$cell.gds || { echo "no $(BUILD)/gds/$$cell.gds"; exit 1; }; \
	done
	@for cell in cint_ota cint_switches; do \
	  CELL=$$cell $(MAGIC) layout/extract.tcl < /dev/null > $(BUILD)/pex/$$cell.log 2>&1; \
	  grep "^extract.tcl:" $(BUILD)/pex/$$cell.log; \
	  test -s $(BUILD)/pex/$$cell.spice || { echo "no $(BUILD)/pex/$$cell.spice"; exit 1; }; \
	done

clean:
	rm -rf $(BUILD)
