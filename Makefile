# Plarvo: build, run and sign off. `make channel` runs the main job, `make test` the tests (.ci/run).
SHELL := /bin/bash
CONFIG  := signoff/plarvo.toml
CORNER  ?= tt
CELLS   := plarvo_bias plarvo_gm plarvo_mirror plarvo_ring plarvo_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BENCHES := counts startup noise fit gm_ratio optable

.PHONY: all netlist channel test tcltest signoff pending optable clean $(BENCHES:%=bench-%)

all: netlist

# Leaf cells: xschem netlists, built from the schematics (never committed). xschem wants a .xschem
# folder in HOME, so it gets one of its own under build/.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# The main job: the whole channel at the typical corner, five DC inputs in each range, its counts.
channel: netlist
	signoff sim $(CONFIG) counts --corner tt --at rng=0,1 --out build/channel
	@for d in build/channel/spec/counts/*/; do echo "$$(basename $$d): $$(grep -h '^count\|^min_step' $$d/post.log | tr '\n' ' ')"; done

# One bench at one corner, while designing: make bench-noise CORNER=ss_1v62_0c
$(BENCHES:%=bench-%): bench-%: netlist
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Operating-point table of every signal device at one corner (review R2, R3): the deck echoes it into
# its run log, and this target prints it.
optable: netlist
	signoff sim $(CONFIG) optable --corner $(CORNER) --out build/optable
	@grep -h '^optable' build/optable/spec/optable/*/run.log

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The tests, as CI runs them: the scripts' known-answer tests, then the whole sign-off, then the list
# of what stays open.
test: netlist
	tclsh tests/all.tcl
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
