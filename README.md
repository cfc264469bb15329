# Plarvo

Plarvo is product IP for a SKY130 wearable patch chip: a VCO-based biopotential digitizer, drawn as one
macro, plarvo_channel (0.546 mm2). One differential ECG channel goes in; a 2 MS/s first-order
sigma-delta bitstream comes out, which a sinc2 decimator (rtl/plarvo_sinc2.sv) turns into 21-bit words
at 2 kS/s. Two ranges, 25 mV and 250 mV differential peak; about 4 to 6 uVrms of input-referred noise from
1 Hz to 250 Hz in the low range (an estimate), for about 67 uA at 1.8 V. There is no amplifier in the
loop: a degenerated PMOS transconductor turns the input into a current, a low-voltage cascode mirror
feeds it to a five-stage current-starved ring VCO, and an XOR frequency-to-digital converter of kit cells
samples the VCO's phase. The datasheet is doc/datasheet.md.

```
 inp -[electrode]-+            ip = I_T - i (drain of the inp-gated device)
 inn -[electrode]-+   gm  ----------------> mirror (LV cascode, nfet_01v8)
      0.5 V cm        (R_l / R_h, rng)       sinks I_T - i from ictl
                      ----------------> ictl <- in = I_T + i,  <- I_0 (pfet)
                       in = I_T + i       |  I_c = I_0 + 2i
 iref (user) -> bias -> vbp, vbc          v
                 ring (5 starved stages, stage 1 a NAND with en) -> ph5 -> buf -> vco    (vddr)
                                                         clk -> F2D -> y (2 MS/s, launched on clk falling)
                                                                       y -> sinc2 (R = 1000) -> 21-bit words, 2 kS/s
```

## Results

Figures of the run `make test` (`.ci/run` in a fresh clone beside the shared documents, with an empty
HOME, on this project's 8-core machine) at commit 54431c4 on 2026-12-23, which is the circuits and
benches of this tree (later commits change documents, the pending list, comments, the datasheet's
generator and its tests, and the channel_cell bench's time-out from 3 to 6 minutes); the sign-off tool's
own tables of that run are build/signoff/CONFIG/spec/table.md. Locked corners: tt; ss_1v62_0c;
ff_1v98_70c, the short benches at both supply ends (1.62 V / 1.98 V). Netlists: "macro extracted" is the
drawn macro (the core and the converter's kit cells, layout/plarvo_channel.tcl) simulated from its flat
extraction with the wiring between its parts; "core extracted" the drawn core alone, likewise. The bench
fixture's own kit cells (the user's clock buffer, drivers and capture flip-flop, not part of the IP)
stay on the kit's netlists, so the sign-off marks the rows "met on the schematic". "model": the
real-number model parameterised by the same corner's block runs of the extracted core.

| row | limit | tt | ss_1v62_0c | ff_1v98_70c | netlists |
|---|---|---|---|---|---|
| count_monotonic_typ: least count step, five DC inputs a range | >= 1 | 4 / 4 (low / high) | | | macro extracted |
| count_monotonic: the same at every corner | >= 1 | 4 / 4 | 3 / 3 | 6 / 6 | macro extracted |
| supply_current (tt, 1.8 V) | <= 80 uA | 63.1 to 67.7 | | | macro extracted |
| startup, 1.62 V / 1.98 V | <= 32 us | 27.8 / 25.7 | 29.0 / 29.0 | 26.8 / 24.6 | macro extracted |
| noise_low, 1 Hz to 250 Hz, ESTIMATE, 1.62 V / 1.98 V | <= 10 uVrms | 4.80 / 4.71 | 5.47 / 5.37 | 4.13 / 4.06 | core extracted |
| sdr_high, 250 mV, nine-point fit, 1.62 V / 1.98 V | >= 50 dB | 77.4 / 80.9 | 57.6 / 57.5 | 55.0 / 53.6 | core extracted |
| range ratio, typical; over 20 fixed-seed mismatch samples a corner | 9.5 to 10.5; goals within 5 % of typical | 9.968; 9.914 to 10.014 | 9.968 to 10.067 | 9.794 to 9.893 | leaves (schematic rows) |
| sndr_low, 25 mV peak - 1 dB, sinc2 | >= 48 dB | 70.4 | 58.2 | 55.1 | model |
| sndr_high_stretch (stretch) | >= 60 dB | 69.8 | 58.2 | 54.6 | model; missed, pending |
| model_gain, low / high range | -3 to +3 % | +0.09 / +0.18 | -0.05 / -0.10 | -0.08 / +0.11 | model against macro extracted |
| decimator bench, reset test; flow: violations, setup, hold slack | 0, 0; 0, >= 0, >= 0 ns | 0, 0; 0, 240.6, 0.159 | | | RTL, Icarus, OpenROAD |

Counts (128 cycles, -0.8 to +0.8 of full scale), each within one of twice the VCO's interpolated phase
over its window, which the bench's post checks: tt 51, 55, 60, 64, 68 (low) and 50, 55, 60, 64, 68
(high); ss_1v62_0c 40, 43, 46, 49, 52 and 40, 43, 46, 50, 53; ff_1v98_70c 67, 74, 81, 87, 93 and 68, 74,
80, 87, 93 (largest offset 0.74, ff_1v98_70c high range at -0.8). The kit's flip-flops take each sample
at its clock edge in ngspice only with the channel's benches' step control (breakpoints across both
clock edges, a charge tolerance of 1e-17 C, a 5 ns step limit); a check of every sample against the
VCO's level at its edge, on the same 30 transients, found one sample a cycle late in each of two (tt,
-0.8), the counts unchanged (Design failures, "The counts trusted"). Crossings: `make crossings` at
54431c4, every crossing row met on the macro's and the core's extractions (Crossings record, "The macro
drawn whole").

The drawn cells and levels, each in its own configuration (DRC in the kit's KLayout deck and Magic's
full rules, LVS, extraction, one row at the three corners):

| cell or level | row | limit | figure over the three corners | run |
|---|---|---|---|---|
| plarvo_channel (the macro, 0.546 mm2) | channel_cell_count: ones of y in 64 clocks at zero input, macro extracted | 19 to 52 | 30 / 23 / 40 (tt / ss / ff) | make test at 54431c4 |
| plarvo_core (0.546 mm2) | core_cell_f0: f0 at zero input, core extracted | 300 to 800 kHz | 463.1 / 359.7 / 626.3 kHz | make test at 54431c4 |
| plarvo_f2d (592.6 um2) | f2d_count: ones in 128 clocks of a 470 kHz square, every kit cell extracted | 59.2 to 61.2 | 61 / 61 / 61 | make test at 54431c4 |
| plarvo_bias, plarvo_gm, plarvo_mirror, plarvo_ring, plarvo_buf | each cell's row (Design notes, Layout) | | unchanged drawings | make test at 54431c4 |

Planted faults: core_range_pin (the transconductor's range pin tied to vdd in the core's netlist and
drawing) is caught by noise_low at 40.0 to 55.2 uVrms; gm_tail_width (the tails a hundred times too narrow,
schematic and layout script) by sndr_low at 45.9 to 47.9 dB; sinc2_comb_tap (the decimator's first comb delay from the
wrong integrator) by the decimator bench (768 failures); bias_layout_net_slip (a riser of the bias cell on the wrong
track) by the bias cell's LVS; channel_f2d_vdd_track (the converter's vdd riser on the bias cell's iref
track in the macro's wiring) by the macro's LVS: each caught in that run.

Verdicts of that run: SIGNOFF PASS for all ten configurations (plarvo, plarvo_bias, plarvo_buf,
plarvo_channel, plarvo_core, plarvo_crossings, plarvo_f2d, plarvo_gm, plarvo_mirror, plarvo_ring); exit 0.
It took 80.6 minutes of wall time and 286.4 core-minutes (user and system time; the crossing sweep ran
beside it for its first 14 minutes, while the cells were drawn and extracted), over the issue's 130:
the counts bench took 128 of them and the gain bench 45 (Design notes, "Run time"). Open
on signoff/pending: ci_budget (above), the stretch row sndr_high_stretch, f0_supply (review D5) and
startup_nodes (review E3).

Later run, `make test` (`.ci/run` in a fresh clone, 8 cores) at commit 7c2753e on 2026-12-23, with the
counts bench in two parts (power-up to 58 us at ngspice's own step control, then the counted window from
every node's voltage with the flip-flops' aids; Design failures, "The counts bench in two parts"): every
count within one of the VCO's phase, least steps 4 / 4, 3 / 3, 5 / 6 (tt, ss_1v62_0c, ff_1v98_70c; low /
high), supply current 63.1 to 67.7 uA at tt; nine configurations SIGNOFF PASS and plarvo SIGNOFF FAIL:
the gain bench, with a watch on vco added to it in that commit, counted 47 against 49.26 at ss_1v62_0c
(low range, +0.4). 211.1 core-minutes, 64.1 minutes of wall time (counts 73.8, gain 39.0). Commit
63e733c puts the gain bench back to its deck of 54431c4: make test there (fresh clone, 8 cores) gave
SIGNOFF PASS for all ten configurations, exit 0, in 63.4 minutes and 215.5 core-minutes (counts 79.2,
gain 38.9; gain_err_pct -0.10 to +0.18). Later commits change documents, the pending list, comments
and how scripts/model.tcl reads its files (Tcl tests pass). The table above stays that of 54431c4.

## Running it

- `make channel`: the main job, the whole channel on transistors at the typical corner, five DC inputs
  in each range: each input's count of ones over 128 clock cycles, checked against the VCO's phase, and
  the least step between adjacent inputs.
- `make test`: the tests, as CI runs them (`.ci/run` calls it): the leaf cells' netlists from their
  schematics, every cell and level drawn in Magic (`make layout`), the extractions that the benches
  simulate (`make extracted`), the scripts' known-answer tests, `signoff run` on every configuration in
  signoff/, and the pending list, signoff/pending.

The project needs `signoff`, the project's sign-off tool (`signoff help`); only a last line of
`SIGNOFF PASS` is signed off (`SIGNOFF OPEN`: what failed is on signoff/pending, which holds every row
not met and every part not built). It also needs xschem, Magic, ngspice, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout and its Python module (`$PYTHON_EXE`), tclsh
with tcllib, gnuplot (apt package gnuplot-nox, for `make plots` only) and the SKY130 kit under
`$PDK_ROOT`. Other targets (one bench at one corner, the crossings, the characterization, the plots) are
listed in the project's Design notes, section "Make targets".

## Where each block lives

| file | block |
|---|---|
| `xschem/plarvo_bias.sch`, `plarvo_gm.sch`, `plarvo_mirror.sch`, `plarvo_ring.sch`, `plarvo_buf.sch` | the five leaf cells: bias, degenerated PMOS transconductor, low-voltage cascode mirror, five-stage current-starved ring VCO, level-restoring buffer |
| `spice/plarvo_f2d.spice` | XOR frequency-to-digital converter of sky130_fd_sc_hd cells |
| `spice/plarvo_core.spice`, `spice/plarvo_channel.spice` | the levels above: the core (the five cells) and the channel (core and converter; ports vdd vddr vss inp inn rng en iref clk y) |
| `layout/plarvo_*.tcl`, `layout/draw.tcl`, `layout/place.tcl` | every cell and level drawn by a Magic Tcl script (`make layout`: GDS and the macro's LEF under build/) |
| `rtl/plarvo_sinc2.sv`, `flow/` | sinc2 decimator (SystemVerilog) and its stock OpenROAD flow on sky130hd |
| `model/plarvo_channel_model.sv` | the channel's real-number model |
| `benches/`, `scripts/`, `tests/` | ngspice decks and Icarus benches, their Tcl measurements, the known-answer tests and planted faults |
| `signoff/` | the sign-off configurations: `plarvo.toml` (the locked rows), `plarvo_crossings.toml`, and each drawn cell's and level's own (DRC, LVS, extraction, one row) |
| `doc/` | datasheet, design notes, design review, Design failures, crossings and range characterization records, pictures |

![plarvo_channel](doc/layout/plarvo_channel.png)
