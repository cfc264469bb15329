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
HOME, on this project's 8-core machine) at commit 8aa357b on 2026-12-22, which is the circuits and
benches of this tree (later commits change documents and the pending list); the sign-off tool's own
tables of that run are build/signoff/CONFIG/spec/table.md. Locked corners: tt; ss_1v62_0c; ff_1v98_70c,
the short benches at both supply ends (1.62 V / 1.98 V). Netlists: "core extracted" is the core drawn
whole and simulated from its flat extraction, with the wiring between its cells; the converter's kit
cells and the benches' fixture stay on the kit's netlists (open item kit_cells_extracted), so the sign-off
marks those rows "met on the schematic". "model": the real-number model parameterised by the same
corner's block runs of the extracted core.

| row | limit | tt | ss_1v62_0c | ff_1v98_70c | netlists |
|---|---|---|---|---|---|
| count_monotonic_typ: least count step, five DC inputs a range | >= 1 | 4 / 4 (low / high) | | | core extracted |
| count_monotonic: the same at every corner | >= 1 | 4 / 4 | not measured | 5 / not measured | core extracted; pending |
| supply_current (tt, 1.8 V) | <= 80 uA | 63.0 to 67.5 | | | core extracted |
| startup, 1.62 V / 1.98 V | <= 32 us | 27.8 / 25.7 | 29.0 / 29.0 | 26.8 / 24.6 | core extracted |
| noise_low, 1 Hz to 250 Hz, ESTIMATE, 1.62 V / 1.98 V | <= 10 uVrms | 4.80 / 4.71 | 5.47 / 5.37 | 4.13 / 4.06 | core extracted |
| sdr_high, 250 mV, nine-point fit, 1.62 V / 1.98 V | >= 50 dB | 77.4 / 80.9 | 57.6 / 57.5 | 55.0 / 53.6 | core extracted |
| range ratio, typical; over 20 fixed-seed mismatch samples a corner | 9.5 to 10.5; goals within 5 % of typical | 9.968; 9.914 to 10.014 | 9.968 to 10.067 | 9.794 to 9.893 | leaves (schematic rows) |
| sndr_low, 25 mV peak - 1 dB, sinc2 | >= 48 dB | 70.4 | 58.2 | 55.1 | model |
| sndr_high_stretch (stretch) | >= 60 dB | 69.8 | 58.2 | 54.6 | model; missed, pending |
| model_gain, low / high range | -3 to +3 % | +0.10 / +0.26 | +0.08 / +0.08 | +0.22 / +0.41 | model against core extracted |
| decimator bench, reset test; flow: violations, setup, hold slack | 0, 0; 0, >= 0, >= 0 ns | 0, 0; 0, 240.6, 0.159 | | | RTL, Icarus, OpenROAD |

Counts (128 cycles, -0.8 to +0.8 of full scale), each checked against twice the VCO's interpolated
phase over its window: tt 51, 55, 60, 64, 68 (low) and 50, 55, 60, 64, 68 (high), all within one;
ss_1v62_0c 40, 44, 46, 49, 52 and 40, 43, 43, 50, 55; ff_1v98_70c 68, 74, 81, 86, 93 and 67, 73, 81, 87,
91. At ss_1v62_0c (both ranges) and ff_1v98_70c (high range) the simulated converter took a sample out
of time, the bench's check failed those runs (44 against 42.88 half cycles of the VCO; 43 against 45.97
and 55 against 52.42; 91 against 93.09), and count_monotonic stands on signoff/pending as not measured
there: the circuit's counts are not confirmed at those corners.

The drawn cells and levels, each in its own configuration (DRC in the kit's KLayout deck and Magic's
full rules, LVS, extraction, one row at the three corners):

| cell or level | row | limit | figure over the three corners | run |
|---|---|---|---|---|
| plarvo_channel (the macro, 0.546 mm2) | channel_cell_count: ones of y in 64 clocks at zero input, macro extracted | 19 to 52 | 30 / 23 / 40 (tt / ss / ff) | signoff sim at 8aa357b's benches |
| plarvo_core (0.546 mm2) | core_cell_f0: f0 at zero input, core extracted | 300 to 800 kHz | 463.1 / 359.7 / 626.3 kHz | signoff run at 61c8983 (the same drawing) |
| plarvo_f2d (592.6 um2) | f2d_count: ones in 128 clocks of a 470 kHz square, every kit cell extracted | 59.2 to 61.2 | 61 / 61 / 61 | signoff sim at 8aa357b's benches |
| plarvo_bias, plarvo_gm, plarvo_mirror, plarvo_ring, plarvo_buf | each cell's row (Design notes, Layout) | | unchanged drawings | |

Planted faults: core_range_pin (the transconductor's range pin tied to vdd in the core's netlist and drawing) is
caught by noise_low at 40.0 to 55.2 uVrms in the run at 8aa357b; gm_tail_width (the tails a hundred times
too narrow, schematic and layout script), sinc2_comb_tap (the decimator's first comb delay from the wrong
integrator), bias_layout_net_slip (a riser of the bias cell on the wrong track) and channel_f2d_vdd_track
(the converter's vdd riser on the bias cell's iref track in the macro's wiring, caught by the macro's
LVS) are listed in their configurations. In the run at 8aa357b, signoff/plarvo.toml caught its three faults (3 of 3).

Verdicts of that run: signoff/plarvo.toml SIGNOFF OPEN (only count_monotonic failed, and it is on the
pending list), every other configuration SIGNOFF PASS except plarvo_channel, which failed there because
`make test` did not make the macro's LVS schematic (build/lvs/plarvo_channel.spice); the next commit's
`make layout` makes it, and that configuration, run again on it in the working tree, ended SIGNOFF PASS
with its planted wiring fault caught. The run exited 2
on that failure, and took 72.7 minutes of wall time and 228.8 core-minutes (user and system time),
with the crossing sweep and probe runs beside it on the same machine, over the issue's 130 core-minutes:
the counts and gain benches take 2.5 to 3 times their earlier time (Design notes, "Run time"). Open on signoff/pending: count_monotonic (above), kit_cells_extracted (the
channel's benches on the macro's extraction), the stretch row sndr_high_stretch, f0_supply (review D5)
and startup_nodes (review E3).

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
