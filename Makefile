# Plarvo: build, run and sign off. `make channel` runs the main job, `make test` the tests (.ci/run).
SHELL := /bin/bash
CONFIG  := signoff/plarvo.toml
# Every sign-off configuration in signoff/ (the locked limits files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
CELLS   := plarvo_bias plarvo_gm plarvo_mirror plarvo_ring plarvo_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BENCHES := counts startup noise fit gm_ratio optable

.PHONY: all netlist layout extracted layout-png channel test tcltest signoff pending optable crossings mismatch dec \
  dec-flow char char-gain char-iref char-model char-startup char-mismatch plots clean $(BENCHES:%=bench-%)

all: netlist layout extracted

# Leaf cells: xschem netlists, built from the schematics (never committed). xschem wants a .xschem
# folder in HOME, so it gets one of its own under build/.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# Drawn cells: each layout/CELL.tcl draws its cell in Magic with the kit's device generators and
# writes build/gds/CELL.gds (never committed); a leaf's log ends with Magic's own DRC count, which must
# be 0; a level above (TOPS) is written without Magic's check, which its configuration runs (the
# sign-off's DRC and LVS of each cell and level run in signoff/CELL.toml).
DRAWN := plarvo_bias plarvo_gm plarvo_mirror plarvo_ring plarvo_buf plarvo_f2d
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The levels above, drawn whole: plarvo_core places the five drawn cells (read from build/gds as they
# are) and wires them (its LVS schematic: build/lvs, below). plarvo_channel, the macro, places the
# core and the converter and wires them; its script also writes the macro's LEF, build/lef/plarvo_channel.lef.
CORECELLS := plarvo_bias plarvo_gm plarvo_mirror plarvo_ring plarvo_buf
TOPS := plarvo_core plarvo_channel
# (with each level's schematic for its own configuration's LVS, build/lvs, below)
layout: $(DRAWN:%=build/gds/%.gds) $(TOPS:%=build/gds/%.gds) $(TOPS:%=build/lvs/%.spice)
build/gds/plarvo_core.gds: $(CORECELLS:%=build/gds/%.gds)
build/gds/plarvo_channel.gds: build/gds/plarvo_core.gds build/gds/plarvo_f2d.gds

build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/place.tcl
	@mkdir -p build/layout build/gds
	@rm -f $@
	HOME=$(CURDIR)/build/home $(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || true
	@grep -q '^$*: $(if $(filter $*,$(TOPS)),written,0 DRC errors)' build/layout/$*.log || { tail -20 build/layout/$*.log; \
	  echo "error: $* was not drawn clean (build/layout/$*.log)"; rm -f $@; exit 1; }
	@test -s $@

# The netlists that the channel's benches simulate for the drawn cells: each cell's extraction by
# signoff (capacitance only, the schematic's net names; the match against the schematic is its LVS),
# with each group of parallel fingers merged into one device by scripts/merge.tcl (signoff's
# extraction writes one device a finger, which would triple the transient benches' time). The core's
# benches simulate the core's extraction, the channel's the macro's (the converter's kit cells
# extracted in it).
# Every level is drawn first, so that a fault in a drawn cell rebuilds every level that holds it.
extracted: layout $(DRAWN:%=build/merged/%.spice) $(TOPS:%=build/merged/%.spice)

build/merged/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml scripts/merge.tcl
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	tclsh scripts/merge.tcl build/extracted/$*.spice $@

# The converter is a hand-written subcircuit of kit cells (spice/plarvo_f2d.spice), not an xschem
# schematic; the kit's cells are placed as the kit ships them (layout/plarvo_f2d.tcl).
build/merged/plarvo_f2d.spice: build/gds/plarvo_f2d.gds spice/plarvo_f2d.spice signoff/plarvo_f2d.toml scripts/merge.tcl
	@mkdir -p build/merged
	signoff extract signoff/plarvo_f2d.toml plarvo_f2d > build/merged/plarvo_f2d.log 2>&1 || { cat build/merged/plarvo_f2d.log; exit 1; }
	tclsh scripts/merge.tcl build/extracted/plarvo_f2d.spice $@

# The schematic that a level above is matched against: its hand-written subcircuit with every one below
# it (the leaves' xschem netlists, the core and the converter) in one file, so that the level's own
# configuration lists that level alone (each leaf's DRC and LVS run in the leaf's own configuration,
# and are not run again for every level that holds it).
build/lvs/plarvo_core.spice: $(NETLISTS) spice/plarvo_core.spice
build/lvs/plarvo_channel.spice: $(NETLISTS) spice/plarvo_core.spice spice/plarvo_f2d.spice spice/plarvo_channel.spice
build/lvs/%.spice:
	@mkdir -p build/lvs
	{ for n in $(NETLISTS); do sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$n; done; \
	  grep -hv '^\.include' $(filter spice/%,$^); } > $@

# A level above: the whole flat extraction of the cell (its drawn cells' devices, the kit's cells in the
# converter and the wires between them), matched against its schematic (above).
build/merged/plarvo_core.spice build/merged/plarvo_channel.spice: build/merged/%.spice: build/gds/%.gds build/lvs/%.spice signoff/%.toml scripts/merge.tcl
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	tclsh scripts/merge.tcl build/extracted/$*.spice $@

# Small PNGs of the drawn cells and the levels above for the datasheet and README (committed; generator
# layout/render.py, KLayout's Python module with the kit's layer colours).
layout-png: layout
	@mkdir -p doc/layout
	for c in $(DRAWN) $(TOPS); do $(PYTHON_EXE) layout/render.py build/gds/$$c.gds doc/layout/$$c.png 800 || exit 1; done

# The main job: the whole channel at the typical corner, five DC inputs in each range, its counts (the
# counts bench, a command bench: its figures in command.log).
channel: netlist layout extracted
	signoff sim $(CONFIG) counts --corner tt --at rng=0,1 --out build/channel
	@for d in build/channel/spec/counts/*/; do echo "$$(basename $$d): $$(grep -h '^count\|^phase_counts\|^idd_ua\|^min_step' $$d/command.log | tr '\n' ' ')"; done

# One bench at one corner, while designing: make bench-noise CORNER=ss_1v62_0c
$(BENCHES:%=bench-%): bench-%: netlist layout extracted
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Operating-point table of every signal device at one corner (review R2, R3): the deck echoes it into
# its run log, and this target prints it.
optable: netlist
	signoff sim $(CONFIG) optable --corner $(CORNER) --schematic --out build/optable
	@grep -h '^optable' build/optable/spec/optable/*/run.log

# The crossings of the supply and temperature range, outside CI (char/crossings.toml): the short benches
# at every crossing corner, at both supply ends, no mismatch; one signoff sim a bench with all ten
# corners, eight runs at once (each signoff sim first spends about five minutes matching the drawn
# cells' extractions, so one a bench in place of one a corner and bench). Figures land in
# build/crossings/crossings.BENCH/spec/BENCH/CORNER_vdd_V/; doc/crossings.md records them with the
# commit they ran at. The drawn cells are simulated from their extraction, but the operating-point table
# reads devices by name, so it runs on the schematic (--schematic).
XCONFIG  := char/crossings.toml
XCORNERS := sf_0c,sf_70c,fs_0c,fs_70c,ss_70c,tt_70c,ff_70c,ff_0c,ss_0c_rclow,ff_70c_rchigh
XBENCHES := fit startup noise gm_ratio optable
crossings: netlist layout extracted
	@rm -rf build/crossings; mkdir -p build/crossings
	@for b in $(XBENCHES); do echo "crossings $$b"; signoff sim $(XCONFIG) $$b --corner $(XCORNERS) \
	  --at vdd=1.62,1.98 --samples 0 -j 8 $$([ $$b = optable ] && echo --schematic) \
	  --out build/crossings/crossings.$$b > build/crossings/crossings.$$b.log 2>&1; \
	  echo "done $$b (exit $$?)"; done
	tclsh scripts/crossings.tcl build/crossings -tails "xgm.xmc1 xgm.xmc2" | tee build/crossings/table.md

# Mismatch at tt, 1.8 V, outside CI: 20 fixed-seed samples of the noise bench (zero-input f0) and of the
# fit bench (k_d2), for the datasheet; each sample a row of build/mismatch/table.md.
mismatch: netlist layout extracted
	@rm -rf build/mismatch; mkdir -p build/mismatch
	@for b in noise fit; do echo $$b; done | xargs -P 2 -L 1 sh -c 'signoff sim $(CONFIG) $$0 --corner tt \
	  --at vdd=1.8 --samples 20 -j 4 --out build/mismatch/tt.$$0 > build/mismatch/tt.$$0.log 2>&1; \
	  echo "done tt $$0 (exit $$?)"; grep mismatch build/mismatch/tt.$$0.log'
	tclsh scripts/crossings.tcl build/mismatch | tee build/mismatch/table.md

# The decimator's Icarus benches without signoff, while designing (signoff runs them as the command
# benches dec_bench and dec_reset): every word checked, then the reset test.
dec:
	tclsh scripts/dec.tcl bench
	tclsh scripts/dec.tcl reset

# The decimator through the kit's stock OpenROAD flow without signoff, while designing (signoff runs it
# as the command bench dec_flow): the converter's delays at ss and ff on the kit's netlists, the flow and
# each corner's timing, in build/dec_flow; prints route_violations, setup_slack_ns and hold_slack_ns.
dec-flow:
	tclsh scripts/dec_flow.tcl

# ---- Range characterization, outside CI (doc/characterization.md) -------------------------------
# Each part leaves a stamp in build/char and runs again only when it is missing (rm -rf build/char to
# run everything afresh: about 42 single-core minutes, 17 minutes on three cores); at most three
# single-thread runs at once.
#   char-gain     the fit deck in each range at tt over 1.62, 1.8, 1.98 V and 0, 27, 70 C (18 runs,
#                 char/char.toml's char_fit): f0, k_d1 to k_d3, gain, SDR at full scale
#   char-iref     the same at tt, 1.8 V, 27 C with I_ref at 4.5, 5.0 and 5.5 uA (6 runs)
#   char-model    the model bench at the three locked corners (the fits and noise estimates of both
#                 ranges, the model's SNDR at 1 dB under full scale), then scripts/char.tcl model at
#                 each: the noise terms, the model at full scale noise-free and with noise (Icarus)
#   char-startup  the words to discard after en: analysis and the model with the decimator (Icarus)
# `make char` prints the tables (build/char/report.md) that doc/characterization.md records.
CHARCORNERS := tt ss_1v62_0c ff_1v98_70c
CHARDEPS := $(NETLISTS) $(DRAWN:%=build/merged/%.spice)
char: build/char/gain.done build/char/iref.done build/char/model.done build/char/startup.log
	tclsh scripts/char.tcl report build/char | tee build/char/report.md
char-gain: build/char/gain.done
char-iref: build/char/iref.done
char-model: build/char/model.done
char-startup: build/char/startup.log

build/char/gain.done: $(CHARDEPS)
	@rm -rf build/char/gain $@; mkdir -p build/char
	signoff sim char/char.toml char_fit --corner tt --at rng=0,1 --at vdd=1.62,1.8,1.98 --at temp=0,27,70 \
	  -j 3 --out build/char/gain > build/char/gain.log 2>&1 || { tail -20 build/char/gain.log; exit 1; }
	@touch $@

build/char/iref.done: $(CHARDEPS)
	@rm -rf build/char/iref $@; mkdir -p build/char
	signoff sim char/char.toml char_fit --corner tt --at rng=0,1 --at iref=4.5e-6,5.0e-6,5.5e-6 --at vdd=1.8 \
	  --at temp=27 -j 3 --out build/char/iref > build/char/iref.log 2>&1 || { tail -20 build/char/iref.log; exit 1; }
	@touch $@

build/char/model.done: $(CHARDEPS)
	@rm -rf build/char/model build/char/fs $@; mkdir -p build/char/fs
	signoff sim $(CONFIG) model --corner tt,ss_1v62_0c,ff_1v98_70c -j 3 --out build/char/model \
	  > build/char/model.log 2>&1 || echo "signoff sim exited non-zero (a missed row, such as the stretch \
	  row sndr_high_stretch, does that): build/char/model.log; scripts/char.tcl model checks each corner's figures"
	@for c in $(CHARCORNERS); do echo $$c; done | xargs -P 3 -I{} sh -c 'tclsh scripts/char.tcl model \
	  build/char/model/spec/model/{} build/char/fs > build/char/fs/{}.log 2>&1; echo "done {} (exit $$?)"' | tee build/char/fs/done.log
	@! grep -v 'exit 0' build/char/fs/done.log || { cat build/char/fs/*.log; exit 1; }
	@touch $@

# Offset and k_d2 under mismatch on the drawn core, outside `make char`: char_fit at tt, 1.8 V, 27 C in
# both ranges with 20 fixed-seed mismatch samples (40 runs, about 34 single-core minutes, 5 minutes on 8
# cores); the table goes to build/char/mismatch.md.
char-mismatch: $(CHARDEPS)
	@rm -rf build/char/mismatch; mkdir -p build/char
	signoff sim char/char.toml char_fit --corner tt --at rng=0,1 --at vdd=1.8 --at temp=27 --samples 20 -j 8 \
	  --out build/char/mismatch > build/char/mismatch.log 2>&1 || { tail -20 build/char/mismatch.log; exit 1; }
	tclsh scripts/char.tcl mismatch build/char/mismatch | tee build/char/mismatch.md

build/char/startup.log: build/char/model.done benches/model_startup.sv
	tclsh scripts/char.tcl startup build/char/model/spec/model/tt build/char/startup > $@.tmp || { cat $@.tmp; exit 1; }
	@mv $@.tmp $@; cat $@

# The datasheet's curves (doc/plots, committed; generator scripts/plots.gp, gnuplot from the apt package
# gnuplot-nox): (a) VCO frequency against input in both ranges at the three locked corners, (b) the
# input-referred noise density with the estimate's terms (tt, low range), (c) the model's output
# spectrum in the low range (the model bench's tone record at tt), (d) the five drawn cells (from
# doc/layout, `make layout-png`). The data go to build/plots from the model bench's runs (char-model).
plots: build/char/model.done
	@command -v gnuplot > /dev/null || { echo "error: gnuplot not found (apt package gnuplot-nox)"; exit 1; }
	@rm -rf build/plots; mkdir -p build/plots doc/plots
	for c in $(CHARCORNERS); do tclsh scripts/char.tcl plotdata build/char/model/spec/model/$$c build/plots || exit 1; done
	tclsh scripts/char.tcl spectrum build/char/model/spec/model/tt low build/plots/spectrum_tt_low.dat \
	  > build/plots/spectrum.log || { cat build/plots/spectrum.log; exit 1; }
	gnuplot -e "data='build/plots'; out='doc/plots'; layout='doc/layout'; \
	  sndr='$$(awk '/^sndr_db = /{printf "%.1f", $$3}' build/plots/spectrum.log)'" scripts/plots.gp
	@ls -l doc/plots/*.png

tcltest:
	tclsh tests/all.tcl

signoff: netlist layout extracted
	status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The tests, as CI runs them: the scripts' known-answer tests, then the whole sign-off of every
# configuration in signoff/, then the list of what stays open.
test: netlist layout extracted
	tclsh tests/all.tcl
	status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
