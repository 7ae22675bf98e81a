PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3

LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_udp.v sg13g2_stdcell.v)

.PHONY: all setup logic dc test test-python test-rtl test-gates signoff trim-mismatch cm-mismatch crossings clean

CONFIGS := $(filter-out %.limits.toml %.benches.toml signoff/crossings.toml,$(wildcard signoff/*.toml))

all: dc

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

logic: build/loop_logic.spice

# whole modulator at tt, its progress every 16 cycles from the run's log, then the sinc2 mean and the supply current
dc: setup logic
	@rm -rf build/dc build/dc.txt
	@signoff sim signoff/scileak.toml dc --corner tt --at xin_fs=0.25 --out build/dc > build/dc.txt 2>&1 & \
	pid=$$!; shown=""; \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 10; line=$$(grep -h '^progress:' build/dc/spec/dc/*/run.log 2>/dev/null | tail -n 1); \
	  if [ -n "$$line" ] && [ "$$line" != "$$shown" ]; then echo "dc at tt, $$line"; shown=$$line; fi; \
	done; wait $$pid; status=$$?; cat build/dc.txt; exit $$status

# trim bench over 20 mismatch seeds at tt, about 2.5 CPU hours, outside the test target
trim-mismatch: setup
	signoff sim signoff/scileak.toml trim --corner tt --samples 20 --out build/signoff/trim_mismatch
	$(PYTHON) -m scileak.trimspread build/signoff/trim_mismatch/spec/trim 20

# common-mode start-up over 20 mismatch seeds, about 5 cpu minutes a run (4 cpu hours), outside the test target
CM_CORNERS ?= ff_hot,ss_cold
CM_SAMPLES ?= 20
CM_JOBS ?= 2

cm-mismatch: setup
	signoff sim signoff/scileak.toml cm_startup --corner $(CM_CORNERS) --samples $(CM_SAMPLES) -j $(CM_JOBS) \
		--out build/signoff/cm_mismatch
	$(PYTHON) -m scileak.cmspread build/signoff/cm_mismatch/spec/cm_startup $(CM_SAMPLES)

test: setup test-python test-rtl test-gates logic signoff

test-python: setup
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'; exit $$status

build/loop_logic.json build/loop_logic_gates.v: rtl/loop_logic.sv rtl/synth.tcl
	mkdir -p build
	LIBERTY=$(LIBERTY) RTL=rtl/loop_logic.sv JSON=build/loop_logic.json GATES=build/loop_logic_gates.v \
		yosys -q -l build/loop_logic_synth.log -c rtl/synth.tcl

# order of the loop_logic instance in cells/modulator.spice
LOGIC_PORTS := clk rst_n p2 t0 t1 t2 sa0 sa1 sa2 sb0 sb1 sb2 dout0 dout1 ch chb

build/loop_logic.spice: build/loop_logic.json rtl/write_spice.py
	$(PYTHON) rtl/write_spice.py --ports "$(LOGIC_PORTS)" build/loop_logic.json $(STDCELL_SPICE) $@

test-rtl:
	mkdir -p build
	iverilog -g2012 -o build/loop_logic_tb.vvp rtl/loop_logic.sv tests/loop_logic_tb.sv
	vvp -n build/loop_logic_tb.vvp | tee build/loop_logic_tb.log
	grep -q ' 0 failed$$' build/loop_logic_tb.log

# the same testbench on the synthesised netlist, with the kit's cell models
test-gates: build/loop_logic_gates.v
	iverilog -g2012 -DGATES -o build/loop_logic_gates_tb.vvp $(STDCELL_VERILOG) build/loop_logic_gates.v tests/loop_logic_tb.sv
	vvp -n build/loop_logic_gates_tb.vvp | tee build/loop_logic_gates_tb.log
	grep -q ' 0 failed$$' build/loop_logic_gates_tb.log

# each block's shortest bench at the corner crossings, one ngspice a core, not in ci
CROSSING_BENCHES := bias_startup settle stability cm_startup offset boot trim
CROSSING_CORNERS := ff_hot_lowv,ss_hot_highv,sf,fs,ss_cold_bcs,ff_hot_wcs
CROSSING_JOBS ?= $(shell nproc)

crossings: setup logic
	signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(CROSSING_JOBS) --out build/crossings; \
	$(PYTHON) -m scileak.crossings build/crossings doc/crossings.rst

clean:
	rm -rf build
