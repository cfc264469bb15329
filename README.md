# Plarvo

Plarvo is product IP for a SKY130 wearable patch chip: a VCO-based biopotential digitizer. One
differential ECG channel goes in; a 2 MS/s first-order sigma-delta bitstream comes out, which a sinc2
decimator (rtl/plarvo_sinc2.sv) turns into 21-bit words at 2 kS/s. It reaches for 10 uVrms input-referred
noise from 1 Hz to 250 Hz in its 25 mV range, and takes ten times larger signals in its 250 mV range.
Its datasheet is doc/datasheet.md; the range characterization behind it is doc/characterization.md.

An ECG channel of the usual kind spends most of its power and area on an amplifier, filter and SAR chain
that fights the 1.8 V supply. Plarvo turns the input into a current, the current into a frequency and the
frequency into a bitstream, with no amplifier in the loop: a degenerated PMOS transconductor, a
low-voltage cascode mirror, a five-stage current-starved ring VCO, a level-restoring buffer and an XOR
frequency-to-digital converter of kit cells. Its noise is estimated as input-referred phase noise
(Cardes et al., "SNDR Limits of Oscillator-Based Sensor Readout Circuits", section 3).

## Block diagram

```
 inp -[electrode]-+            ip = I_T - i (drain of the inp-gated device)
 inn -[electrode]-+   gm  ----------------> mirror (LV cascode, nfet_01v8)
      0.5 V cm        (R_l / R_h, rng)       sinks I_T - i from ictl
                      ----------------> ictl <- in = I_T + i,  <- I_0 (pfet)
                       in = I_T + i       |  I_c = I_0 + 2i
 iref (user) -> bias -> vbp, vbc          v
                 ring (5 starved stages, stage 1 a NAND with en) -> ph5 -> buf -> vco
                                                         clk -> F2D -> y (2 MS/s, launched on clk falling)
                                                                       y -> sinc2 (R = 1000) -> 21-bit words, 2 kS/s
```

| file | block |
|---|---|
| `xschem/plarvo_bias.sch` | bias: pfet_01v8_lvt diode on iref gives vbp; a second branch gives the mirror's cascode gate vbc |
| `xschem/plarvo_gm.sch` | degenerated PMOS transconductor, two cascoded tails, res_high_po degeneration switched by rng |
| `xschem/plarvo_mirror.sch` | low-voltage cascode mirror in nfet_01v8 and the centre current I_0 |
| `xschem/plarvo_ring.sch` | five-stage current-starved ring VCO, stage 1 a starved NAND with en |
| `xschem/plarvo_buf.sch` | level-restoring buffer on ph5 |
| `spice/plarvo_f2d.spice` | XOR frequency-to-digital converter of sky130_fd_sc_hd cells |
| `spice/plarvo_core.spice` | bias, transconductor, mirror, ring, buffer, with estimated wire loads between them; the ring and buffer on a supply pin of their own (vddr) |
| `spice/plarvo_channel.spice` | core and converter: the whole circuit (vddr tied to vdd) |
| `rtl/plarvo_sinc2.sv` | sinc2 decimator, R = 1000, 21-bit wrap-around, valid strobe, every register reset (SystemVerilog) |
| `model/plarvo_channel_model.sv` | the channel's real-number model: per clock v = vin + n, f = f0 (1 + k_d1 v + k_d2 v^2 + k_d3 v^3), the converter's sampled phase and XOR |
| `flow/` | the decimator's stock OpenROAD flow on sky130hd (config.mk, its constraints, the timing script) |
| `layout/plarvo_*.tcl` | each leaf cell drawn in Magic with the kit's device generators (`make layout`) |
| `layout/place.tcl`, `layout/draw.tcl` | the placement orders (common centroid, interdigitation) and drawing steps that the cell scripts share |
| `signoff/plarvo_*.toml` | each drawn cell's own sign-off: DRC, LVS, extraction and one row on the cell alone |

## Layout

Each leaf cell is drawn by a short Magic Tcl script (layout/), the devices by the kit's own generators,
each unit in its guard ring; `make layout` writes build/gds/CELL.gds, never committed. The placement
orders come from layout/place.tcl (tests/place.test holds their known answers):

- plarvo_gm: the pair M1/M2 as 16 units of 5 fingers of 140/4 in one row in common centroid (B A B A
  B A B A A B A B A B A B); the tails MT1/MT2 as 8 one-finger units of 90/14 in common centroid (B A B A
  A B A B) between the cascodes MC1 and MC2, each cascode unit in its own well on its source; R_h and R_l
  as 22 interleaved unit res_high_po segments (0.69 x 48.5 um) in one row, RBA1 and RBB1 mirrored about
  its centre, a dummy at each end.
- plarvo_mirror: MI1, MI2, MO1 and MO2 as 12 one-finger units of 140/15 each, in two rows in common
  centroid (the second row the first reversed), a dummy at each row's end; the cascodes MCI/MCO
  interdigitated with dummies; M0 beside them in its own well.
- plarvo_ring: the five stages drawn alike by one procedure, in columns in the order 1 5 2 4 3 so that no
  phase wire spans more than two columns, each phase track of equal length; the control diode MD1/MD2 and
  its replica MR1/MR2 alternate in one orientation, their centroids together; a 14 x 14 um MIM a stage.
- plarvo_bias and plarvo_buf: one row each.
- plarvo_f2d: the converter's kit cells (sky130_fd_sc_hd, the kit's own layouts, placed as the kit
  ships them) in one row in signal order, sampler, retiming, previous sample, XOR, clock inverter,
  output register, with a kit tap cell before, between and after them; the row in a p+ substrate ring
  on vss of its own, 0.6 um clear of the row's n-well; each pin by a contact stack onto a second-metal
  stub up to a fourth-metal track of its net above the ring; vco and clk leave on the left, y on the
  right. The row's cells are one list in layout/plarvo_f2d.tcl.

Every bench simulates the drawn cells from their extraction (capacitance only): signoff's extraction with
each group of parallel fingers merged into one device (`make extracted`, scripts/merge.tcl; the
sign-off matches the merged netlist against the schematic). The kit's standard cells (the converter's,
and the bench fixture's drivers and sampler) are simulated from the kit's netlists: simulated from
signoff's extraction of the kit's layouts, the converter mis-captured behind the kit's clock buffer
(open item kit_cells_extracted), so the sign-off tool marks the channel's rows "met on the schematic"
even where the core's five cells are extracted.

The core is drawn whole as the cell plarvo_core (layout/plarvo_core.tcl; `make layout` writes
build/gds/plarvo_core.gds after the five cells): the five drawn cells placed as they are, read from
their GDS, in two rows (the gm and the mirror above; the ring, the bias and the buffer below, the buffer
at the bottom right where the converter sits in the macro), about 886 x 616 um (0.546 mm2). The wiring
is explicit segments: fifth metal (1.6 um) up and down over the cells, fourth metal across only where
the cells have none, a via4 onto each cell's fourth-metal track or the track extended out of its cell at
its own height. ip (60 um of fourth metal in the top row) and ictl (up from the ring's ictl track over
the control diodes, right of which lie the stages and phase tracks) cross no phase, vco or clock wire;
inp and inn run to the top edge as two equal wires between three vss wires; vdd and vddr stay apart up
to their pins; one vss joins every cell's vss track (and so its guard rings). Pins: inp, inn, rng, vdd
and vss on the top edge, en, vddr and vco on the bottom edge (vco beside the buffer), iref on the right
edge. Its configuration signoff/plarvo_core.toml holds its DRC, LVS and extraction (matched against
spice/plarvo_core.spice, which carries no estimated wire loads) and the row core_cell_f0 on the
extracted core alone; `make extracted` writes its flat extraction, fingers merged, to
build/merged/plarvo_core.spice.

The whole channel is drawn as one macro, plarvo_channel (layout/plarvo_channel.tcl; `make layout`
writes build/gds/plarvo_channel.gds and its LEF, build/lef/plarvo_channel.lef): plarvo_core and the
converter plarvo_f2d (its kit cells in one row with tap cells in a substrate ring of its own,
layout/plarvo_f2d.tcl), placed as they are, the converter in the core's free bottom right corner beside
the buffer, so that the macro's outline is the core's (886 x 616 um, 0.546 mm2, against at most 0.65).
vco runs 25 um on fourth metal from the buffer's output wire to the converter; clk and y leave the
converter to pins on the bottom edge, 500 um and more from ip and ictl; the converter's vdd reaches the
bias cell's vdd track beside the core's vdd riser, its vss the core's vss lane. Every port (vdd vddr vss
inp inn rng en iref clk y) is labelled on metal at the macro's edge, vddr a port of its own. Its
configuration signoff/plarvo_channel.toml holds DRC, LVS and extraction of the macro (the kit cells'
LVS subcircuits from the kit), the row channel_cell_count on the extracted macro alone (the ones of y
over 64 clocks at zero input) and the planted wiring fault channel_f2d_vdd_track (the converter's vdd
riser on the bias cell's iref track), which the macro's LVS must catch.

The pictures are generated by `make layout-png` (layout/render.py, KLayout's Python module with the kit's
layer colours) and committed: doc/layout/plarvo_gm.png, plarvo_mirror.png, plarvo_ring.png,
plarvo_bias.png, plarvo_buf.png, plarvo_f2d.png, plarvo_core.png and plarvo_channel.png.

![plarvo_channel](doc/layout/plarvo_channel.png)

![plarvo_gm](doc/layout/plarvo_gm.png)
![plarvo_mirror](doc/layout/plarvo_mirror.png)
![plarvo_ring](doc/layout/plarvo_ring.png)

## Results

Figures of the run `make test` (`.ci/run`, in a fresh clone beside the shared documents, with an empty
HOME, on this project's 8-core machine) at commit 4989720 on 2026-12-22 (later commits change only
documents and the pending list's wording); the sign-off tool's own tables of that run are build/signoff/CONFIG/spec/table.md.
The run's verdict was SIGNOFF PASS for every configuration: signoff/plarvo.toml (the locked rows, goals
and planted faults), signoff/plarvo_crossings.toml and each drawn cell's configuration. The stretch row
sndr_high_stretch is missed at two corners (a stretch row does not fail the sign-off) and stands on
signoff/pending with the other open items below. The datasheet (doc/datasheet.md) takes its table of
electrical characteristics from this run.

Which netlists: the core's five cells (plarvo_bias, plarvo_gm, plarvo_mirror, plarvo_ring, plarvo_buf)
are simulated from their extraction (capacitance only, parallel fingers merged), with the estimated wire
loads between them; the kit's standard cells (the converter, the bench fixture's drivers and sampler)
from the kit's netlists (open item kit_cells_extracted), which is why the sign-off tool marks every row
of the channel "met on the schematic". "extracted core" below means that. The model rows run the
channel's real-number model parameterised by each corner's own block runs of the extracted core. The
locked corners are tt, ss_1v62_0c and ff_1v98_70c, the short benches at both supply ends (1.62 V and
1.98 V) of each.

| row | limit | tt | ss_1v62_0c | ff_1v98_70c | netlists |
|---|---|---|---|---|---|
| count_monotonic_typ: least count step, five DC inputs a range, whole channel | >= 1 count | 4 (low), 4 (high) | | | extracted core |
| count_monotonic: the same at every corner | >= 1 count | 4 | 2 (low), 3 (high) | 6 (low), 5 (high) | extracted core |
| supply_current: core and converter, tt, 1.8 V, 27 C | <= 80 uA | 63.0 to 67.5 | | | extracted core |
| startup: supply at 90 % to the VCO period within 1 %, at 1.62 V / 1.98 V | <= 32 us | 27.2 / 25.5 | 28.4 / 28.5 | 25.7 / 26.3 | extracted core |
| noise_low: low range, 1 Hz to 250 Hz, ESTIMATE, at 1.62 V / 1.98 V | <= 10 uVrms | 4.80 / 4.71 | 5.47 / 5.37 | 4.13 / 4.06 | extracted core |
| noise_low_stretch | <= 6 uVrms | as above | | | met (stretch) |
| sdr_high: high range at 250 mV, nine-point third-order fit, at 1.62 V / 1.98 V | >= 50 dB | 79.7 / 76.9 | 57.3 / 56.9 | 55.1 / 53.7 | extracted core |
| range_ratio_typ | 9.5 to 10.5 | 9.968 | | | extracted core (stretch) |
| range_ratio_high / _low, 20 fixed-seed mismatch samples a corner | <= 10.5 / >= 9.5 | 9.914 to 10.014 | 9.968 to 10.067 | 9.794 to 9.893 | extracted core (stretch) |
| goals: ratio within 5 % of typical | <= 5 % | +0.99 % above, -1.75 % below | | | |
| sndr_low: low range, 10 Hz at 25 mV peak - 1 dB, sinc2, 1 Hz to 250 Hz | >= 48 dB | 70.2 | 58.4 | 55.4 | model |
| sndr_high_stretch: the same in the high range at 250 mV peak - 1 dB | >= 60 dB | 70.3 | 57.8 | 54.7 | model; missed (stretch), pending |
| model_gain: model against transistors, low / high range | -3 to +3 % | +0.18 / +0.13 | -0.02 / +0.12 | +0.20 / +0.33 | model against extracted core |
| decimator_bench: failed checks of the decimator against the bench's own reference | 0 | 0 | | | RTL, Icarus |
| decimator_reset: output bits unknown at a clock edge after reset | 0 | 0 | | | RTL, Icarus |
| decimator_route / _setup_slack / _hold_slack: stock OpenROAD flow, slow and fast Liberty, 5 % derate | 0 / >= 0 ns / >= 0 ns | 0 / 240.6 / 0.159 | | | flow, sky130hd |

Counts of the whole channel in that run (128 cycles; -0.8, -0.4, 0, +0.4, +0.8 of full scale): tt 51, 55,
60, 65, 69 (low range) and 51, 55, 61, 65, 69 (high); ss_1v62_0c 40, 43, 47, 50, 52 and 40, 43, 47, 50, 53;
ff_1v98_70c 68, 75, 81, 88, 94 and 69, 74, 81, 88, 95. Since that run the counts bench checks each count
against the VCO's phase over its counted span (scripts/count.tcl, phase_counts; a count more than one
off fails the run); on the netlists without estimated wire loads (branch h-counts, kit cells on their
netlists) every count lay within one of it at the three locked corners in both ranges. The gain bench's counts (the whole channel
at -0.4 and +0.4 of full scale, 128 cycles) lay within 0.8 of twice the VCO's phase over their windows at
every corner (tt 55 and 65 against 55.59 and 64.52 in the low range).

The model rows in detail (same run; the model bench's own fits and noise estimates at each corner):
f0 469.4 / 363.3 / 636.3 kHz at tt / ss_1v62_0c / ff_1v98_70c, the low range's noise estimate 4.75 /
5.47 / 4.06 uVrms. sndr_low is noise-bound at tt and distortion-bound at ss_1v62_0c and ff_1v98_70c,
where the ring's residual bow (the fit's k_d2) gives the second harmonic; the same bow keeps
sndr_high_stretch under 60 dB there (Range characterization, section 3). The decimator's flow constrains
y with the converter's delays from clk's falling edge, measured in the same bench on transistors: 0.135 ns
(ff, 1.98 V) to 0.505 ns (ss, 1.62 V); setup and hold slack 240.6 and 0.715 ns at the slow Liberty
corner, 246.8 and 0.159 ns at the fast one (design review S3).

Crossings kept as rows (signoff/plarvo_crossings.toml, the same run, extracted core; the first cut missed
each of them):

| row | limit | figure | status |
|---|---|---|---|
| sdr_high_hot: ss, tt, ff and ff with passives high at 70 C, 1.62 V; sf, 0 C, 1.62 V | >= 50 dB | 59.2 (sf, 0 C) to 70.1 dB | met |
| sdr_high_fs_hot: fs, 70 C, 1.62 V / 1.98 V | >= 50 dB | 71.2 / 67.0 dB | met |
| startup_sf_cold: sf, 0 C, 1.62 V | <= 32 us | 29.9 us | met |
| noise_low_sf_cold: sf, 0 C, 1.62 V | <= 10 uVrms | 4.95 uVrms | met |
| range_ratio_sf_cold and its goals: sf, 0 C, 1.62 V | within 5 % of typical | 9.912, -0.56 % | met |

Each drawn cell's own configuration (the same run; DRC in the kit's KLayout deck and Magic's full rules,
LVS, extraction, and one row on the cell alone at the three locked corners, each at its own supply;
the rows' comments give both supply ends, from `signoff sim`): all SIGNOFF PASS.

| cell | area (um2) | wiring (fF) | row | limit | figure over the corners |
|---|---|---|---|---|---|
| plarvo_bias | 4,414 | 425 | bias_vbc: the mirror's cascode gate | 0.70 to 1.00 V | 0.815 to 0.855 V |
| plarvo_gm | 107,036 | 15,205 | gm_cell_ratio: G_m,low / G_m,high | 9.5 to 10.5 | 9.863 to 10.040 |
| plarvo_mirror | 178,948 | 4,184 | mirror_cell_gain: signal current gain | 0.99 to 1.01 | 0.99998 to 1.00000 |
| plarvo_ring | 142,142 | 3,227 | ring_cell_f0: f0 at I_c = 4.5 uA, ph5 loaded by the buffer | 300 to 800 kHz | 361.5 to 614.9 kHz |
| plarvo_buf | 356 | 25 | buf_restore: output swing for a 0.42 to 1.03 V input | >= 0.9 of vdd | 0.99998 to 1.0 |
| plarvo_core (h-core, signoff run at 61c8983) | 545,825 | 23,540 | core_cell_f0: zero-input f0 of vco, extracted whole | 300 to 800 kHz | 359.7 to 626.3 kHz |
| plarvo_channel (h-core, signoff run at a7ba973) | 545,825 | 23,644 | channel_cell_count: ones of y in 64 clocks at zero input | 19 to 52 | 23 to 40 |

plarvo_f2d, drawn after that run, in its own run (`signoff run signoff/plarvo_f2d.toml`: DRC and LVS
pass, SIGNOFF OPEN): 592.55 um2 (42.0 x 14.1 um), 76.3 fF of wiring; its row f2d_count (the converter
alone, extracted, a 470 kHz square on vco: ones of y in 128 clocks within one of 2 f T = 60.2) counts
31, 61 and 15 at tt, ss_1v62_0c and ff_1v98_70c with the benches' breakpoint source, and stays pending
(signoff/pending; Design failures, section "plarvo_f2d drawn").

![plarvo_f2d](doc/layout/plarvo_f2d.png)

Planted faults (the same run), each a patch under tests/faults applied to a copy by the sign-off, all
caught: core_range_pin (the core's range pin tied to vdd, a part that stays schematic) by noise_low at
40.0 to 55.2 uVrms; gm_tail_width (the transconductor's tails a hundred times too narrow, schematic and
layout script together) by sndr_low at 46.2 to 47.8 dB; sinc2_comb_tap (the decimator's first comb delay
taken from the wrong integrator) by decimator_bench with 768 failed words; bias_layout_net_slip (a riser
of the bias cell's wiring on the wrong track) by plarvo_bias's LVS.

The crossing sweep outside CI (`make crossings`, twenty crossings, extracted core, at commit 3035a35, with
the circuits of that run) and the mismatch run at tt (`make mismatch`, schematic, at commit 22f95bc) are
recorded in the project's Crossings record (doc folder): high-range SDR at least 57.8 dB at every
crossing, range ratio -1.7 % / +1.2 % of typical, noise 4.13 to 5.36 uVrms, start-up at most 30.5 us,
zero-input f0 407.8 to 573.9 kHz. The range characterization (`make char`, at 7f5c6ae and 8490d7c, the
same circuits) is the project's Range characterization (doc folder). Open on signoff/pending: the stretch
row sndr_high_stretch (above); f0 moves 0.3 to 2.4 % between the supply ends (review finding D5); the
start-up benches do not yet check that inner nodes stay within the rails (E3); the kit's cells are not yet
simulated from their extraction (kit_cells_extracted, review L6; the miscount found numerical, Design
failures).

### Run time

Measured in the same run, the benches spread by signoff over 8 cores, one thread a run, each from its run
folder's first and last file times: counts 3.9 to 4.2 minutes a run (six runs), gain 3.9 to 4.3 (three),
model 3.3 to 3.7 (three), dec_flow 4.5 (one), fit 0.72 to 0.96 (six), startup 0.36 to 0.45, noise 0.13
to 0.22, gm_ratio 0.05 to 0.10 a sample (61 runs), dec_bench 0.24, dec_reset 0.01, the drawn cells' own
benches under 0.05; the planted faults' reruns (the model bench at three corners after the
transconductor's rebuild, noise_low at six, dec_bench) 524 seconds of wall time. The whole `.ci/run`
took 25 minutes 10 seconds of wall time and 95.8 core-minutes (the user and system time of the run),
within the 180 core-minutes of the budget. Three earlier runs of the same circuits and benches gave the
same figures, in 95.4 (ef79ca0), 96.0 (537f230) and 103.4 (4ce7850) core-minutes; the commits between
them moved the scripts' shared helpers into scripts/wave.tcl and added the mismatch characterization.

## Design notes

- The degeneration's physical R_l is 42.7 k and R_h 467 k (20 units of res_high_po 0.69 x 48.5 um): with
  the pair's wells at vdd (review R2) the body effect multiplies it by 1 + g_mb/g_m = 1.19, so G_m is
  35.5 uS in the low range and u = (2/g_m)/((1 + eta) R_l) = 0.0997.
- The tails are cascoded (pfet_01v8_lvt 2000/4 in weak inversion, gates at vbp, wells on their own
  sources): their output resistance no longer shunts R_h, so the range ratio does not follow the supply
  (review finding D3), and their soft saturation no longer adds a cubic at the cold, low-supply corners
  (D1). The tail devices sit about 0.06 V over V_dsat under the cascodes, which carry the signal swing
  with 0.097 V of margin or more; this replaces review R3's rule for the tails (Plarvo: findings of the
  plan's review, section "The changed plan", reviewed from outside).
- The mirror's bottom devices have an effective L of 30 um, not the plan's 40 um, at W/L 56 in moderate
  inversion: ip sits at 0.51 to 0.61 V, low enough for the pair's saturation at fs, 70 C, 1.62 V (D4),
  with the mirror's flicker at 3.3 to 4.3 uVrms; 40 um took the start-up to 30.9 us at tt.
- The ring's phases swing between clamp levels gated on kp (0.30 to 0.42 V and 1.03 to 1.48 V over the
  corners and crossings), not rail to rail; plarvo_buf restores ph5 to the rails. The clamps are ten
  times the switches, so the two switches of a stage are never on together, and the swing does not
  follow vdd; a 0.58 k poly resistor in the control diode's source cancels the stages' own bow. The
  benches time ph5 at 0.7 V, inside the swing everywhere.
- f0 runs from 356.2 kHz (ss_1v62_0c) to 646.1 kHz (ff_1v98_70c) on the drawn core, inside the plan's
  350 to 650 kHz, and 407.8 to 573.9 kHz over the crossings; the ring's MIM is 14 x 14 um, sized with
  the drawn phase wiring (about 60 fF a phase), which took 11 % of f0 with the schematic's 14.6 um. At
  +250 mV f0 reaches 775.6 kHz at ff_1v98_70c, under the plan's 780 kHz and the converter's 1 MHz.
- Start-up now takes 25 to 29 us (12 to 13 us in the first cut): ip charges about 100,000 um2 of mirror
  gate at I_T, and ictl settles after it through the control diode; after the supply reaches 90 %, 38 to
  40 converter samples are to be discarded (review finding D7; bench startup_samples at a 1 ns step).
- The simulated converter mis-resolves a sample that lands on a VCO edge now and then, at every step
  limit tried, so a count of the counts bench can stray by up to 2 from the VCO's phase (Design failures,
  section "Benches" of the corner work; a check against the phase stands on signoff/pending).
- The benches simulate one copy of the circuit once per DC input, and add simulator breakpoints after
  each clock edge (a source on its own resistor in the bench): both are explained in Design failures,
  section "Benches". The fit bench starts each input from the operating point with the ring held and
  raises en; start-up from a supply ramp is the startup bench's.
- Noise is an estimate: .noise at the operating point with the ring held (en = 0), plus the starving
  devices' term from the control diode and replica branch, the I_ref term from the interface
  requirement, and the stated ring-jitter and quantization terms (benches/noise.sp and its post,
  scripts/noise.tcl, say how each is formed). The drawn cells' devices have numbers for names, so the
  post finds the ring's control diode, replica and pfet diode by the nets they join, and the ring's
  power is read from its own supply pin, vddr, which the channel ties to vdd.
- The drawn cells keep each schematic device's W and L; their finger counts follow the drawing (the
  kit's latch-up rules want every diffusion within 15 um of a tap, so the long devices have one finger
  or a few a guard ring), and the schematics' nf were set to match.
- The model (model/plarvo_channel_model.sv) takes at each corner what that corner's block runs give: f0
  and k_d1 to k_d3 from the nine-point fit of each range, and its noise as white plus 1/f densities
  fitted to the noise estimate's input-referred density (twelve first-order sections from 0.1 Hz to
  31.6 kHz, drawn every 16 clocks from a seeded Gaussian source), so the model bench's SNDR is the
  transistors' distortion and the estimate's noise through the converter's and decimator's own
  arithmetic. Its conversion gain agrees with the whole channel's on transistors within 0.33 % at every
  corner (gain bench, from the VCO's phase; design review R5).
- The decimator (rtl/plarvo_sinc2.sv) is a two-stage cascaded integrator-comb, R = 1000, in 21-bit
  wrap-around arithmetic (R^2 = 10^6 needs 20 bits; one spare): a word is the triangular-weighted sum of
  the last 1999 bits, which the self-checking bench computes directly as its reference. Every register
  is reset, and the integrators take 0 for three clocks after reset, since the converter's kit
  flip-flops have none (review R11).
- y leaves the converter on the falling clock edge, so the decimator has half a period of setup and of
  hold on it; the flow constrains y with the converter's delays measured on transistors at ss, 1.62 V
  and ff, 1.98 V (0.135 to 0.505 ns after the falling edge; review S3). The kit has no Liberty at the
  specification's corners: the flow times ss, 100 C, 1.60 V and ff, -40 C, 1.95 V, the nearest beyond
  each end (flow/config.mk).

## Key parameters

| parameter | value |
|---|---|
| supply | 1.62 V to 1.98 V (1.8 V typical) |
| temperature | 0 C to 70 C |
| clock | 2 MHz, from the user |
| bias current I_ref | 5 uA, sunk from iref by the user |
| input | differential, 0.5 V common mode, through electrodes (51 k in parallel with 47 nF per lead) |
| ranges | 25 mV (rng = 0) and 250 mV (rng = 1) differential peak |

## Signal interface

| signal | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | analog | 1.8 V supply and ground |
| inp, inn | in | analog | differential input at 0.5 V common mode |
| rng | in | logic (vdd) | range: 0 low (25 mV), 1 high (250 mV) |
| en | in | logic (vdd) | 0 holds the ring in a defined state; a rising edge starts it in its first period |
| iref | in | analog | bias current sunk by the user (a sink that can't pull iref below vss); its noise from 1 Hz to 250 Hz at most 10 ppm rms of I_ref (50 pA rms at 5 uA) |
| clk | in | logic (vdd) | 2 MHz sampling clock |
| y | out | logic (vdd) | bitstream, launched on the falling edge of clk, to be captured on the rising edge |

## Running it

Two commands, from the project's root:

- `make channel`: the main job, the whole channel on transistors at the typical corner, five DC inputs
  in each range; it prints each input's count of ones over 128 clock cycles and the least step between
  adjacent inputs.
- `make test`: the tests, as CI runs them (`.ci/run` calls it): builds the leaf cells' netlists from
  the schematics, draws the cells in Magic (`make layout`) and merges their extractions' parallel
  fingers (`make extracted`), runs the scripts' known-answer tests, runs `signoff run` on every
  configuration in `signoff/` (`plarvo.toml`, the locked rows; `plarvo_crossings.toml`, the crossings
  kept as rows; `plarvo_bias.toml`, `plarvo_gm.toml`, `plarvo_mirror.toml`, `plarvo_ring.toml` and
  `plarvo_buf.toml`, each drawn cell's DRC, LVS, extraction and row), and prints `signoff/pending`.

Other targets: `make netlist`, `make layout`, `make extracted`, `make layout-png` (the cells' pictures in
doc/layout), `make bench-NAME CORNER=...` (one bench at one corner: counts, startup,
noise, fit, gm_ratio, optable), `make optable` (operating points at tt, on the schematic: it reads
devices by name), `make dec` (the decimator's Icarus benches), `make dec-flow` (the decimator's flow
and timing, as the dec_flow bench runs them), `make signoff`, `make tcltest`,
and outside CI `make crossings` (the short benches at the twenty crossings of char/crossings.toml, with
their table), `make mismatch` (20 fixed-seed samples at tt of the noise and fit benches), `make char`
(the range characterization of doc/characterization.md, about 42 single-core minutes; parts `char-gain`,
`char-iref`, `char-model`, `char-startup`), `make char-mismatch` (offset and k_d2 under 20 mismatch
samples in both ranges, about 34 single-core minutes) and `make plots` (the datasheet's curves in doc/plots, from
scripts/plots.gp). The block benches ring_fit, gm_alone, frontend_ic and startup_samples run from
char/crossings.toml with `signoff sim`.

The project needs `signoff`, the project's sign-off tool (`signoff help`), with xschem, Magic, ngspice,
Icarus Verilog (iverilog, vvp), Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout (the
flow's GDS merge), tclsh with tcllib, KLayout's Python module (`$PYTHON_EXE`, for the cells' pictures
only), gnuplot (the apt package gnuplot-nox, for `make plots` only) and the SKY130 kit under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what failed is
on the pending list, `signoff/pending`, which holds every row not met and every part not built yet.
