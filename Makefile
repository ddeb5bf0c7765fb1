# lagchar

BUILD ?= build
BENCH_CORNERS ?= tt_025C_1v80

.PHONY: lib extract unit test bench clean

lib:
	bin/lagchar run -build $(BUILD)

extract:
	bin/lagchar extract -build $(BUILD)

unit:
	tclsh tests/unit.tcl $(BUILD)/test/unit.result

# Everything from a clean build folder, ending in one line of counts
test:
	tclsh tests/run.tcl -build $(BUILD)

# Cold and warm runs in $(BUILD)/bench, written to reports/runtime.md
bench:
	tclsh reports/runtime.tcl -build $(BUILD)/bench $(foreach corner,$(BENCH_CORNERS),-corner $(corner))

clean:
	rm -rf $(BUILD)
