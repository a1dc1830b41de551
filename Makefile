# LNA build and checks

CELLS := lna_cg lna_cs lna_sf lna_bias lna_gsw
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists generated test check signoff sp open-pins clean
all: netlists

netlists: $(NETLISTS) generated

# regenerated schematics, compared with the committed ones by the sign-off
generated:
	@mkdir -p build/gen
	cd xschem && $(PYTHON) gen/gen_bias.py ../build/gen && $(PYTHON) gen/gen_gsw.py ../build/gen

# xschem exits 1 without a netlist when $HOME has no .xschem, and runs
# started in the same second need the in-memory undo buffer.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

# whole sign-off: the open items first, so that each verdict stays the last line
signoff: netlists
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# main job: S-parameters at the typical corner
sp: netlists
	signoff sim signoff/lna.toml sp --corner tt

# recorded outside CI: PD and GAIN left undriven
open-pins: netlists
	signoff sim signoff/lna.toml open_pins --corner tt

clean:
	rm -rf build
