# Design failures

Newest first. Each entry: what was tried, what the run showed (figure and corner), the cause, the fix.
Block runs named here were made on scratch decks at the typical corner unless a corner is named; the
sign-off figures are in the README's results table.

## The counts trusted: the kit's flip-flops in ngspice

Single transients of the counts deck (one DC input, 131 us) on scratch copies, with the converter's
inner nets saved; each clock edge checked by a script (outside the project) against the VCO's level at
that edge: the sampler must hold the VCO's level, the retiming and previous-sample flip-flops the level
one stage before, until the next edge. An error the count check can miss (a sample taken a cycle early
or late leaves the count right) shows there. Each transient took 60 to 230 s on one core with other runs
on the machine.

- **Samples out of time at the falling clock edge.** With the breakpoints every 40 ps after each rising
  edge (edge_steps_fine, then in the counts and gain benches), the runs that failed the counts check in
  make test at 8aa357b (ss_1v62_0c, both ranges) held 10 to 17 bits of y out of step a transient;
  ngspice stepped 400, 800 and 600 ps across the falling edge of the buffered clock, where the output
  register clocks and the other flip-flops' master latches open. Breakpoints after both edges (0.8 to
  2.4 and 0.8 to 3.2 ns) left 8 and 5 errors at ss_1v62_0c, high range, +0.4: not the only cause.
- **A held latch flipped with its clock and input still.** Saved nets of the sampler and the retiming
  flip-flop (kit netlists, ss_1v62_0c): after a run of 20 ns steps, at the first short step (2 ns), the
  master latch's node went from 0 to 1.55 V while clk, the input and the clock inverters stood still;
  and the kit netlists' inner stack nodes (between two off devices, no junction area in the kit's
  netlist) sat at 2.08 V and -0.35 V, outside the rails. On the macro's extraction (junction areas from
  the layout) the slave latch flipped the same way (ss_1v62_0c, 20 ns, 5 edges of 235). Not mended by
  gear integration (10 to 47 edges, most of the 47 with the clock's edge also coarse), KLU in place of
  Sparse 1.3 (6), pivrel = 0.5 (6), newtrunc (4), itl4 = 100 (no change at all: no Newton failure was
  involved) or a finer chgtol alone at 20 ns (2 to 10 edges). Fewer at smaller step limits: 3 at 10 ns,
  1 at 2 ns and 5 ns on some runs, none at 1 ns (218 s a transient). Cause as far as these runs go:
  numerical, in ngspice's steps of 10 to 20 ns.
- **A flip-flop passed its input through within one step at tt and ff_1v98_70c.** With a 5 ns limit and
  no breakpoints across the edge, 56 to 62 edges of 235 (tt and ff_1v98_70c, the macro's extraction):
  ngspice stepped 340 to 480 ps across the buffered clock's edge, and the sampler's output changed
  within the same step as the retiming flip-flop's clock. The step control did not see the kit cells
  switch: they hold about 1e-15 C on an inner node, under ngspice's default charge tolerance (chgtol) of
  1e-14 C. chgtol = 1e-16 with a 5 ns limit gave no error at tt and ss_1v62_0c but still passed inputs
  through at ff_1v98_70c (22 edges; 340 ps across the edge); 1e-15 did not serve tt.
- **Fix, first form: edge_steps, chgtol = 1e-16 and a 5 ns step limit.** Single transients: none out of
  time at ff_1v98_70c; with two of the three, edge_steps and 5 ns none at ss_1v62_0c and ff_1v98_70c and
  one held latch flipped at tt, chgtol and 5 ns none at tt and ss_1v62_0c. The counts bench with it, on
  the macro's extraction, at the three locked corners in both ranges (signoff sim of the counts bench,
  30 transients): every count within one of twice the VCO's phase (largest offset 0.74, ff_1v98_70c,
  high range, -0.8 of full scale: 68 against 67.26); by the script above, no sample out of time in 28 of
  the 30 transients, one each in two (ss_1v62_0c, high range: a sample a cycle early at 34.0 us, before
  the counted window, and at 63.5 us, its first edge). 3.4 to 4.1 minutes a transient with seven runs on
  the machine (20.3 minutes of wall time and 111.6 core-minutes for the 30 transients and the tool's
  preparation), about what the 40 ps breakpoints after the rising edge alone took in make test at
  8aa357b (about 3.4 minutes a transient). But the gain bench at tt failed: low range, +0.4 of full
  scale, count 62 against 63.65 from the VCO's phase. Its saved nets: the sampler took the VCO high at
  22.50 us and its slave latch fell back to low at 22.979 us, with clk low and its own state held, in
  the one 1.23 ns step in which the VCO fell (1.80 to 0.68 V); the slave's inner pull-up node went to
  -0.52 V. The charge tolerance let the step through: ngspice estimates the error of a step from divided
  differences over the last three steps, so a jump within one step of about the same length as the two
  before it shows as about a tenth of itself, here about 2e-16 C against an allowed 7e-16 C.
- **Fix: chgtol = 1e-17** (allowed error about 8e-17 C on those nodes), with edge_steps and the 5 ns
  limit (counts, gain and channel_cell benches). The same 25 us of the failing gain run: the sampler
  held at every edge (20,700 time points against 18,100 at 1e-16; 25,400 at 1e-18). The counts bench, 30
  transients as above (signoff sim at the commit that brought the fix): every count within one of twice
  the VCO's phase (largest offset 0.74, ff_1v98_70c, high range, -0.8: 68 against 67.26), least steps 4,
  3 and 6 (tt, ss_1v62_0c, ff_1v98_70c); by the script above, no sample out of time in 28 of the 30
  transients. In the other two (tt, -0.8 of full scale, both ranges) one sample each came a cycle late,
  the counts unchanged: in the low range the retiming flip-flop's output fell at 83.212 us, the instant
  the VCO fell, with clk high and its input still (its sample came back at the next edge). The gain
  bench at the three locked corners: every count within one of its phase, gain_err_pct -0.10 to +0.18 %.
  The macro's extraction couples vco to clk by 1.06 fF and to the sampler's clock inverters by 0.1 to
  0.2 fF, and the retiming flip-flop has no other tie to vco; why that step left its latch in the other
  state was not found.
- **The CI budget, two attempts (not kept).** The counts bench took 128 of the 286.4 core-minutes of
  make test at 54431c4. The same deck (tt, low range, -0.8 of full scale, one transient), three variants
  run side by side on the machine: as committed 376 s (109,560 time points); the breakpoints across the
  clock edges only from 62 us on (the counted window and the cycles before it) 340 s, 10 % less;
  breakpoints every 0.2 ns from 0.5 to 1.9 ns after each edge and no vguide 324 s, 14 % less; every
  sample at its clock edge in both (the committed deck had its one late sample). Far from the more than
  half that the budget needs. The machine's own speed moves as much between runs: six decks of each
  variant run at once took 5.3 to 5.8 minutes for their first transient against 4.75 to 5.1 in make test
  at 54431c4, so only runs side by side compare. Open item ci_budget.
- **The channel's benches on the macro's extraction.** The earlier miscount there (ss_1v62_0c, +0.4 of
  full scale, 45 against 49.28) is gone with the fix, and the channel's benches (counts, startup, gain)
  simulate the macro's extraction (plarvo_channel listed among the drawn cells of the benches' library),
  and the converter's kit cells are extracted with it. signoff renames a deck's probe of an inner net
  (v(xc.xcore.vbp)) to the flat extraction's name (xc.xcore_vbp) by itself.

## The counts bench in two parts (the CI budget)

make test at 54431c4 took 286.4 core-minutes against the 130 that the macro's issue allows, and the
next CI run failed after 96 minutes (its log's tail holds no bench's error; a time-out of the counts or
gain bench on a slower machine is the likely cause, not shown). Single transients of the counts deck
(tt, low range, -0.8 of full scale, 131 us), run side by side on scratch copies; the counted window
checked sample by sample against the VCO's level at each clock edge, as in the section above.

- **Where the time went.** The committed deck took 210 s for 109,560 time points, 1.9 ms a point, 72 %
  of it in the devices' evaluation (ngspice's rusage). In the counted window 423 points a clock cycle: 100
  from the 5 ns limit, about 320 in the 10 ns after the two clock edges. With the charge tolerance at
  1e-17 C ngspice took steps of about 10 ps for 0.8 ns while the flip-flops switched, after every edge;
  the breakpoints every 0.1 ns added about 45 points an edge. Alone: no aid 72 s (32,300 points); the
  breakpoints alone 141 s; the charge tolerance alone 146 s. tmax 5 ns is the default here (tstep 5 ns),
  so dropping it changed nothing.
- **The charge tolerance can't be changed inside a run.** `option chgtol` after a `stop` and before
  `resume` gave the same time points as without it, and a snapshot (snsave, snload of a deck with the
  finer tolerance) resumed with the tolerance it was saved with.
- **A watch on vco in place of the charge tolerance (not kept).** The latch that flipped when vco's
  edge reached the sampler within a step of about 1 ns seemed to need short steps across vco's edges,
  not across every node's: an ideal copy of vco across 1 pF (fixture.spice, edge_watch; the copy's
  control port loads nothing) makes the step control follow vco's edges at the default tolerance. With
  the breakpoints across the clock edges and vguide: 6 of 6 transients (tt, ss_1v62_0c, ff_1v98_70c,
  both ranges, one input each; the decks of the first attempt, breakpoints from 62 us) with every
  sample of the window at its edge, 124 s against 210 s for the committed aids on the same decks. The
  watch without the breakpoints (75 s) miscounted by 6 to 30 at tt and ff_1v98_70c, and with chgtol
  1e-16 and no breakpoints (115 s) by 2 to 5; a watch on clk in place of the breakpoints miscounted by
  2 to 26; the watch and breakpoints without vguide left samples out of time in 2 of 6 (counts right).
  The charge tolerance with no breakpoints (155 s) was 1.74 counts off in 1 of 6. Then the whole counts
  bench in two parts (below) with the watch, the breakpoints and vguide at the default tolerance, 30
  transients (signoff sim, three corners, both ranges): tt high range +0.8 of full scale counted 66
  against 68.16, the bench failed. The counted windows rerun from the same states at 58 us: with
  watches also on the four flip-flops' latch nodes (16 more) one of 30 failed (tt low +0.8, 66 against
  68.11); with chgtol 1e-16 one of 25 (ss_1v62_0c low +0.8, 50 against 52.56); with gear integration 2
  of 30 and late samples in 15; with itl4 = 5 the same failure as without it. The saved nets of the
  failing run (tt low +0.8, the latch watches on) show the cause: in one 5 ns step, with clk low, vco
  fell from 1.8 to 0.09 V, the sampler's master latch followed and its slave latch, held, flipped with
  it (q0 from 1.8 to 0.007 V), then rang by 12 mV step to step (trapezoidal ringing). ngspice accepted
  the step: its error bound on a capacitor's charge widens with the capacitor's current, and the current
  of an edge taken whole within one step widens it as much as the edge needs (a 1 pF watch across a
  0.1 ns tanh edge with no breakpoint: 70 time points against 69 without it, the edge inside one 5 ns
  step). So no watch catches an edge that falls inside one step; the fine charge tolerance on every
  small node made it rare enough in the runs here. The second parts with the charge tolerance at 1e-17
  C, the watch, the breakpoints and vguide: every count within one of the VCO's phase and every sample
  at its edge in the 26 of the 30 states that ran before the run was stopped for time (127 to 166 s a
  second part, eight at once on the machine).
- **The run in two parts (kept).** Nothing before the counted window is counted, so counts_settle.sp
  runs from power-up to 58 us with ngspice's own step control and a 20 ns limit (about 20 s), writes
  every node's voltage, and counts.sp restarts from them (.ic lines; the operating point solves the
  devices' inner nodes with them held) with the channel's aids for the counted window: breakpoints
  across both clock edges, vguide, the charge tolerance of 1e-17 C, the watch on vco and 5 ns. At tt,
  low range, -0.8: counts 51 against 50.57 half cycles, supply current 63.149 uA against 63.147 uA in
  one run of 131 us. make test at 7c2753e: the counts bench passed at every corner in both ranges,
  12.2 to 12.4 minutes a run against 20.9 to 21.7 at 54431c4; the gain bench, given the watch on
  each copy's vco beside its aids in the same commit, counted 47 against 49.26 at ss_1v62_0c (low
  range, +0.4) and failed. Its deck went back to that of 54431c4 (63e733c), which passed there. With the start time given, ngspice's default step limit is (stop - start) / 50: the first cut of
  the first part kept its last 20 ns and ran at 0.4 ns steps (157,000 points, 212 s) until its limit
  was given. A restart at 62 us failed the check at the first run: the span that the phase check reads
  starts three clock edges before the window, and at 62 us no rising crossing of the VCO came before
  it; 58 us leaves 4.5 us, more than a period at the slowest corner.

## The core and the channel drawn whole (plarvo_core, plarvo_channel)

- **Via4 at half its size** (84 errors in Magic's full rules, via4.1, on the first cut of
  plarvo_core). Cause: draw::via's via4 case, never used by the leaves (they stop at fourth metal), gave
  0.59 um where Magic's via4 type is drawn 1.18 um wide (the cut and its fourth-metal enclosure), and a
  fifth-metal pad under the 1.6 um minimum width (met5.1). Fix: via4 1.18 um, its fifth-metal pad 1.6 um.
- **The noise bench's post on the core's flat extraction.** With plarvo_core listed in a scratch copy
  of the channel's configuration (scratch fragment: the leaves and plarvo_core, its extraction
  build/merged/plarvo_core.spice), the deck that instantiates plarvo_core gets the flat core (cells.spice
  holds plarvo_core and the kit's cells, no leaf) and runs (tt: f0 461.8 / 452.4 kHz, core_uvrms 4.48 /
  4.40 at 1.62 / 1.98 V), but scripts/noise.tcl stopped: "no transistors found in .subckt plarvo_ring",
  so noise_low gave no value. Cause: the post read the ring's devices from the ring's own subcircuit and
  their shares under xc.xring. Fix: the post reads the flat core first and finds the ring's devices there
  by their nets (xring_dmid, xring_dsrc, xring_vbp, xring_rmid, ictl, vss, vddr; the front end's vbp and
  vdd are other nets), their shares under xc; known-answer tests with a flat core and decoys
  (tests/noise.test). tt, 1.8 V: noise_low 4.754 uVrms on the flat core.
- **Counts 1.0 to 1.5 off the VCO's phase on the core's flat extraction**, the converter on the kit's
  netlists (signoff sim of the counts bench, before the fix below): ss_1v62_0c low range +0.8 of full
  scale 54 against 52.52 half cycles, high range 0 47 against 45.96; tt high range +0.8 67 against
  68.11. The same input at tt alone in a deck of one transient gave 68: the error moves with any change
  in the run. A run that saved the converter's inner nodes (ss, +0.8) showed five of 257 clock edges
  where a flip-flop took a sample out of time (the sampler with vco at a rail for hundreds of
  nanoseconds, once the retiming flip-flop), each with ngspice's steps of 200, 400, 800 and 600 ps across
  the clock source's 2 ns ramp: the kit clkbuf_1's output, and the flip-flops' own clock inverters,
  switched inside an 800 ps step. The benches' breakpoint source (2.2 to 3.8 ns after each edge) comes
  after the ramp. Tried on single transients at the straying inputs (ss low +0.4, tt low +0.8 on the
  macro's extraction; ss low +0.8, ss high 0, tt high +0.8 on the core's), each against the same run
  with the bench's source alone (about 60 to 90 s a transient): trtol = 1 (tt right, ss 48 against
  49.28, 2.5 min), method = gear (ss right, tt and ff about half the counts: 44 against 67.4),
  reltol = 1e-4 (51 against 49.28, 2.9 min), breakpoints every 0.1 ns from 0.5 to 2.0 ns after both
  clock edges (29 of 30 counts right on the macro, one 1.28 off, 2.9 min), a PWL source of breakpoints
  every 20 or 50 ps repeated with r=0 (no better, one count 2.05 off: its repeats set no breakpoints, as
  far as the steps show). Fix: breakpoints every 40 ps from 0.8 to 2.4 ns after each rising edge of the
  clock source, from ten pulse sources (benches/fixture.spice, edge_steps; counts and gain benches): no
  step across the edge over about 21 ps, and the three straying inputs right (52 against 52.52, 46
  against 45.95, 68 against 68.07), at about 2.5 times the time of a transient (155 to 167 s against 62
  to 66 s, with other runs on the machine).
- **The macro's extraction still miscounts at ss_1v62_0c with those breakpoints** (the converter's kit
  cells extracted inside the macro, the fixture's on the kit's netlists; single transients): tt +0.8 68
  against 68.07 and ff -0.4 74 against 73.80, but ss +0.4 45 against 49.28. Without them the same
  three gave 32, 62 and 49 (x1 runs with every kit cell extracted and breakpoints every 0.1 ns: 29 of
  30 right). Replacing the converter's extracted devices' junction areas and inner capacitance by the
  kit netlists' (a scratch transform, not kept) did not help either (tt 74 against 68.1, ff 2 against
  73.8). Cause not found; open item kit_cells_extracted. Until then the channel's benches simulate the
  core's extraction with the converter on the kit's netlists, and the macro's extraction is simulated
  by its own configuration's short bench (channel_cell, a count in a wide window).
- **Magic's full DRC in the build of the levels above took 2.5 minutes (core) and 3.3 (macro) a build**
  against 28 s to draw and write the core, and a planted fault in a drawn cell rebuilds both. Fix: the
  levels above are written without it (draw::finish with check 0); their configurations' DRC runs
  Magic's full rules and the kit's KLayout deck on them.
- **Each level's configuration ran DRC and LVS of every leaf again** (plarvo_channel.toml listing the
  eight cells: 18.8 minutes on two cores, an estimated 50 to 60 core-minutes). Fix: each level's
  configuration lists that level alone, its schematic one file with every subcircuit below it
  (build/lvs/LEVEL.spice, made by the Makefile from the leaves' xschem netlists and spice/); the macro
  alone: DRC 170 s, LVS 118 s, extraction 115 s; each leaf's checks stay in its own configuration.

## plarvo_f2d drawn: the converter's row of kit cells

- **Magic's full rules: 75 errors of met3.6 (third-metal area under 0.24 um2)** at the stacks that take
  each stub onto its fourth-metal track: the via2 and via3 pads leave 0.44 x 0.44 um of third metal.
  Fix: the stack's third metal widened along the track to 0.6 x 0.44 um (layout/plarvo_f2d.tcl, stub).
- **A vdd stub from the rail over a tap cell came within 0.14 um of the clock's stub** (the script's own
  second-metal check stopped it: the clkinv_1's input pin stands 0.2 um from the tap's edge). Fix: each
  tap's vdd stub moves along the rail, up to 0.5 um, to the first place clear of the pins' stubs.
- **The extracted converter miscounts in its own row, f2d_count (open).** A 470 kHz square on vco
  through a kit buf_1, 128 cycles of the 2 MHz clock through clkbuf_1, 2 f T = 60.2: every kit cell
  extracted, 31 at tt, 61 at ss_1v62_0c, 15 at ff_1v98_70c (signoff run, the layout as committed); the
  fixture's three kit cells on the kit's netlists and the converter extracted, 54, 61 and 55; the
  schematic 61, 62 and 61. The figures move with the wiring: with the first order of the tracks (76.1
  against 76.3 fF of wiring) they were 33, 61, 30 and 61, 61, 64. There, at ff with the converter
  extracted, the retiming flip-flop took the new sample at 33 of 155 clock edges, and q0 had already
  fallen while clk stood at 0.82 V, between two time points 0.4 ns apart (56 at a 1 ns step limit). The
  benches' breakpoint source puts its points 2.2 to 3.8 ns after each clock source edge, after the
  source's 2 ns ramp, while the buffered clock switches during the ramp (clk crosses half the supply
  about 1.3 ns after the source starts, tt). Run by hand, the same decks with a second source of
  breakpoints every 0.1 ns from 0.5 to 1.9 ns after each source edge (driving only its own resistor):
  61 at tt, ss_1v62_0c and ff_1v98_70c with every kit cell extracted (both track orders), 61 on the
  schematic at ss_1v62_0c. Cause, as far as these runs go: ngspice's step across the clock edge, not
  the layout (LVS matches; the count with those breakpoints is right). Not yet changed: the row keeps
  the benches' breakpoint source (pending row plarvo_f2d:spec:f2d_count); the source of the channel's
  benches belongs to the open item kit_cells_extracted.
- **Same-net stacks 0.66 um apart on one track broke met3.2** (a trial row with three more kit cells,
  not committed: 2 errors). Fix: such stacks' third-metal pads joined into one shape.

## The decimator's flow (dec_flow)

- **The converter's delays 90 ps off, and then no delay at all** (benches/dec_flow_y.sp, first cut, ss,
  1.62 V, 0 C). With ngspice's default tolerances and a 0.2 ns step limit, y's delay came out 0.59 ns
  (rise) and 0.49 ns (fall) against 0.506 and 0.399 ns with a 20 ps limit; with 1 ns and 5 ns limits the
  script found y changing "500 ns after clk's falling edge" and refused the run. Cause: ngspice took two
  points on each edge of clk (about 0.2 ns long behind the kit clkbuf_1), so the interpolated 50 %
  crossings were off by tens of picoseconds, and by a whole step at the coarser limits. Fix: reltol =
  1e-4 and trtol = 1 with a 1 ns limit: within 2 ps of the 20 ps run (0.505 and 0.397 ns) in 24 s a run
  against 245 s. The script's checks (y after a falling edge, within half a period, once an edge) are
  what caught the coarse runs.
- **A timing read that would have passed wires unseen.** The first per-corner timing of the routed block
  reported 64 drivers without parasitics in the SPEF; all were outputs that drive nothing (the adders'
  unused SUM and COUT, the clock tree's dummy loads), so the figures stood. flow/sta.tcl now counts the
  unannotated drivers that drive a pin or a port, and the script fails on any.

## Model and gain benches

- **The gain bench gave no value at ss_1v62_0c** (the CI run at 7f5c6ae: "time 7.45e-5 outside the
  VCO's crossings"). Cause: the run ended at 76 us, 150 cycles after en, and the window's last phase point
  lies at the third-last clock edge (74.5 us); at ss the VCO's period at -0.4 of full scale is about
  3 us, so its last rising crossing could fall before that point, and the phase there can't be
  interpolated. Fix: the run goes on to 82 us and the window is the last 128 clock edges before 76 us,
  as before (benches/gain.sp, scripts/model.tcl); gain_err_pct at ss_1v62_0c then -0.02 and +0.12 %
  (signoff sim), with known-answer tests of the window (tests/gain.test).
- **A circuit fault for the model bench that stopped the ring.** The range switch of plarvo_gm wired
  across the pair's sources (schematic and layout script patched together, R_l's two units left
  hanging): at tt the low range's fit found no VCO crossing after 8 us (the control current went past
  what the mirror and ring take), so the model bench gave no figure rather than a low SNDR (scratch run,
  tt, 1.8 V). Not kept as the planted fault.
- **Circuit slips that moved the model's SNDR too little to be a fault.** Scratch runs of the model
  bench (signoff sim, at 7f5c6ae with each slip patched into a copy): in the core's netlist, the
  mirror's cascode gate on vbp gave sndr_low_db 69.8 dB at tt (70.2 clean); the mirror's I_0 gate on
  vbc 49.8 dB at tt and 57.3 at ss_1v62_0c; the transconductor's tails gated from vbc 52.4 and 58.3;
  the mirror's cascode gate on vss (the mirror off) 50.0 at tt. The last three raised the noise
  estimate six to ten times at tt, which a 25 mV tone at 70 dB absorbs down to about 50 dB, and less at
  ss_1v62_0c; none fell under 48 dB at any corner run. The transconductor's tails ten times too narrow (schematic and layout script) left
  60 to 66 dB: the pair stays degenerated. Kept: the tails a hundred times too narrow
  (tests/faults/gm_tail_width.patch), where the pair limits at its tail current (46.2 to 47.8 dB at
  the three locked corners).

## The decimator's benches (dec_bench, dec_reset)

- **The reset test read unknown outputs at the first clock edge in reset** (dout and valid x at 250 ns,
  first run of dec_reset). Cause: rst_n set to 0 in its declaration makes no falling edge, so the
  decimator's asynchronous reset acted only at the first rising clock edge, and the check at that edge
  read the registers' power-up x. Fix: rst_n unknown at power-up and asserted at 1 ns, as a reset pin
  driven low after power-up.
- **Three slips that dec_bench alone could not break.** A 20-bit word passed every word: R^2 =
  1,000,000 < 2^20, so 20-bit wrap-around holds, and the 21st bit is the spare that the RTL's comment
  names. The gate releasing after two clocks, and z2 left out of the reset, change only the two words
  that the bench skips after reset. Fix: the planted logic fault is the first comb's delay taken from
  the first integrator (768 of 768 words fail); the other two are caught by dec_reset (the gate after two
  clocks: 218421 unknown output bits; z2 not reset: 21000, the first word after power-up unknown, and
  the first word after the mid-run reset differs from the first release's).

## Model and logic: the SNDR of the decimated words

- **Slow drift counted as noise** (scripts/sndr.tcl, first draft: mean removed, Hann window, bins 2 to
  500). A ramp as large as the tone across the 2 s record measured 27 dB on a record of 73 dB; a
  0.05 Hz drift as large as the tone spilled at -41 dBc. Cause: Hann's main lobe spans 2 bins either
  side and the band starts at bin 2, and a ramp leaks as 1/k^3. Fix: a cubic in time, fitted together
  with the tone's cosine and sine, taken from the record before the window (ramp gone, 0.05 Hz at
  -92 dBc; a 1 Hz sine at the band's edge then counts at 0.65 to 0.92 of its power).
- **A drift test 0.15 dB off with the script right.** The drifted record was compared with the plain
  record's answer, but rounding to integers gave each record its own noise. Fix: each record's answer
  from its own words less its ideal signal.

## Layout: the core drawn in Magic and signed off extracted

### Drawing steps and plarvo_bias

- **No port made of a label.** Magic's `port make` returned an error with no message when called from a
  procedure inside a Tcl namespace (the same call from a global procedure worked). Fix: draw::port runs
  it at the global level.
- **Via1 short of first and second metal in one direction** (152 errors on the bias cell). Cause:
  Magic's via1 contact type holds the least enclosure on every side, and the rule wants 0.085 um in one
  direction. Fix: the via's metals 0.03 um larger on every side (0.06 um at via2).
- **Two risers of different nets on one x.** A device with one drain stripe had its drain riser and
  its gate riser at the same x: their third-metal stubs overlapped and joined two nets, which Magic's
  DRC does not see (one shape). Fix: each device's risers stand apart, the first terminal's at its bar's
  left end, the second's at the right end, the gate's a quarter along.
- **A gate via's pad 0.13 um from a drain stripe.** Cause: on a thin gate bar the via pad grew down
  towards the stripes. Fix: the pad sits on the bar's lower edge and grows up.
- **The bias resistor extracted as res_generic_po.** The GDS had no RPM layer. Cause: Magic 8.3.629
  leaves the precision resistor's RPM out of a GDS written after a DRC check or an earlier GDS write in
  the same session (a cell written twice: the first file had it, the second not). Fix: draw::finish
  writes the GDS first, then checks DRC.
- **The noise bench failed on the drawn bias cell:** it read device currents and noise shares by
  instance name, and an extraction numbers its devices (one a finger). Fix: the ring's power from a
  supply pin of its own on plarvo_core (vddr), and the shares of the ring's control diode, replica and
  pfet diode found by the nets they join, in a post (scripts/noise.tcl).
- **A bias-diode fault that stopped the ring.** The planned circuit fault, the bias diode at minimum
  length (0.35 um for pfet_01v8_lvt; the generator raises 0.15 to it), moves vbp so far that I_0 and the
  tails nearly stop and the ring does not start: the noise bench gives no value, which is no catch. The
  circuit fault moved to the mirror (its bottom devices with a dropped zero in L), which keeps the
  channel running and raises noise_low to 13.5 to 13.8 uVrms at tt on the schematic.

### plarvo_buf

- **met1.2 and met2.2 spacing, 12 errors:** on the 0.15 um devices the two stripes stand 0.44 um apart
  and are too short to set their vias at different heights. Fix: the vias' pads get their extra
  0.03 um only along the stripe (draw::stripevia, which the transconductor's inverter already used), and
  each stripe is taken out sideways on second metal to its riser.
- **LVS: vdd shorted to vss and to a.** The rails' risers stood at the middle of the first devices'
  guard rings, the x of those devices' gate risers. Fix: the rails rise in the gap after their first
  device; every riser is now checked against the others (draw::riseto).

### plarvo_gm

- **Two risers of different nets on one x (s1 against vdd).** Both rows reach the shared tracks in one
  channel. Fix: the script refuses a clashing riser; the pair's risers, drawn last, move along their long
  bars in steps of 2 % until clear.
- **Riser clashes at the range switch** (vss against rngb, m1 against rng): devices about 2 um wide leave
  no room for three risers, and risers of neighbouring devices met in 3 um gaps. Fix: source and drain
  taken out sideways on second metal (0.7 um out), the gate on a first-metal bar to a riser 1.5 um out,
  with 4 um gaps.
- **Latch-up rule LU.3, 50 errors in Magic's full rules** (p-diffusion more than 15 um from an n-tap):
  fingers of 90 to 140 um in wide units leave the middle of the diffusion far from the guard ring's taps
  (the kit's KLayout deck has no latch-up rule; the generator only warns). Fix: units at most 5 fingers
  wide at L = 4 um (one finger at L = 14 um).
- **Minimum first-metal area (met1.6), 9 errors:** a lone top gate contact on a one-finger device is
  0.29 x 0.23 um. Fix: widened by 0.2 um on each side along the row.

### plarvo_mirror

- **Latch-up rule LU.2, 24 errors** (n-diffusion more than 15 um from a p-tap) with units of two 140/15
  fingers: the shared diffusion of two L = 15 um fingers lies over 15 um from the guard ring's taps. Fix:
  one finger a guard ring (about 3 um more a finger pair).
- **The bench's sweep failed** (`RHS "20e-6 - i-sweep" invalid`): ngspice reads the hyphen in a current
  source's sweep vector name as a minus. Fix: the swept values rebuilt from a vector of their own.
- **A planted fault that could not be drawn.** The mirror's bottom devices at L = 1.5 um (a dropped zero)
  raise noise_low to 13.5 to 13.8 uVrms on the schematic, but the cell script's rows of risers do not fit
  units 13.5 um narrower: risers of different nets met even after the riser search (added then: a riser
  that would meet another net's moves along its bar to the first clear place; the drawing at L = 15 um is
  unchanged by it). The circuit fault went to the core's netlist instead (the range pin tied to vdd,
  noise_low 40 to 55 uVrms).

### plarvo_ring

- **Latch-up rule LU.2 on the control diode** drawn as 5 fingers of 90/20 in one guard ring: the inner
  stripes lie over 20 um from any tap. Fix: each finger a device in its own guard ring.
- **draw::dev failed on the MIM** (no front-end layers to place it by). Fix: draw::mim places a MIM by its
  bottom plate.
- **draw::mosterms found no stripes on W = 0.42 um devices** (their stripes are not twice as tall as
  wide). Fix: draw::mosterms1.
- **No free x for a riser:** risers of the upper and lower rows crowded one x in the band. Fix: risers
  checked by x and height, those with the least room placed first; short gate contacts get a 4 um bar;
  devices reordered; vss and vdd tracks on both sides of the band.
- **met1.2 / met2.2 spacing:** the vias on the two stripes of a 0.15 um device sat at one height, 0.12 um
  apart. Fix: the right stripe's via 0.5 um higher.
- **met1.6 minimum area** on the short devices' unconnected bottom gate contacts. Fix: no bottom contacts.
- **met3.3d and capm.11:** a via3 under the MIM's top-plate tab 0.36 um from the bottom plate (the rules
  want 0.4 um from wide third metal, 1.34 um from capm). Fix: via moved 1.4 um below the plate.
- **met4.4a minimum area:** lone via pads where two tracks were not drawn. Fix: tracks drawn.
- **LVS: one nfet and one pfet too many on ph5:** the schematic has dummy gates on stages 1 to 4 only
  (ph5 drives plarvo_buf). Fix: stage 5 draws none.
- **The first drawing ran at 397 kHz at tt** (phase wiring 78 to 97 fF): 90 um risers from switches on
  the lower row's floor, and phase tracks side by side. Fix: switches raised under the band, phase tracks
  apart: 54 to 61 fF, 428 kHz.
- **f0 11 % under the schematic's once drawn** (ring alone at 4.5 uA: 428 against 480 kHz at tt, 327.5
  to 336.1 kHz at ss_1v62_0c, under the plan's 350). Cause: the drawn phase wiring, about 60 fF a phase
  (of which about 19.5 fF is Magic's third-to-fourth-metal plate capacitance across the MIM). Fix: MIM
  14 x 14 um (13.8 um overshot to 654.7 kHz in the core at ff_1v98_70c, 1.62 V): the core's f0 356.2 to
  363.1 kHz at ss_1v62_0c and 625.3 to 638.3 kHz at ff_1v98_70c (noise bench, extracted core).

### Sign-off of the drawn core

- **Counts about half of 2 f T with the kit's cells extracted: numerical, not the circuit; open** (the
  core and converter without estimated wire loads, char/kit_extracted.toml, bench counts at tt, low
  range: 26, 28, 30, ... against the VCO's 51.19, 55.69, 60.23 half cycles; the phase check failed the
  run). Probe runs of the same deck (scratch, 17 to 40 us, the converter's q0, qn, qp and the sampler's
  inner nodes saved): at tt 10 of 56 clock edges went wrong, at ff_1v98_70c 3 of 56, each a flip-flop
  (mostly the retiming or previous-sample one) holding a value its input never had at the edge, none
  near a VCO edge (59 to 350 ns away). At a failing edge the sampler's slave latch flipped 0.3 ns before
  its clock moved (clock at -0.01 V, the clock buffer's input ramp under way), and the retiming flip-flop
  took the new value: a solution that no circuit gives. The timing hypothesis does not hold: at a 0.1 ns
  step limit (12 to 17 us, 10 edges a corner, none wrong at tt, ss_1v62_0c and ff_1v98_70c) the clock
  through the extracted clkbuf_1 rises in 311 / 417 / 288 ps (10 to 90 %) and falls in 186 / 192 / 205
  ps, and each flip-flop's output moves 366 to 428 / 629 to 664 / 241 to 279 ps after the clock's
  mid-point, so the chain does not race and clkinv/dfxtp clocking does not overlap. Cause: ngspice's steps of 0.3
  to 0.6 ns over the clock buffer's input ramp, before the bench's breakpoints (2.2 to 3.8 ns after each
  ramp's start), across which an extracted latch's sub-fF nodes let Newton land in the other state.
  Tried, none kept: gear integration (tt, 1 wrong edge of 10); breakpoints 0.6 to 2.2 ns after the
  ramp's start (tt, 1 of 10); chgtol 1e-18 (tt 51, 55 right; ff_1v98_70c, high range, 72 and 66 against
  75.1 and 81.6; 2.5 to 3 times the run time); breakpoints every 0.1 ns from 0.2 to 3.3 ns after each
  ramp's start (probe at ff_1v98_70c: 56 edges right; full bench: ff_1v98_70c high range all five within
  one, tt low range 67 against 69.22 at +0.8 of full scale; 16.3 and 16.5 minutes a run against 5.7 with
  the bench's own breakpoints on the same netlists, beyond the issue's budget of 1.3 times). The kit's
  cells stay on the kit's netlists (open item kit_cells_extracted).

- **Counts about half of 2 f T with the kit's cells extracted** (tt: 25 to 45 against 52 to 71;
  ff_1v98_70c falling by 8 counts between inputs). The kit's cells had been put on signoff's extraction
  of the kit's layouts (junction areas and wiring, which the kit's netlists lack). The converter alone
  gives the right count (60 for an ideal 470 kHz square wave) with an ideal clock of 0.3 to 2 ns edges,
  and the wrong one (40, and 32 at a 1 ns step limit) when the same clock comes through the extracted
  clkbuf_1: the retiming flip-flop then takes its input at the falling clock edge. Cause not found.
  Fix for now: the kit's cells back on the kit's netlists (open item kit_cells_extracted).

- **Transient benches three to four times slower on the extraction** (fit 2.9 minutes a run with the
  transconductor and mirror drawn, against 0.65 to 0.94): the extraction writes one device a finger (329
  transistors and resistors against the schematic's 111). Fix: the netlist simulated has each group of
  parallel fingers merged into one device (scripts/merge.tcl; the ring alone gives the same f0 to six
  digits, 428.337 kHz, merged or not), which the sign-off matches against the schematic.

## Corner work: the channel over the whole supply and temperature range

Block runs on block decks (benches/ring_fit.sp, gm_alone.sp, frontend_ic.sp: the block alone with ideal
bench sources at its ports) and core benches, at the locked corners and the crossings of char/crossings.toml.

### plarvo_ring

- **D1: the high-range SDR fell when hot.** The ring alone (ring_fit, first cut) gave 61.5 dB at 0 C,
  76.7 at 27 C and 46.7 at 70 C at tt and 1.8 V, and 41.4 dB at 70 C and 1.62 V (normalised k2 +0.087);
  with MRL shorted it still had k2 +0.060 there, so the bow was the ring's own, not the cancellation's.
  Cause: the swing h - f followed vdd (kh was referred to vdd) while the switch thresholds fall when hot;
  hot, they added up to less than the swing, both switches of a stage conducted at once and each edge
  waited for the other switch to release. Fix: both clamps gated on kp, so the swing is two clamp
  thresholds and not a share of vdd (supply dependence of f0 at tt, 70 C from 38 % to 7 %); clamps ten
  times the switches, so the two switches are never on together (k2 a uniform -0.026 to -0.035 at ss,
  0 C, tt and tt, 70 C at both ends); a res_high_po of 0.58 k in the control diode's source (RL, in place
  of the triode MRL on vdd) cancels that bow. Left: the cancellation does not track process; the ring
  alone spreads from k2 +0.014 (ss_1v62_0c, 56.8 dB) to -0.018 (ff_1v98_70c, 54.2 dB).
- **D2: the ring nearly stalled at sf, 0 C, 1.62 V** (first cut: no frequency, 2.3 us rising edges). From
  the device currents: the header and its node were fine (h at 1.19 V, 0.42 V of headroom); the pfet_01v8
  switch MPA (1/0.15, 0.43 V of reverse body bias) passed 0.27 falling to 0.07 uA of the header's 0.92 uA
  at V_SG 0.85 V, and the rest stayed in the clamp. Fix: pfet_01v8_lvt switches: 422 kHz, 63.6 dB there.
- **lvt pmos switch alone, clamps as they were:** D2 fixed, but tt, 70 C ran at 663 and 479 kHz at the two
  supply ends with k2 +0.07: the swing still followed vdd and the switches overlapped when hot. Fix: the
  clamps on kp and ten times wider (above).
- **lvt switches 1 um wide:** fs, 70 C, 1.62 V ran at 339 kHz and gave no frequency at x = -0.2: the low
  level stuck at 0.37 V against f at 0.26 V, the switch not carrying the footer current at a V_GS equal to
  the swing (0.68 V). Fix: 4 um switches (548 kHz).
- **Control diode, replica and footers three times wide with RL 1.2 k:** k2 overshot (+0.031 at tt,
  +0.055 at ss) and the ring drew 15.3 uA. Fix: RL 0.58 k.
- **kp from an nfet diode on a poly level (the low level proportional to I_c):** k3 -0.045 at ss and sf,
  0 C; fs, 70 C ran at 330 kHz with k2 -0.19. Dropped.
- **Switch and clamp bodies tied to h:** no oscillation at fs, 70 C: h (0.79 V) fell under kp (0.80 V),
  because the wide lvt clamp needs almost no V_SG at fast pfets and 70 C. Dropped.
- **Shorter devices on ictl for start-up (control diode, replica, footers 2 x 10 in place of 2 x 20,
  same W):** start-up 23.5 us in place of 29.3 at sf, 0 C, 1.62 V and V(ictl) 30 mV lower, but the ring
  alone fell to 52.9 dB at ss_1v62_0c (k2 +0.022) with 54.6 at ff_1v98_70c: the wider process spread of
  the bow costs the SDR row's margin to buy a start-up margin that the row already has. Not taken.
- **D7, the ringing on vco:** the startup bench at ss_1v62_0c and 1.62 V gives 55 mV above the rail and
  26 mV under it at a 10 ns step limit, 62 and 62 mV at 1 ns: not numerical; the kit inverter's
  gate-drain coupling at the buffer's output, harmless at the sampler's input.

### plarvo_mirror, plarvo_bias

- **D4, ip side: V(ip) 0.631 V against the pair's source at 0.734 V** (fs, 70 C, 1.62 V; the pair's
  margins 0.040 V on the ip side and 0.034 V on the ictl side; fit 38.6 dB, k_d3 -0.156). Cause: bottom
  stacks at W/L 15 (V_ov about 0.1 V) give V_GS 0.61 to 0.67 V over the corners. Fix: 1680/(2 x 15),
  W/L 56 in moderate inversion: V(ip) 0.548 V there and 69 to 83 mV lower at every corner; the ip side's
  margin 0.120 V.
- **Bottoms 2400/(2 x 20), to keep the plan's L_eff of 40 um:** V(ip) 0.544 V and 2.97 uVrms, but the
  start-up took 30.9 us at tt (12.1 before): ip charges four times 48000 um2 of gate at I_T, about
  0.05 V/us. Fix: L_eff 30 at the same W/L (50400 um2 a stack): 16.6 us and 3.80 uVrms at tt, 4.29 at
  ss_1v62_0c (budget 4.5). 1800/40 left 3 mV of the window at fs, 70 C.
- **Cascodes widened with their bias device MC1, the triode MC2 left at 1.5/20:** V(na) rose to 0.29 V
  and the output compliance stayed at 0.43 V at fs, 70 C: a lower vbc gives MC2 less gate drive. Fix:
  MC2 2.2/20: V(na) 0.19 to 0.23 V, compliance 0.37 V or less.
- **Open, numerical, in the first cut too:** node na (between MCI and MI1) drifts smoothly to 4.8 V at
  10 to 11 us in the tt start-up transient (7.6 V at 8 us in the first cut) while MCI and MI1 are both
  off, which is not physical, and pulls vbc down by 0.17 V through MCI's gate capacitance.

### plarvo_gm

- **D3: range ratio 9.613 at sf, 0 C, 1.62 V, 5.0 % under typical (10.118).** Cause: the tails' output
  resistance (2 to 3 M, lower near the edge of saturation) shunts R_h, and their V_SD follows the supply;
  ideal 20 uA tails gave 10.98 (gm_alone). Fix: a cascode on each tail, gate at vbp, and R_h back to 20
  units: 9.78 to 10.08 over the corners and crossings against 9.94 at tt.
- **The transconductor alone 51.8 dB at sf, 0 C, 1.62 V with review R3's margin met (0.198 V), 56.0 dB at
  ss_1v62_0c (0.237 V).** Cause: the tails' soft saturation; ideal tails gave 88.8 dB, so a 0.2 V margin
  is not enough for a 60 dB share. Fix: the cascodes (61.8 and 68.5 dB).
- **Cascode 400/1 at vbp with its well at vdd:** 55.5 dB at sf, 0 C, 1.62 V, ratio 9.90, the tail at
  V_dsat + 0.015 V: the cascode's body effect raised its V_SG. Fix: cascode wells on their own sources.
- **Cascodes from 400/0.5 to 2000/4 with the L = 2 pair:** at most 59.4 dB at sf, 0 C, 1.62 V (64.8 dB at
  1.66 V, 70.8 at 1.70 V): the stack had 0.34 V. Fix: the pair at L = 4, whose V_SG moves 9 mV less from
  sf, 0 C to fs, 70 C: 60.7 dB.
- **Pair at L = 1:** 61.8 dB at sf, 0 C, but only 0.101 V of pair margin at fs, 70 C with 0.55 V drains
  (50 dB at 0.62 V). Dropped.
- **Pair at L = 4, W/L 1200:** g_m 391 uS, u = 0.104. Fix: W/L 1400 and every resistor unit 48.5 um long:
  u = 0.0997, G_m 35.5 uS.

### Benches

- **counts_phase closed: each count checked against the VCO's phase.** The counts bench's post now reads
  the VCO node too and fails the run where a count lies more than one from the VCO's phase over the
  counted span (scripts/count.tcl, count::measure, shared with the gain bench). The phase is taken in
  half cycles, from the crossings of both directions: from the rising crossings alone, twice the phase
  of an exact converter can miss its count by up to 1 + |2 duty - 1| (1.14 at the 57/43 % duty cycle
  seen at ss_1v62_0c), which a check within one count would fail. The run goes on to 131 us, the
  window still the last 128 clock edges before 128 us, so that the VCO crosses after the span's end
  (about 1.5 us before 128 us) at the slowest corner (ss_1v62_0c, -0.8 of full scale: about 1.6 us a
  half period). On the netlists without
  estimated wire loads and the kit's cells on their netlists, every count lay within one of its phase
  at tt, ss_1v62_0c and ff_1v98_70c in both ranges with the bench's simulation unchanged (largest
  offset 0.86, tt, high range, +0.4 of full scale: 64 against 64.858; the tt runs ended at 128 us).
- **The counts of the changed channel stray from the VCO's phase by up to 2 counts, at every step limit
  tried; open.** tt, high range: 52, 57, 62, 64, 71 (least step 2). At +0.4 of full scale the VCO's
  interpolated frequency over the counted window gives 65.7 counts (2 f T); the bench's 20 ns limit
  counted 64, a 5 ns limit 67, 1 ns 66. At ss_1v62_0c, high range, -0.4: 43.6 from the VCO in both a 20 ns
  and a 1 ns run (340.7 and 340.5 kHz); 20 ns counted 43, 1 ns 45, with one edge where the retiming
  flip-flop took the wrong value. Cause: numerical, at samples that land on a VCO edge, where the kit
  flip-flops resolve from near their metastable point; the first cut's fix (breakpoints after each
  clock edge) does not cover every such case with the changed ring, and a 1 ns limit does not either.
  Breakpoints every 0.2 ns for 4 ns after each clock ramp counted 66 at tt, +0.4, but 75 at
  ff_1v98_70c, high range, -0.4, between 72 and 84: dropped. The count rows keep their margin (least
  steps 2 to 7 against 1); a check of each count against the VCO's phase, as the gain bench will make it
  (review R5), is listed in signoff/pending (counts_phase).
- **The fit bench took 3 minutes a corner,** most of it in nine supply ramps and start-ups that the
  startup bench already covers. Fix: each run from the operating point with the ring held, en at 1 us.
  Measured from 3 us after en, k_d3 came out 5 % low (tt, 70 C, 1.62 V, first cut): the running ring's
  average current moves the bias and control nodes for a few microseconds. From 7 us after en, windows
  that start 5, 7, 9 and 15 us after en agree within 0.005 dB and k_d3 within 0.5 %: 24 us a run.
- **The converter's samples to discard, first run:** at tt and 1.98 V the startup bench's bitstream held
  a whole VCO period with no change now and then (runs of 1 0 0 0 1 where the VCO changes every 0.90 or
  1.19 us), at 10 ns and at 2 ns step limits, with the simulator breakpoints of the counts bench; at 1 ns
  it follows the VCO. Cause: numerical, the kit flip-flops mis-resolved (as in section "Benches" below).
  Fix: the figure comes from a run at a 1 ns step limit (bench startup_samples, outside CI); the startup
  row, which times the VCO, keeps 10 ns.
- **The samples to discard never settled at ss_1v62_0c (82 of 91):** a settled count error keeps a band
  1.16 counts wide there (the VCO's duty cycle 57/43 %, which the XOR converter's two edges count), so no
  sample was within one count of every later one. Fix: the count is held within one count of the settled
  mean (scripts/count.tcl discard).

## Sign-off runs

- **No run of the count, start-up and fit benches started at ss_1v62_0c** (make test at commit 44357f4:
  "Transient op failed, timestep too small"; with uic, "timestep too small" at the first point), while tt
  and ff_1v98_70c ran. Cause: with the supply at 0 V, the ring's clamp-bias device MIH, one nfet_01v8 of
  W/L = 0.42/20 at the kit's bin corner, left ngspice with no initial point at ss and 0 C; scratch runs
  that replaced one part at a time found it (a supply that starts at 0.3 V also ran). W = 0.5 um, L =
  16 um, or two 0.42/10 in series all start. Fix: MIH as two 0.42/10 devices in series (the same W/L).

## plarvo_ring, plarvo_buf (first cut)

Block runs on scratch decks with an ideal current into ictl (bench only), at tt unless named.

- **Header and footer drains left to fall to the rails; starving devices long 1:1 copies.** b2 (half the
  normalised second-order term of f(I_c) over 3.6 to 5.4 uA) +1.6e-2, and f at 1.1 to 1.9 MHz. Cause:
  an idle starving device's drain collapses to the rail and its channel charge dumps into the output at
  every edge. Short starving devices fixed the bow (b2 -2e-4) but with about 200 times the flicker. Fix:
  starving devices at a fifth of I_c each, long, with source-follower clamps that hold the idle drains
  (footer side about 0.27 V, header side about 1.40 V), so they never leave saturation.
- **Switches at the rails, starving devices at the output:** b2 -1.1e-2 to -2.1e-2. Dropped.
- **A long diode mirrored into short footers:** b2 of the mirror ratio alone +1e-2 (L = 2 um) and
  +5.9e-3 (L = 4 um). Dropped.
- **Clamp gates on ictl and vbp:** the footer side sat at 0.12 V, near triode; b2 swung from -7.7e-3 to
  +3.7e-3 with the switch size, -6.7e-3 at ss and +1.4e-2 at ff. Fix: clamp biases of their own (kp, kh)
  that do not follow I_c.
- **A restoring inverter pair inside each stage:** b2 -3.8e-3 (its few-ns delay acts as a fixed delay).
- **Clamp gates cross-coupled, wider headers:** b2 -2.1e-2 (the swing grew 14 % across the range).
- **Clamp levels independent of I_c:** b2 -2.4e-3, the stages' own bow (the switch thresholds move with
  ln I). Fix: a 0.3 k degeneration (MRL, nfet 7/0.5 on vdd) under the control diode, so the starving
  current grows slightly faster than I_c: b2 +7e-5, b3 +1.35e-4.
- **Header clamp bias referred to vss:** at ss, 1.62 V the header kept 0.125 V. Fix: kh referred to vdd.
- **Replica pfet diode and headers at L = 20 um:** vbp still settling when en rose, and the phases rose
  together instead of starting from the held state. Fix: L = 10 um, and en raised after the bias
  settles.
- **Control diode at 40/8:** 6.0 uVrms input-referred from its flicker alone. Fix: two 150/20 in series
  (L = 40 um): 1.28 uVrms.
- **Deviation from the plan, kept:** the phases swing between the clamp levels (0.27 to 1.40 V at tt,
  0.27 to 1.25 V at ss and 1.62 V, 0.26 to 1.57 V at ff and 1.98 V), not rail to rail as the plan's
  voltage-window table has it; plarvo_buf restores ph5 to the rails. The ring draws 13.8 uA running at
  4.5 uA (clamps and their bias included) against the plan's 9 uA; the supply row still holds at tt
  (README, results).
- **Start-up from the DC point with en = 1 (review R8, recorded run):** all phases sit at 0.840 V; the
  ring leaves the point by 10 mV at 6.2 us, by 0.5 V at 7.1 us and has full swing by about 10 us, on
  numerical imbalance alone. The benches start it from en instead.

## Benches

- **Counts of the whole channel 53, 60, 62, 67, 68 at tt in the low range** (min_step 1, where steps of
  about 5 were due): the ring ran at 589 kHz at +0.8 of full scale (75 counts due), but y held runs of
  four zeros. Cause: numerical, not the circuit. With the transient's step limit at 20 ns, ngspice
  mis-resolved the retiming and previous-sample flip-flops just after some clock edges (a same-edge
  shift from one kit flip-flop to the next). A scratch deck of the converter alone, with an ideal VCO
  square wave, gave the wrong bitstream at tt with limits of 10 and 20 ns and at ss with 5 ns, and the
  same bitstream as a 1 ns limit with 2 ns at tt, ss and ff, 3 ns at ss and ff, and 5 ns at tt and ff.
  Tighter tolerances at a 20 ns limit (reltol 1e-4 and trtol 1 at tt, chgtol 1e-16 at tt, ss and ff),
  trapezoid damping (xmu 0.45, 0.49 at tt, ss and ff) and gear integration at tt did not help. Fix: the
  count and start-up benches add breakpoints 0.2 to 1.8 ns after each clock ramp ends (a pulse source
  on its own resistor); with them a 20 ns limit gives the 1 ns bitstream at tt, ss and ff, at half the
  cost of a 2 ns limit (19 s against 39 s for 20 us of one channel).
- **Counts bench over 18 minutes, fit bench over 7 minutes, with five and nine copies of the circuit in
  one transient.** Cause: every clock and VCO edge of any copy sets the step for all copies, so the cost
  grows faster than the number of copies. Fix: one copy, simulated once per DC input (alter between
  transients): 4.7 minutes for the five counts runs and 2.9 minutes for the nine fit runs at tt, both
  with an exploratory ring and before the breakpoints above were added. count.tcl (each) and fit.tcl (-waves)
  take one file a run.

## plarvo_gm, plarvo_mirror, plarvo_bias (first cut)

- **ip window missed at ff, 70 C, 1.62 V.** Mirror bottom devices three L = 20 um in series, W = 360 um
  (V_GS 0.70 V): ip window -0.037 V. Cause: V_ov about 0.2 V with a high V_TN leaves too little room
  under the pair's source. Fix: two L = 20 um in series, W = 600 um (V_ov about 0.1 V, V_GS 0.62 V): window
  +0.041 V there, at about 1 uVrms more mirror flicker (mirror 3.9 uVrms, budget 4.5). At the fs skew,
  70 C, the window is still -0.022 V: open, listed under crossings in signoff/pending.
- **G_m 30.8 uS with R_l = 50 k.** Cause: with the pair's wells at vdd (review R2) the body effect
  multiplies the degeneration, i = v_id / ((1 + eta) R + 2/g_m), eta = g_mb/g_m = 0.19. Fix: the physical
  R_l is 41.7 k so that (1 + eta) R_l = 49.6 k, G_m = 36.2 uS, u = 0.10 as planned.
- **Range ratio 9.38 with R_h of 20 units.** Cause: the tails' output resistance (about 3 M each) shunts
  R_h. Fix: 22 units (21 gave 9.73): ratio 10.11 at tt.
- **Pair g_m 320 to 350 uS at W/L 200 to 300,** so u above 0.1. Fix: W/L = 1200 at L = 2 um (g_m 399 uS);
  L = 2 um keeps more V_SG than L = 0.5 um at the same g_m, which helps the ip window.
- **Mirror bottom stack at V_DS 0.198 V, about its V_dsat,** with the vbc branch's triode device at
  W/L = 2/20. Fix: W = 1.5 um: V_DS 0.24 V, 0.13 V over V_dsat.
- **Input noise 13.2 uVrms with a small bias sink.** A kit sink of W/L = 16/8 added 7.3 uVrms, because
  I_ref noise reaches I_0 almost one to one (second review of the plan, case 2). Fix: an interface
  requirement on I_ref noise (at most 10 ppm rms from 1 Hz to 250 Hz) that the noise bench adds as a term.
- **xschem exited non-zero on a transconductor schematic** whose two resistor rows had labels on the same
  spot, which joined two nets. Fix: the rows drawn apart.

## Measurement scripts

- **Crossing times wrong when integers came in through the library:** Tcl divided integers as integers.
  Fix: floating point forced in the interpolation.
- **A swapped clock edge could not be seen in a realistic bitstream:** y changing just after the falling
  edge reads the same from either edge over whole cycles. Fix: the known-answer record ends between a
  rising and a falling edge, so the two edges give different counts.
- **Four checks that no injected bug could break** (which periods make the final period, the unsettled
  end, an inf in a column not asked for, a duplicate column). Fix: a test case for each.
