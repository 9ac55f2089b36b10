# saccade-rx build

BUILD_RTL := build/rtl
BUILD_LOGIC := build/logic
SIM := build/signoff
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl logic layout layout-png setup test main crossings record flow datasheet prbs-record sensitivity calibration-record bright-eye bright-steps bright-powerup resistance-record

all: rtl layout

# Compile the trim logic for d_cosim
rtl: $(BUILD_RTL)/sar_cal.vvp

$(BUILD_RTL)/sar_cal.vvp: rtl/sar_cal.sv
	@mkdir -p $(BUILD_RTL)
	iverilog -g2012 -Wall -DCOSIM -s sar_cal_cosim -o $@ $<

# Run the trim logic's testbench and reset test in Icarus, every time
# Both are compiled before either runs, and without COSIM, so that a compile
# error prints no figure and sar_cal is the only design top.
LOGIC_SOURCES := verif/trim_path.sv rtl/sar_cal.sv

logic:
	@mkdir -p $(BUILD_LOGIC)
	rm -f $(BUILD_LOGIC)/bench.vvp $(BUILD_LOGIC)/reset_test.vvp
	iverilog -g2012 -Wall -s sar_cal_bench -o $(BUILD_LOGIC)/bench.vvp verif/sar_cal_bench.sv $(LOGIC_SOURCES)
	iverilog -g2012 -Wall -s sar_cal_reset_test -o $(BUILD_LOGIC)/reset_test.vvp verif/sar_cal_reset_test.sv $(LOGIC_SOURCES)
	vvp -n $(BUILD_LOGIC)/bench.vvp
	vvp -n $(BUILD_LOGIC)/reset_test.vvp

# Run the trim logic through the OpenROAD flow and time it at both corners
flow:
	python3 flow/sar_cal_flow.py

# Draw every block, every time, since the scripts read the kit's cells
LAYOUT_SCRIPTS := $(filter-out layout/shapes.py,$(wildcard layout/*.py))

layout:
	@for script in $(LAYOUT_SCRIPTS); do $(KLAYOUT_ENV) klayout -zz -r $$script || exit 1; done

# Plot every drawn block
DRAWN := $(patsubst layout/%.py,%,$(LAYOUT_SCRIPTS))

layout-png: layout
	@for cell in $(DRAWN); do $(PYTHON_EXE) scripts/plot_layout.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

# Install the packages
setup:
	bash scripts/setup.sh

# Run the tests and the sign-off
test: setup all
	bash scripts/check.sh

# Run the typical eye and trim, and plot them
main: setup all
	signoff sim signoff/tia.toml chip_eye --corner tt --samples 0
	signoff sim signoff/tia.toml chip_cal --corner tt --samples 0
	PYTHONPATH=. python3 scripts/plot_main.py --eye $(SIM)/tia.sim.chip_eye/spec/chip_eye/tt --cal $(SIM)/tia.sim.chip_cal/spec/chip_cal/tt --out build/plots

# Run the shortest benches at the corner crossings, outside CI
JOBS ?= 2
crossings: all
	signoff extract signoff/tia.toml tia_core
	python3 scripts/crossings.py -j $(JOBS)

# Compare the enhanced load with a plain resistive one
record:
	python3 scripts/load_record.py -j $(JOBS)

# Long records through the model, outside CI, each after its own model bench runs
prbs-record: layout
	python3 scripts/prbs_record.py

sensitivity: layout
	python3 scripts/sensitivity.py

calibration-record: layout
	python3 scripts/calibration_record.py -j $(JOBS)

# Extract the drawn blocks with wire resistance too, and compare ac and loop, outside CI
resistance-record: all
	python3 scripts/resistance_record.py -j $(JOBS)

# Bright-light records on the schematic with the extracted core, outside CI
bright-eye: all
	signoff extract signoff/tia.toml tia_core
	python3 scripts/bright_record.py eye -j $(JOBS)

bright-steps: all
	signoff extract signoff/tia.toml tia_core
	python3 scripts/bright_record.py steps -j $(JOBS)

bright-powerup: all
	signoff extract signoff/tia.toml tia_core
	python3 scripts/bright_record.py powerup -j $(JOBS)

# Write the datasheet's results, the README tables and the plots from a whole sign-off run
# RUN names the run on the page, for example "CI run on commit abc1234".
RUNS ?= build/signoff
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: give RUN, the name of the run" >&2; exit 1; }
	PYTHONPATH=. python3 scripts/datasheet.py --runs $(RUNS) --name "$(RUN)"
