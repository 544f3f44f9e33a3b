IVERILOG ?= iverilog
VVP      ?= vvp
BUILD_RTL = build/rtl
RTL       = rtl/birpipe_digital.sv

.PHONY: rtl test-rtl layout

rtl: $(BUILD_RTL)/birpipe_cosim.vvp

$(BUILD_RTL)/birpipe_cosim.vvp: rtl/birpipe_cosim.sv $(RTL)
	mkdir -p $(BUILD_RTL)
	$(IVERILOG) -g2012 -Wall -s birpipe_cosim -o $@ rtl/birpipe_cosim.sv $(RTL)

$(BUILD_RTL)/tb_birpipe_digital.vvp: rtl/tb_birpipe_digital.sv $(RTL)
	mkdir -p $(BUILD_RTL)
	$(IVERILOG) -g2012 -Wall -s tb_birpipe_digital -o $@ rtl/tb_birpipe_digital.sv $(RTL)

test-rtl: $(BUILD_RTL)/tb_birpipe_digital.vvp
	$(VVP) -n $< > $(BUILD_RTL)/tb_birpipe_digital.log
	tail -n 6 $(BUILD_RTL)/tb_birpipe_digital.log
	grep -qx PASS $(BUILD_RTL)/tb_birpipe_digital.log

# LAYOUT
PYTHON_EXE ?= python3

layout: build/gds/ota1.gds

build/gds/ota1.gds: layout/ota1.py
	$(PYTHON_EXE) layout/ota1.py

# SIGN-OFF
CONFIGS = $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff

pytest: rtl
	python3 -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

# CROSSINGS
# Outside CI: the blocks' short benches at the corners between the sign-off corners.
CROSSING_BENCHES = ota1_loop ota2_loop cm_loop cmfb input_switch bias_startup comparator ladder clockgen
CROSSING_CORNERS = ss_cold_low,ff_hot_low_supply,ff_hot_high,tt_cold,tt_hot

.PHONY: crossings

crossings: rtl layout
	mkdir -p build
	echo "started $$(date -u '+%Y-%m-%d %H:%M UTC') at commit $$(git rev-parse --short HEAD)" > build/crossings.log
	@status=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 4 \
	  --out build/crossings >> build/crossings.log 2>&1 || status=1; \
	python3 crossings/report.py build/crossings build/crossings.log > doc/crossings.rst || status=1; \
	exit $$status

# PLOTS
# Outside CI: the datasheet plots from run folders of signoff (SIGNOFF_RUN, one or more), each naming its run.
SIGNOFF_RUN ?= build/signoff/birpipe

.PHONY: plots

plots:
	python3 doc/plots.py $(SIGNOFF_RUN)

# MISMATCH
# Outside CI: the calibration and ramp on transistors with mismatch samples 1 to 3 at tt and ff_hot.
MISMATCH_CORNERS = tt,ff_hot
MISMATCH_JOBS ?= 8

.PHONY: mismatch

mismatch: rtl layout
	mkdir -p build
	echo "started $$(date -u '+%Y-%m-%d %H:%M UTC') at commit $$(git rev-parse --short HEAD)" > build/mismatch.log
	@status=0; \
	signoff sim signoff/birpipe.toml cal_steps --corner $(MISMATCH_CORNERS) --samples 3 -j $(MISMATCH_JOBS) \
	  --out build/mismatch >> build/mismatch.log 2>&1 || status=1; \
	python3 mismatch/report.py build/mismatch build/mismatch.log > doc/mismatch.rst || status=1; \
	exit $$status
