# Design failures

Newest first. Each entry: what was tried, what the run showed (figure and corner), the cause, the fix.
Block runs named here were made on scratch decks at the typical corner unless a corner is named; the
sign-off figures are in the README's results table.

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
