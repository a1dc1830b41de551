# LNA build and checks

CELLS := lna_cg lna_cs lna_sf lna_bias lna_gsw
DRAWN := $(CELLS)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
COILS := ls1 ld1 lg2 ls2 ld2
COIL_LAYOUTS := $(COILS:%=build/gds/coils/lna_%.gds)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout layout-png model test check signoff sp grounded-antenna kick-wiring open-pins crossings mismatch two-tone compression views plots clean
all: netlists layout model

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when $HOME has no .xschem, and runs
# started in the same second need the in-memory undo buffer.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Magic exits 0 after an error in the script, so a missing GDS is the check.
# The raw GDS then gets the resistor markers that Magic does not write.
layout: $(LAYOUTS) $(COIL_LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/lib.tcl layout/res_markers.py
	@mkdir -p build/gds/magic
	@rm -f $@ build/gds/magic/$*.gds
	MAGIC_GDS=build/gds/magic/$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/magic/$*.log 2>&1
	@test -s build/gds/magic/$*.gds || { tail -n 20 build/gds/magic/$*.log; echo "magic wrote no GDS for $*"; exit 1; }
	$(KLAYOUT_PYTHON) layout/res_markers.py build/gds/magic/$*.gds $@

# The coils stay lumped models in the sign-off, so their drawings are kept
# apart from the sign-off cells. Each reads its geometry from lna_top.spice.
$(COIL_LAYOUTS): build/gds/coils/lna_%.gds: layout/lna_coil.tcl layout/lib.tcl netlist/lna_top.spice
	@mkdir -p build/gds/coils
	@rm -f $@
	COIL=$* MAGIC_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/coils/lna_$*.log 2>&1
	@test -s $@ || { tail -n 20 build/gds/coils/lna_$*.log; echo "magic wrote no GDS for coil $*"; exit 1; }

# Verilog-A model, loaded by the model bench
model: build/lna.osdi

build/lna.osdi: models/lna.va
	@mkdir -p build
	openvaf $< -o $@

layout-png: $(DRAWN:%=doc/layout_%.png) doc/layout_lna_ld1.png

doc/layout_%.png: build/gds/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

doc/layout_lna_ld1.png: build/gds/coils/lna_ld1.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

test: netlists model
	$(PYTHON) -m pytest -q tests

# whole sign-off: the open items first, each verdict the last line of its
# run, and the time of all runs after them. bash's time counts the CPU of
# every simulation that signoff waits for.
signoff: SHELL := /bin/bash
signoff: netlists layout model
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@TIMEFORMAT='Sign-off time: %0R s wall, %0U s user and %0S s system CPU'; \
	time (for config in $(CONFIGS); do signoff run $$config || exit 1; done)

check: test signoff

# main job: S-parameters of both ranges and the noise figure at the typical corner
sp: netlists layout
	signoff sim signoff/lna.toml sp --corner tt
	signoff sim signoff/lna.toml noise --corner tt
	@echo "Touchstone files: build/signoff/lna.sim.sp/spec/sp/tt/hg.s2p and lg.s2p (0.1 to 100 GHz), hg_fine.s2p and lg_fine.s2p (3.1 to 8.3 GHz)"

# recorded outside CI: a DC-grounded antenna, a 22 nH shunt coil at RFIN
grounded-antenna: netlists layout
	signoff sim signoff/lna.toml sp --corner tt --at antenna_shunt=1
	signoff sim signoff/lna.toml power --corner tt --at antenna_shunt=1

# recorded outside CI: the kick with 0.3 nH of CG gate wiring
kick-wiring: netlists layout
	signoff sim signoff/lna.toml kick --corner tt --at cg_gate_inductance=0.3n
	signoff sim signoff/lna.toml kick --corner ss_cold --at cg_gate_inductance=0.3n

# recorded outside CI: PD and GAIN left undriven
open-pins: netlists
	signoff sim signoff/lna.toml open_pins --corner tt

# recorded outside CI: the corners that the lock leaves out
crossings: netlists layout
	signoff run crossings/lna_crossings.toml

# recorded outside CI: 100 mismatch samples of the S-parameters at tt
mismatch: netlists layout
	signoff sim signoff/lna.toml sp --corner tt --samples 100

# datasheet plots from the folders of the last sign-off run
plots:
	$(PYTHON) doc/plots.py --runs build/signoff/lna/spec --out doc

# recorded outside CI: the model's two-tone on the extracted transistors, tt, low gain
two-tone: netlists layout
	signoff sim signoff/lna.toml two_tone --corner tt

# recorded outside CI: compression of both ranges and the high-gain two-tone on the extracted transistors, tt
compression: netlists layout
	signoff sim signoff/lna.toml compression --corner tt

# Touchstone files, noise figures and the fitted model of both ranges at each
# corner, for system simulations (models/lna_model_example.sp loads one model),
# and the group delay at the channel centres over the corners
VIEW_CORNERS := tt ss_hot ss_cold ff_cold
views: netlists layout model
	@mkdir -p build/views
	@for corner in $(VIEW_CORNERS); do \
	    signoff sim signoff/lna.toml sp --corner $$corner >build/views/sp_$$corner.log || exit 1; \
	    for sweep in hg lg hg_fine lg_fine; do \
	        cp build/signoff/lna.sim.sp/spec/sp/$$corner/$$sweep.s2p build/views/lna_$${sweep}_$$corner.s2p || exit 1; \
	    done; \
	    signoff sim signoff/lna.toml noise --corner $$corner >build/views/noise_$$corner.log || exit 1; \
	    grep '^nf_' build/signoff/lna.sim.noise/spec/noise/$$corner/post.log >build/views/lna_nf_$$corner.txt || exit 1; \
	    signoff sim signoff/lna.toml model --corner $$corner >build/views/model_$$corner.log || exit 1; \
	    for range in hg lg; do \
	        cp build/signoff/lna.sim.model/spec/model/$$corner/model_$$range.inc build/views/lna_model_$${range}_$$corner.inc || exit 1; \
	    done; \
	done
	$(PYTHON) -m lna.views build/views --corners $(VIEW_CORNERS)
	@ls build/views/*.s2p build/views/lna_nf_*.txt build/views/*.inc build/views/group_delay.txt

clean:
	rm -rf build
