=====================================
Plarvo: findings of the plan's review
=====================================

The plan (Plarvo architecture) was reviewed before design work, by reviewers who had no part in it, in
one round (R1 to R13, from the design review of the Plarvo plan), and a second review of the plan added
three cases (S1 to S3). This table is the project's own record of each finding: the failing case, its
severity, the fix or the reason for none, and the test or run that covers it, with its state in this
tree. "Open" means the part that covers it is not built yet; each such item stands in signoff/pending.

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
       corner of the sign-off run. Crossings (fs skew) not yet run.
   * - R3
     - ss, 0 C, 1.62 V, +250 mV: a tail at V_dsat + 50 mV loses 1.7 to 2 % of its current in soft
       saturation, a cubic that takes the high-range SDR to 34 to 37 dB.
     - serious
     - Tail V_SD >= V_dsat + 0.2 V at that point; tails with V_dsat <= 0.2 V.
     - `make optable` (high range at +-250 mV); fit bench (sdr_high) at ss_1v62_0c in the sign-off run.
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
     - Open: the model bench is not built (signoff/pending). scripts/freq.tcl already measures from
       interpolated crossings, with known-answer tests.
   * - R6
     - CPU: the model bench at 21 or more minutes a corner would take the run past its budget.
     - serious
     - Model bench of 10 minutes (one copy a range, 150 cycles); measured minutes recorded.
     - Open: the model bench is not built. Measured minutes of the transistor benches at tt are in
       the README (section "Run time").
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
     - Open: decimator and its reset test not built (signoff/pending).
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
     - The converter as built (counts bench samples y on the rising edge). Open: the decimator's flow
       constraint with the converter's real minimum and maximum delays (signoff/pending).
