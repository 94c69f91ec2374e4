# boostfold build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic test channel channel-clean channel-flowing channel-waveforms channel-range channel-coupling channel-window-coupling channel-coupling-floor channel-restart psp-diagnostic check logic-reset logic-cases plots clean
.NOTPARALLEL:

all: netlists logic

netlists: $(NETLISTS)

# netlist one schematic at a time, since parallel xschem runs can exit without a netlist
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# fold logic: synthesis and the transistor netlist of its cells
LIBERTY_TYP := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

logic: build/logic/fold_logic.spice

build/logic/fold_logic.v: rtl/fold_logic.sv scripts/synth_fold_logic.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp LIBERTY=$(LIBERTY_TYP) OUT=build/logic yosys -q -l build/logic/synth.log -c scripts/synth_fold_logic.tcl

build/logic/fold_logic.spice: build/logic/fold_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(STDCELL_SPICE) $@

# project's own tests
test: logic
	@mkdir -p build
	$(PYTHON) -m unittest discover -s tests -t . -v > build/unittest.log 2>&1 || { cat build/unittest.log; exit 1; }
	@tail -n 3 build/unittest.log
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/fold_logic_tb.vvp tb/fold_logic_tb.sv rtl/fold_logic.sv \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/logic/iverilog.log \
	  || { grep -v 'sorry: ifnone' build/logic/iverilog.log; exit 1; }
	vvp -n build/logic/fold_logic_tb.vvp | tee build/logic/fold_logic_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' build/logic/fold_logic_tb.log

# the logic testbench's misses as a figure, for the blocks configuration
logic-cases: logic
	@rm -f build/logic/cases.log
	@iverilog -g2012 -o build/logic/cases.vvp tb/fold_logic_tb.sv rtl/fold_logic.sv \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/logic/cases_iverilog.log \
	  || { grep -v 'sorry: ifnone' build/logic/cases_iverilog.log; exit 1; }
	@vvp -n build/logic/cases.vvp > build/logic/cases.log; cat build/logic/cases.log
	@line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' build/logic/cases.log) || { echo "the logic testbench printed no summary"; exit 1; }; \
	  echo "logic_case_failures = $$(echo $$line | sed 's/.*passed, \([0-9]*\) failed/\1/')"

# main job: the 2 pC channel run at the typical corner
channel: all
	signoff sim benches/long.toml channel_window --corner tt --out build/run/channel

# the same window on a clean logic supply (recorded, not in CI)
channel-clean: all
	signoff sim benches/long.toml channel_clean --corner tt --out build/run/channel_clean

# sign-off of the configuration, then the open items
check: all test
	@rm -rf build/signoff/boostfold
	@began=$$(date +%s); status=0; signoff run signoff/boostfold.toml || status=$$?; \
	echo "check: signoff/boostfold.toml took $$(( $$(date +%s) - began )) s"; [ $$status -eq 0 ]
	@echo "signoff/pending:"; cat signoff/pending

# reset test in Icarus, on the RTL and on the synthesised netlist
logic-reset: build/logic/fold_logic.v
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/reset_rtl.vvp tb/fold_logic_reset_tb.sv rtl/fold_logic.sv \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/logic/reset_rtl.log \
	  || { grep -v 'sorry: ifnone' build/logic/reset_rtl.log; exit 1; }
	@iverilog -g2012 -DGATE_LEVEL -o build/logic/reset_gate.vvp tb/fold_logic_reset_tb.sv build/logic/fold_logic.v \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v 2> build/logic/reset_gate.log \
	  || { grep -v 'sorry: ifnone' build/logic/reset_gate.log; exit 1; }
	@echo "reset test on the RTL"; vvp -n build/logic/reset_rtl.vvp | grep -v '\$$finish' > build/logic/reset_rtl.out; cat build/logic/reset_rtl.out
	@echo "reset test on the synthesised netlist"; vvp -n build/logic/reset_gate.vvp | grep -v '\$$finish' > build/logic/reset_gate.out; cat build/logic/reset_gate.out
	@rtl=$$(sed -n 's/^unknown_outputs = //p' build/logic/reset_rtl.out); gate=$$(sed -n 's/^unknown_outputs = //p' build/logic/reset_gate.out); \
	  [ -n "$$rtl" ] && [ -n "$$gate" ] || { echo "the reset test printed no count"; exit 1; }; \
	  echo "rtl_unknown_outputs = $$rtl"; echo "gate_unknown_outputs = $$gate"; echo "unknown_outputs = $$((rtl + gate))"

# datasheet plots from a channel bench run folder (RUN names it in the titles)
PLOT_FOLDER ?= build/run/channel/spec/channel_window/tt
plots:
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_FOLDER) --run "$(RUN)" --out doc

# whole channel with the input still flowing at the end capture (recorded, not in CI)
channel-flowing: all
	signoff sim benches/long.toml channel_flowing --corner tt --out build/run/channel_flowing

# whole channel at tt with 0.55 uA, a train of 15 fC pulses and 2 pC at 1.2 uA (recorded, not in CI)
channel-waveforms: all
	signoff sim benches/long.toml channel_current --corner tt --out build/run/channel_current
	signoff sim benches/long.toml channel_pulses --corner tt --out build/run/channel_pulses
	signoff sim benches/long.toml channel_fast --corner tt --out build/run/channel_fast

# whole channel at tt with 6.5 pC at 0.5 uA, past the counter's wrap (recorded, not in CI)
channel-range: all
	signoff sim benches/long.toml channel_range --corner tt --out build/run/channel_range

# counter coupling from the two-copy deck at tt, and its numerical floor (recorded, not in CI)
channel-coupling: all
	signoff sim benches/long.toml channel_coupling --corner tt --out build/run/channel_coupling

# the window and then the coupling deck at its fold phases, at one corner (recorded, not in CI)
CORNER ?= tt
channel-window-coupling: all
	signoff sim benches/long.toml channel_window_coupling --corner $(CORNER) --out build/run/channel_window_coupling_$(CORNER)

channel-coupling-floor: all
	signoff sim benches/long.toml channel_coupling_floor --corner tt --out build/run/channel_coupling_floor

# the restart from a saved state against a run without one: the clean case at tt (not in CI)
channel-restart: all
	signoff sim benches/long.toml channel_restart --corner tt --out build/run/channel_restart

# the kit's PSP103 with a report of every evaluation off the rails, for diagnosis only
psp-diagnostic:
	$(PYTHON) scripts/psp103_diagnostic.py
