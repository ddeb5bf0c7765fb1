# lagchar

BUILD ?= build

.PHONY: lib extract unit test clean

lib:
	bin/lagchar run -build $(BUILD)

extract:
	bin/lagchar extract -build $(BUILD)

unit:
	tclsh tests/unit.tcl $(BUILD)/test/unit.result

# Everything from a clean build folder, ending in one line of counts
test:
	tclsh tests/run.tcl -build $(BUILD)

clean:
	rm -rf $(BUILD)
