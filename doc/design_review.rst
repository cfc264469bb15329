=====================================
Plarvo: findings of the plan's review
=====================================

The plan (Plarvo architecture) was reviewed before design work, by reviewers who had no part in it, in
one round (R1 to R13, from the design review of the Plarvo plan), and a second review of the plan added
three cases (S1 to S3). The first cut's runs at 24 corners and crossings gave the findings D1 to D8 (the
design review of the Plarvo plan, section "Review after the first cut"), and the plan changed by their
fixes was reviewed again (E1 to E3, section "The changed plan" below). This table is the project's own
record of each finding: the failing case, its severity, the fix or the reason for none, and the test or
run that covers it, with its state in this tree. "Open" means that the part that covers it is not built
yet, or that its figure is not met; each such item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by (state)
   * - R1
     - Mirror in nfet_01v8_lvt: its flicker coefficients (noib, noic) give about 7 times nfet_01v8's
       in-band flicker power; the mirror alone would reach 10 to 23 uVrms against the 10 uVrms row.
     - serious
     - No nfet_01v8_lvt in any device that carries signal current; mirror in nfet_01v8 with an
       effective L of 40 um or more; budget from the full unified flicker model.
     - noise bench: prints each device's share of the input-referred noise (run at tt; corners with
       the sign-off run).
   * - R2
     - ff, 70 C, high range, gate at 0.375 V: with the pair's wells on its sources the mirror input
       ip leaves the pair no saturation headroom.
     - serious
     - Pair n-wells at vdd (body effect counted); ip <= V_S(V_G,min) - 0.15 V; mirror V_ov about 0.2 V.
     - `make optable` (V_S, V_D, V_DS - V_dsat of every signal device); fit and counts benches at every
       corner of the sign-off run; the crossings (Crossings, pair margins; D4 below).
   * - R3
     - ss, 0 C, 1.62 V, +250 mV: a tail at V_dsat + 50 mV loses 1.7 to 2 % of its current in soft
       saturation, a cubic that takes the high-range SDR to 34 to 37 dB.
     - serious
     - Tail V_SD >= V_dsat + 0.2 V at that point; tails with V_dsat <= 0.2 V. Replaced after the first
       cut by cascoded tails (D3 below; E-review, section "The changed plan").
     - `make optable` (high range at +-250 mV); fit bench (sdr_high) at ss_1v62_0c in the sign-off run;
       the crossings' cascode margins (Crossings).
   * - R4
     - Range ratio at ff_1v98_70c with u = 0.25 moves -5.2 to -6.1 %, at ss_1v62_0c +5.5 %.
     - serious
     - u = (2/g_m)/R_l <= 0.1 (I_T = 20 uA, R_l = 50 k, R_h about 545 k); segments >= 0.69 um wide.
     - gm_ratio bench: rows range_ratio_typ, _high, _low (20 fixed-seed mismatch samples a corner) and
       the two goals.
   * - R5
     - Conversion gain from two counts over 600 cycles carries +-2 counts of 61 to 120: 1.7 to 3.3 %,
       so a perfect model could fail the 3 % row.
     - serious
     - Gains from the interpolated VCO phase (transistors) and the model's own phase; the count within
       +-1 of the phase as a check.
     - Closed. gain bench (row model_gain at every corner): both gains from the phase over the counted
       window, the bench fails when a count lies more than 1 from twice the phase; known-answer tests of
       the phase measurement (tests/gain.test). Run `make test` at 4989720: gain_err_pct -0.02 to +0.33 %,
       every count within 0.8 of twice its phase.
   * - R6
     - CPU: the model bench at 21 or more minutes a corner would take the run past its budget.
     - serious
     - Model bench of 10 minutes (one copy a range, 150 cycles); measured minutes recorded.
     - Closed. The model's figures split over two command benches with `minutes` set (model 10,
       gain 10; finding W1 of the plan's review after the first cut). Run `make test` at 4989720: model
       3.3 to 3.7 and gain 3.9 to 4.3 single-core minutes a corner; the whole run 95.8 core-minutes
       (README, section "Run time").
   * - R7
     - The budgeted 0.4 % bow gives 54 dB against the chord but 48 to 49 dB against the nine-point
       least-squares fit that the row uses.
     - serious
     - Budget the fit's coefficients: rss(A k_d2/(2 k_d1), A^2 k_d3/(4 k_d1)) <= 2.0e-3.
     - fit bench prints k_d1, k_d2, k_d3, bow and sdr_high_db at every corner.
   * - R8
     - Ring started from the DC point or a symmetric ramp rests on numerical imbalance: 27 to 55 us to
       full swing.
     - serious
     - Stage 1 is a starved NAND with en; en = 0 holds a defined state and en rising starts the ring.
     - startup bench (startup row at every corner); a run started from the DC point, recorded in
       the project's Design failures, section "plarvo_ring, plarvo_buf (first cut)".
   * - R9
     - ip drawn as I_T + i in the diagram: I_c = I_0 - 2i and the counts fall.
     - minor
     - ip is the drain of the inp-gated device (I_T - i).
     - counts bench: count_monotonic_typ (min_step positive in both ranges).
   * - R10
     - gm_ratio bench with the mirror alone as load: ictl has no DC path.
     - minor
     - Load it with the ring's control diode (ring at en = 0) and the bias cell.
     - gm_ratio bench as built.
   * - R11
     - One unknown sample on y stays in a wrap-around integrator for good.
     - minor
     - Every model register reset; integrators take 0 for the first three clocks after reset.
     - Closed. rtl/plarvo_sinc2.sv holds its integrators' input at 0 for three clocks after reset;
       dec_reset (y unknown during reset and at the first three edges after it, reset twice) and
       dec_bench. Run `make test` at 4989720: unknown_outputs 0, failures 0; the planted logic fault
       (sinc2_comb_tap) caught with 768 failed words.
   * - R12
     - Ring-jitter term at an assumed power; quantization at 500 kHz rather than the worst f0.
     - minor
     - Terms at the ring's own power and at the f0 of the corner being run.
     - noise bench prints each term.
   * - R13
     - Current-source thermal noise and the bias diode's noise (through vbp into I_0) not budgeted.
     - minor
     - Both in the budget and in the per-device table.
     - noise bench: per-device shares include them.
   * - S1
     - The start-up bench's ideal I_ref sink pulls iref below ground at t = 0, so C_vbp starts charged and
       the row can't see slow bias start-up.
     - serious
     - Benches draw I_ref through a kit nfet_01v8 mirror (bench fixture iref_sink), which can't pull iref
       below vss.
     - startup and counts benches; startup prints vsg_bias_start_v, the bias diode's V_SG at t = 0.
   * - S2
     - I_ref noise reaches the output through I_0 (0.125 V per unit of relative noise) with no limit
       stated, and the noise bench's sink is noiseless.
     - serious
     - Interface requirement: I_ref noise at most 10 ppm rms from 1 to 250 Hz (README, signal
       interface); the noise bench adds that term, from the measured transfer from iref to the input.
     - noise bench: iref_term_uvrms in its total.
   * - S3
     - Nothing times y into the decimator: with a usual input delay a hold failure passes, and on chip
       0101 can read as all ones.
     - serious
     - The converter launches y on the falling clock edge (output flip-flop clocked through a kit
       inverter): about 250 ns of setup and hold for a decimator on the rising edge.
     - Closed. dec_flow bench: the converter on transistors at ss, 1.62 V and ff, 1.98 V (0 C and
       70 C) gives y's delay from clk's falling edge, 0.135 to 0.505 ns, which constrains y in the
       decimator's stock OpenROAD flow (flow/plarvo_sinc2.sdc, -clock_fall). Run `make test` at 4989720:
       route_violations 0, setup slack 240.6 ns, hold slack 0.159 ns (5 % derate, slow and fast Liberty
       each timed alone).
   * - D1
     - The high-range SDR fell with temperature and supply: 46.6 dB at tt, 70 C, 1.8 V; 41.5 dB at 70 C,
       1.62 V at tt, ss and ff; 38.6 and 40.7 dB at fs, 70 C. Cause, from the ring alone (ring_fit): its
       swing followed vdd while its switch thresholds fall when hot, so hot both switches of a stage
       conducted at once (k2 +0.087 at tt, 70 C, 1.62 V; +0.060 with MRL shorted).
     - serious
     - Ring: both clamps gated on kp (a swing of two thresholds, not a share of vdd), clamps ten times the
       switches (a dead zone), res_high_po 0.58 k in the control diode's source in place of the triode
       MRL; the transconductor's tails cascoded (D3). At least 54.1 dB at every locked corner and supply
       end (ff_1v98_70c, 1.98 V) and 58.5 dB at every crossing.
     - fit bench: sdr_high at every locked corner and supply end; rows sdr_high_hot and sdr_high_fs_hot
       at the crossings kept (signoff/plarvo_crossings.toml); block benches ring_fit, gm_alone and
       frontend_ic (crossings configuration); Crossings.
   * - D2
     - The ring nearly stalled at sf, 0 C, 1.62 V (145 kHz, 3 us rising edges; no start-up, noise or fit
       figure). Cause: its pfet_01v8 switch, with 0.43 V of reverse body bias, passed 0.07 to 0.27 uA of
       the header's 0.92 uA at V_SG 0.85 V.
     - serious
     - pfet_01v8_lvt switches, 4/0.35 (1 um nearly stalled at fs, 70 C, 1.62 V). 423.6 kHz there, start-up
       29.3 us, noise 4.93 uVrms, SDR 58.9 dB.
     - rows startup_sf_cold, noise_low_sf_cold, sdr_high_hot (sf_0c_1v62) in
       signoff/plarvo_crossings.toml; Crossings.
   * - D3
     - The range ratio followed the supply through the tails' V_SD, whose output resistance shunts R_h:
       9.613 at sf, 0 C, 1.62 V (-5.0 % of 10.118); ideal tails gave 10.98.
     - serious
     - A cascode on each tail (pfet_01v8_lvt 2000/4 in weak inversion, gate at vbp, well on its source),
       R_h back to 20 units. Before mismatch 9.788 to 10.080 against 9.960 at tt, 1.8 V (-1.7 % to +1.2 %)
       over the locked corners, their supply ends and the crossings.
     - gm_ratio: rows range_ratio_typ, _high, _low with 20 fixed-seed samples a locked corner and the two
       goals; row range_ratio_sf_cold and its goals (signoff/plarvo_crossings.toml); Crossings.
   * - D4
     - At fs, 70 C, 1.62 V the pair left saturation at +-250 mV (margins 0.034 and 0.040 V; k_d3 -0.156):
       its drains ip and ictl sat at 0.61 to 0.64 V, its source at 0.734 V.
     - serious
     - Inside the specified chain, by sizing: mirror bottoms 1680/(2 x 15) in moderate inversion
       (V(ip) 0.548 V there), the ring's control diode three times wider (V(ictl) 0.06 V lower), the pair at
       L = 4 (W/L 1400). The pair's least margin 0.098 V there (optable). The cascoded tails change the
       plan's window rule; the changed plan was reviewed (E1 to E3).
     - optable at every crossing (Crossings, pair margin); row sdr_high_fs_hot (fs_70c, both supply ends).
   * - D5
     - f0 followed the supply: up to 23 % between 1.62 V and 1.98 V at one corner (fs, 70 C); 15 to 30 mV/V
       at the low range's input.
     - minor
     - The ring's swing no longer follows vdd (D1): f0 moved 1.1 % (fs, 70 C) to 3.3 % (sf, 70 C) between
       the supply ends on the schematic; drawn, 0.7 to 1.1 % at the locked corners (fit bench) and 0.3 to
       2.4 % at the crossings (noise bench; sf, 0 C the most), about 1 to 9 mV/V at the low range's input.
       Open against the 1 % target.
     - noise bench f0 at both supply ends of every locked corner and crossing (Crossings); open item
       f0_supply in signoff/pending.
   * - D6
     - f0 at zero input spanned 349 to 752 kHz against the plan's 350 to 650 kHz.
     - minor
     - On the schematic the core ran at 355.9 to 676.8 kHz, above 650 kHz at ff_1v98_70c. Drawn, with
       the MIM at 14 x 14 um (L1 below): 356.2 kHz (ss_1v62_0c, 1.98 V, noise bench) to 646.1 kHz
       (ff_1v98_70c, 1.62 V, fit bench), 775.6 kHz at +250 mV there (the limit 780 kHz), and 407.8 to
       573.9 kHz over the twenty crossings (Crossings, section "The drawn core", commit 3035a35): met,
       with 0.6 % of margin at ff_1v98_70c.
     - fit and noise benches' f0 at every locked corner in CI; `make crossings`. Closed.
   * - D7
     - At ss_1v62_0c the VCO ran near 2.5 MHz for about 2 us after en, and vco rang by tens of mV after each
       edge at a 10 ns step limit.
     - minor
     - The fast phase stays, and is why samples are discarded: at ss_1v62_0c, 1.62 V the VCO runs at 1.3
       to 2.0 MHz from 14 to 18 us, while ictl takes the transconductor's whole I_T + I_0 until the
       mirror's input has charged, then falls through 602 and 474 kHz to the settled 366 kHz (its periods
       in the startup_samples run below). The ringing is real, not numerical: 55 and 26 mV past the rails at a 10 ns step limit, 62 and
       62 mV at 1 ns (startup deck at ss_1v62_0c, 1.62 V, at 138e569): the buffer's output inverter's
       gate-drain coupling. Samples to discard after the supply at 90 %: 38 to 40 at the three locked
       corners and both supply ends (startup_samples at a 1 ns step limit, at 138e569); the simulated
       bitstream strays from the VCO's phase by up to 2 counts now and then (open item counts_phase).
     - bench startup_samples (crossings configuration); scripts/count.tcl discard with its known-answer
       tests.
   * - D8
     - Every fix must keep the noise estimate at or under 6 uVrms at every corner and supply end.
     - minor
     - Met: 4.05 to 5.43 uVrms over the locked corners, their supply ends and the crossings (mirror 3.3 to
       4.3, tails 1.0 to 1.4, the ring's diode about 1.0 and starving devices 0.8 to 1.0 uVrms).
     - noise bench: noise_low and noise_low_stretch rows at every locked corner and supply end; row
       noise_low_sf_cold; Crossings.

The changed plan
================

The fixes of D1 to D4 changed the plan: the tails got cascodes, which replace review R3's rule "V_SD,tail
>= V_dsat,tail + 0.2 V" by the cascode's margin (about 0.1 V at sf, 0 C, 1.62 V) over a tail at about
V_dsat + 0.06 V; the mirror's bottom devices have an effective L of 30 um, not the plan's 40 um or more,
in moderate inversion (noise 3.3 to 4.3 uVrms against the mirror's budget of 4.5; an L of 40 um at the
same W/L took the start-up to 30.9 us at tt); the ring's stages have clamps gated on kp, ten times the
switches, lvt pmos switches and a poly resistor in the control diode's source; the fit bench starts each
run from the held operating point. A reviewer who had no part in the design, given the specification, the
plan, the locked rows, this list of changes and the cells' sizes (not the project's documents), worked
headroom, range, start-up, noise and CPU cases on the schematic and reported three faults:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by (state)
   * - E1
     - The ring swings between its clamp levels, not rail to rail as the plan's window table has it; the
       fit bench timed ph5 at vdd/2, 42 mV under ph5's top at fs, 70 C, 1.98 V (0.295 to 1.032 V), so a
       slightly lower top would leave the fit no crossings.
     - minor
     - ph5 timed at 0.7 V in the fit, noise and ring_fit benches: the clamp levels lie at 0.30 to 0.42 V
       and 1.03 to 1.48 V over the corners and crossings, and do not follow vdd. Figures unchanged within
       0.1 dB (fit at ff_1v98_70c and fs, 70 C, 1.98 V). The window table's "rail to rail" stands
       replaced by the clamp levels; plarvo_buf restores ph5 to the rails.
     - fit and noise benches at every locked corner and crossing.
   * - E2
     - f0 lies outside the plan's 350 to 650 kHz at ff_1v98_70c (685 and 672 kHz in the fit bench; 822 and
       807 kHz at +250 mV, about 18 % under the converter's 1 MHz limit).
     - minor
     - None yet: D6.
     - open item f0_window in signoff/pending.
   * - E3
     - In the start-up transient floating long-channel nodes rise far past the supply: the footer drain
       f1 to 6.73 V at ss_1v62_0c, 1.62 V; the stacks' midpoints to 1.8 to 3.5 V; the ring's header bias
       0.28 V above vdd. An isolated pair of nfet_01v8 90/20 in series, with no terminal above 0.6 V,
       pumps its midpoint to 3.05 to 3.55 V (0.61 V at L = 8), so it is likely the model's charge
       partition (capmod 2, xpart 0) and not silicon; not settled. The start-up figure hardly moves: 28.11
       us as run, 28.10 with 2 pF on every midpoint, 27.95 with 20 M from each f node to vss.
     - minor
     - Proposed: a check in the start-up benches that every saved inner node stays within 0.3 V of the
       rails, and the isolated two-device case kept as a recorded model test. Not built.
     - open item startup_nodes in signoff/pending.

What held, by the reviewer's runs: the pair's least V_SD 0.154 V at fs, 70 C with the gate at 0.375 V;
the cascodes' least margin 0.097 V (sf, 0 C, 1.62 V); the tail node moves +1.5 / -0.7 mV over +-250 mV; the
ring starts within 2.6 us from an operating point with en = 1 and cleanly from en at every fit point; the
fit's frequency over 8 to 24 us agrees with that over 40 to 64 us within 0.003 %; the core draws 63.4 to
64.2 uA at tt; start-up 30.46 us at sf, 0 C, 1.62 V with I_ref 10 % low (4.5 uA). Its estimate of the fit
post's time (54 s a run) did not reproduce here: 0.23 s. Not checked by the reviewer: the counts bench,
mismatch on fit, noise and start-up, extraction, the model.

The drawn core
==============

Drawing the five cells (layout/, Magic Tcl with the kit's device generators) and simulating every bench
on their extraction brought these findings of the project's own; each is covered by the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by (state)
   * - L1
     - The drawn ring's phase wiring, about 60 fF a phase (about 19.5 fF of it Magic's plate capacitance
       between third and fourth metal across the MIM), took 11 % of f0: the ring alone at 4.5 uA ran at
       327.5 to 336.1 kHz at ss_1v62_0c, under the plan's 350 kHz.
     - serious
     - MIM 14 x 14 um (0.40 pF) instead of 14.6 um: the core's f0 356.2 to 363.1 kHz at ss_1v62_0c and
       625.3 to 638.3 kHz at ff_1v98_70c (noise bench on the extracted core), inside 350 to 650 kHz at
       the locked corners, where the schematic had 677 kHz at ff_1v98_70c (D6).
     - noise and fit benches' f0 at every locked corner in CI; the crossings sweep (Crossings, section
       "The drawn core"), which closed D6.
   * - L2
     - The extraction writes one transistor a finger (329 in the drawn core against the schematic's
       111): the fit bench took 2.9 minutes a run with only the transconductor and mirror drawn, three
       to four times the schematic's, beyond the CI budget once the counts bench ran on it.
     - serious
     - The netlist simulated is the extraction with each group of parallel fingers merged into one
       multi-finger device (scripts/merge.tcl), named as each cell's extracted netlist; the sign-off
       matches it against the schematic and compares its capacitance with its own extraction's. The
       ring alone gives 428.337 kHz at tt merged and unmerged.
     - tests/merge.test; the sign-off's match of every merged netlist in each run.
   * - L3
     - The noise bench read device currents and noise shares by instance name (the ring's control
       diode, replica and pfet diode; the bias, tails and I_0 for the ring's power), which an extraction
       does not keep.
     - serious
     - The ring and its buffer get a supply pin of their own on plarvo_core (vddr; the channel ties it
       to vdd), so the ring's power is its pin's current; the three groups' shares are found by the nets
       they join in the run's netlist, by the bench's post (scripts/noise.tcl). Figures unchanged:
       4.776 uVrms at tt, 1.62 V on the schematic, against 4.7761 before.
     - tests/noise.test; the noise bench at every locked corner and crossing in CI.
   * - L4
     - Kit latch-up rules in Magic's full deck (LU.2, LU.3: diffusion within 15 um of a tap): wide
       multi-finger units of long devices (L = 4 to 20 um) failed them; the generator only warns and the
       kit's KLayout deck has no such rule.
     - minor
     - Each finger of the long devices in its own guard ring (units at most 5 fingers wide at L = 4
       um); the schematics' finger counts (nf) follow the drawing, W and L unchanged.
     - Magic's full DRC in each cell's configuration and in `make layout`.
   * - L5
     - The issue's example of a circuit fault, the bias diode at minimum length (0.35 um for
       pfet_01v8_lvt), moves vbp so far that the tails and I_0 nearly stop and the ring never starts: no
       noise figure, which is no catch. The mirror at L = 1.5 um (noise 13.5 to 13.8 uVrms on the
       schematic) could not be drawn by its script.
     - minor
     - The circuit fault is a one-net slip in the core's netlist (the range pin tied to vdd), caught by
       noise_low at 40 to 55 uVrms; the layout fault is a one-net slip in the bias cell's wiring, caught
       by its LVS.
     - the [[fault]] entries of signoff/plarvo.toml and signoff/plarvo_bias.toml.
   * - L6
     - Simulated from signoff's extraction of the kit's layouts, the converter behind the bench's kit
       clock buffer clkbuf_1 miscounts (about half of 2 f T at tt; a count falling by 8 between inputs
       at ff_1v98_70c): its retiming flip-flop takes its input at the falling clock edge. The converter
       alone counts right with an ideal clock.
     - serious
     - The miscount was numerical (ngspice's steps across the clock's edges and its charge tolerance; see
       V1). The channel's benches simulate the macro's extraction, the converter's kit cells extracted
       in it, with the breakpoints across both clock edges, chgtol = 1e-17 and a 5 ns step limit.
     - Design failures, "The counts trusted"; counts, startup and gain benches on the macro's
       extraction (make test at 54431c4).


Review after the brief
======================

The brief was built at ed36de7. Its review (the design review of the Plarvo plan, section "Review after
the brief") ran the converter alone at several step limits (V1), and an outside reviewer read the plan
for what came next (X1 to X7). Each finding, its fix and the run that covers it in this tree:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by (state)
   * - V1
     - kit_cells_extracted said that the converter miscounts on the kit's extracted layouts; alone, with
       an ideal 470 kHz vco, it counts 60 of 60.2 on both netlists behind the benches' breakpoints, 49,
       55 or 83 without them: the layouts alone do not miscount.
     - serious
     - The miscount looked for with the core's own vco and clock edges, each sample checked against the
       VCO's level at its edge on saved nets: numerical. A flip-flop passed its input through within a
       step of 340 to 800 ps across either clock edge, and a held latch flipped now and then within a
       step that held the VCO's edge (the step control's charge tolerance, 1e-14 C by default, is above
       the kit cells' inner charges) or after steps of 10 to 20 ns. Fix in the channel's benches:
       breakpoints every 0.1 ns across both edges of the clock source (fixture edge_steps), chgtol =
       1e-17 and a 5 ns step limit; the channel's benches then simulate the macro's extraction. For the
       CI budget the counts bench runs in two parts (power-up to 58 us at ngspice's own step control,
       then the counted window from every node's voltage with the aids and a watch on vco); cheaper aids
       left one count in 25 to 30 two off (Design failures, "The counts bench in two parts").
     - Design failures, "The counts trusted" (saved nets, each aid's runs; 30 transients of the counts
       bench with each sample checked: 28 with none out of time, two with one sample a cycle late);
       counts, startup and gain benches on the macro's extraction in make test at 54431c4.
   * - X1
     - A rule "trust a count where a 0.2 ns run agrees" fails: finer steps do not settle (64, 67, 66 at
       20, 5, 1 ns against 65.7 from the VCO's phase), an ideal square never puts a sample on a VCO edge,
       and 0.2 ns would cost about 500 core-minutes.
     - serious
     - Each count of the counts bench checked against twice the VCO's interpolated phase over its
       window, within one count, in the bench's post (counts_phase); step sweeps outside CI.
     - counts bench's post (scripts/count.tcl, tests/count.test); make test at 54431c4: every count
       within one of the VCO's phase at the three locked corners in both ranges, on the macro's
       extraction.
   * - X2
     - With only plarvo_channel drawn and listed, the benches that instantiate plarvo_core (noise, fit,
       the model's block runs) lose the extraction, or find no ring devices in a flat netlist.
     - serious
     - plarvo_core drawn as a cell of its own inside the macro; the core's benches on the core's
       extraction, the channel's on the macro's; posts find devices by net; gm_ratio on the leaves.
     - benches/plarvo.benches.toml lists plarvo_core with its extraction; scripts/noise.tcl finds the
       ring by its nets in the flat core (tests/noise.test); plarvo_channel listed too, so the channel's
       benches simulate the macro's extraction (make test at 54431c4).
   * - X3
     - One row of the drawn cells is 1766 x 388 um, 0.69 mm2 before wiring, over the 0.65 mm2 budget.
     - serious
     - Two rows.
     - layout/plarvo_core.tcl and layout/plarvo_channel.tcl: two rows, the converter in the core's free
       corner; the macro 886.1 x 616.0 um, 0.546 mm2 (signoff/plarvo_channel.toml, make test at 54431c4).
   * - X4
     - Supply rejection of 60 dB in both ranges: the high range's gain is ten times smaller, so 60 dB
       there would need f0 within 0.03 % over the supply.
     - serious
     - 60 dB in the low range, 40 dB in the high range (the same ripple against ten times the full
       scale).
     - the ECG front-end issue (supply rejection bench); f0_supply stays on signoff/pending until then.
   * - X5
     - Halving the modulation depth by doubling I_0 doubles the replica and the five stages: 81 uA
       against the 80 uA row, f0 past 1 MHz at ff unless the stage loads double; halving i doubles the
       noise (about 10.9 uVrms at ss_1v62_0c).
     - serious
     - Costs stated in the plan; current found elsewhere, or a pseudo-differential pair of rings under
       the same supply row, after an outside review.
     - the ECG front-end issue (stretch row sndr_high_stretch, on signoff/pending).
   * - X6
     - "vdd and vddr apart to their pins" against plarvo_channel's ports, where vddr was tied inside:
       the macro's LVS would fail on the port.
     - minor
     - vddr a port of plarvo_channel (spice/plarvo_channel.spice); the benches tie it to vdd.
     - the macro's LVS in signoff/plarvo_channel.toml: 10 ports, vddr among them (make test at 54431c4).
   * - X7
     - The pair's input capacitance was put at 50 pF; with the kit's toxe and g_mb/g_m = 0.19 it is
       about 29 pF: 106 Mohm and 68 dB at 50 Hz, 1 dB worse at 60 Hz.
     - minor
     - Goals quoted at 60 Hz: at most 6.4 pF per input.
     - the ECG front-end issue (input impedance and CMRR benches).
