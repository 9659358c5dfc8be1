# Build the leaf netlists from their xschem schematics, then test and sign off.

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias_reference input_core output_stage
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/follower.toml
TYPICAL := tt_1p20V_27C

.PHONY: all setup netlists test unit signoff frame crossings clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a settings folder in HOME, which CI starts without
build/%.spice: xschem/%.sch
	mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $<
	test -s $@

# Python packages of the measurement code and its tests
setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy

# the test command: the measurement code's own tests, then the whole sign-off
test: setup unit signoff

unit: setup
	python3 -m pytest -q tests

signoff: setup netlists
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

# the main job: the frame sequence of the whole buffer at the typical corner
frame: setup netlists
	signoff sim $(CONFIG) frame --corner $(TYPICAL)

# the short benches at the corner crossings, outside CI; writes crossings/record.txt
crossings: setup netlists
	crossings/record.sh

clean:
	rm -rf build
