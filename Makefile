CELLS := bootsw ota capset setsw phasebuf comparator ladder decode bias
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.DELETE_ON_ERROR:
.PHONY: all netlists test signoff converter model sequencer crossings compare-schematics clean
all: netlists

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem exits 0 on a bad schematic, so the netlist's presence is the check. It looks for the gate
# symbols (lg_*) in its working folder, so it runs in xschem/.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem $*.sch >$(CURDIR)/build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; exit 1; }

# the logic cells also carry the gate subcircuits they use
build/xschem/decode.spice build/xschem/phasebuf.spice: $(wildcard xschem/lg_*.sch xschem/lg_*.sym)

test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/ansca.toml

clean:
	rm -rf build

# signoff sim exits non-zero while rows of the converter are pending, so the record and the
# printed figures decide whether the converter ran
CONVERTER_RUN := build/signoff/ansca.sim.converter/spec/converter/tt
converter: netlists layout
	rm -rf $(CONVERTER_RUN)
	-signoff sim signoff/ansca.toml converter --corner tt --samples 0 >build/converter.log 2>&1
	@test -s $(CONVERTER_RUN)/record.txt || { cat build/converter.log; echo "no decision record"; exit 1; }
	cat $(CONVERTER_RUN)/record.txt
	grep -E '^converter tt:|^row ' build/converter.log

# the model at typical: its block runs, then the model's figures
model: netlists layout
	signoff sim signoff/ansca.toml model --corner tt --samples 0

# the sequencer's Verilator testbench and Icarus reset test
sequencer:
	$(PYTHON) benches/sequencer/run.py

crossings: netlists layout
	$(PYTHON) tools/crossings.py

# netgen against the netlists of an earlier commit, for example make compare-schematics REF=862150c
compare-schematics:
	tools/compare_schematics.sh $(REF)

# magic exits 0 after a script error, so the written views are the check
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout:
	@mkdir -p build/layout
	rm -f build/layout/ota.mag build/layout/mdac_core.mag build/layout/mdac_core.gds
	$(MAGIC) layout/ota.tcl </dev/null >build/layout/ota.log 2>&1
	@test -s build/layout/ota.mag || { echo "no build/layout/ota.mag, see build/layout/ota.log"; exit 1; }
	$(MAGIC) layout/mdac_core.tcl </dev/null >build/layout/mdac_core.log 2>&1
	@test -s build/layout/mdac_core.mag -a -s build/layout/mdac_core.gds || { echo "no mdac_core layout, see build/layout/mdac_core.log"; exit 1; }

# the calibrated dc error of signoff's three mismatch samples at ff_cold, outside CI: about 70
# CPU-minutes a sample, one sample at a time
.PHONY: mismatch
mismatch: netlists layout
	$(PYTHON) tools/mismatch.py
