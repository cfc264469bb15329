# Design failures

Newest first. Each entry: what was tried, what the run showed (figure and corner), the cause, the fix.
Block runs named here were made on scratch decks at the typical corner unless a corner is named; the
sign-off figures are in the README's results table.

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
