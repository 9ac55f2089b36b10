# saccade-rx build

BUILD_RTL := build/rtl

.PHONY: all rtl test

all: rtl

# Compile the trim logic for d_cosim
rtl: $(BUILD_RTL)/sar_cal.vvp

$(BUILD_RTL)/sar_cal.vvp: rtl/sar_cal.sv
	@mkdir -p $(BUILD_RTL)
	iverilog -g2012 -Wall -DCOSIM -s sar_cal_cosim -o $@ $<

# Test the post scripts
test:
	python3 -m pytest -v tests
