# Build the leaf netlists from their xschem schematics and the core's layout, then test and sign off.

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias_reference input_core output_stage
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIG := signoff/follower.toml
CORE_CONFIG := signoff/input_core.toml
TYPICAL := tt_1p20V_27C
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup netlists layout rules test unit signoff frame picture characterise budget predict crossings clean

all: netlists layout

netlists: $(NETLISTS)

# the drawn input core, then our own measure of LU.b and the wide-metal spacing rules
layout: build/input_core.gds rules

build/input_core.gds: layout/input_core.tcl
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

rules: setup build/input_core.gds
	python3 layout/rules.py build/input_core.gds

# picture of the drawn core for the design notes
picture: setup build/input_core.gds
	python3 layout/picture.py build/input_core.gds doc/input_core.png

# xschem wants a settings folder in HOME, which CI starts without
build/%.spice: xschem/%.sch
	mkdir -p build "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.spice $<
	test -s $@

# Python packages of the measurement code and its tests
setup:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy klayout

# the test command: the measurement code's own tests, then the whole sign-off of both configurations
test: setup unit layout signoff

unit: setup
	python3 -m pytest -q tests

signoff: setup netlists layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	status=0; signoff run $(CONFIG) || status=1; signoff run $(CORE_CONFIG) || status=1; exit $$status

# the main job: the frame sequence of the whole buffer at the typical corner
frame: setup netlists build/input_core.gds
	signoff sim $(CONFIG) frame --corner $(TYPICAL)

# device table for sizing: single-device sweeps at the specification's corners
characterise: setup
	python3 characterise/characterise.py

# device conductances of both stages at three inputs and every corner, on the schematic
CORNERS := tt_1p20V_27C,ss_1p08V_m20C,ss_1p08V_85C,ff_1p32V_85C
budget: setup netlists
	signoff sim $(CONFIG) gain_budget --corner $(CORNERS) --schematic

# paper predictions of the gain candidates from the budget's operating points and the device table
predict: budget
	python3 doc/attempts/predict.py

# the short benches at the corner crossings, outside CI; writes crossings/record.txt
crossings: setup netlists
	crossings/record.sh

clean:
	rm -rf build
