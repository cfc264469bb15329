# Plarvo

Plarvo is product IP for a SKY130 wearable patch chip: a VCO-based biopotential digitizer. One
differential ECG channel goes in; a 2 MS/s first-order sigma-delta bitstream comes out, which a sinc2
decimator (to come) turns into 2 kS/s. It reaches for 10 uVrms input-referred noise from 1 Hz to 250 Hz in
its 25 mV range, and takes ten times larger signals in its 250 mV range.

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
```

| file | block |
|---|---|
| `xschem/plarvo_bias.sch` | bias: pfet_01v8_lvt diode on iref gives vbp; a second branch gives the mirror's cascode gate vbc |
| `xschem/plarvo_gm.sch` | degenerated PMOS transconductor, two tails, res_high_po degeneration switched by rng |
| `xschem/plarvo_mirror.sch` | low-voltage cascode mirror in nfet_01v8 and the centre current I_0 |
| `xschem/plarvo_ring.sch` | five-stage current-starved ring VCO, stage 1 a starved NAND with en |
| `xschem/plarvo_buf.sch` | level-restoring buffer on ph5 |
| `spice/plarvo_f2d.spice` | XOR frequency-to-digital converter of sky130_fd_sc_hd cells |
| `spice/plarvo_core.spice` | bias, transconductor, mirror, ring, buffer, with estimated wire loads |
| `spice/plarvo_channel.spice` | core and converter: the whole circuit |

## Results

Figures of the run `make test` (that is, `signoff run signoff/plarvo.toml`) at commit 01bbb04 on
2026-12-21 (later commits change only comments and documents), in a fresh clone on this project's 8-core machine; the sign-off tool's own table of that run
is build/signoff/plarvo/spec/table.md. Every figure is from the schematic netlists with estimated wire
loads (no layout is drawn yet), at the corners tt, ss_1v62_0c and ff_1v98_70c; the crossings have not
been run. The run's verdict was SIGNOFF OPEN: every failed item is on signoff/pending (the model, the
decimator and their rows are not built yet), so nothing is signed off.

| row | limit | tt | ss_1v62_0c | ff_1v98_70c | status |
|---|---|---|---|---|---|
| count_monotonic_typ: least count step, five DC inputs a range, whole channel | >= 1 count | 4 (both ranges) | | | met |
| count_monotonic: the same at every corner | >= 1 count | 4 | 3 | 7 | met |
| supply_current: core and converter, tt, 1.8 V, 27 C | <= 80 uA | 63.5 to 67.8 | | | met |
| startup: supply at 90 % to the VCO period within 1 % | <= 32 us | 12.1 | 12.9 | 13.1 | met |
| noise_low: low range, 1 Hz to 250 Hz, ESTIMATE | <= 10 uVrms | 4.97 | 5.69 | 4.25 | met (schematic; the row names the extracted core) |
| noise_low_stretch | <= 6 uVrms | 4.97 | 5.69 | 4.25 | met (stretch) |
| sdr_high: high range at 250 mV, nine-point third-order fit | >= 50 dB | 71.8 | 55.7 | 54.3 | met (schematic; the row names the extracted core) |
| range_ratio_typ | 9.5 to 10.5 | 10.118 | | | met (stretch) |
| range_ratio_high / _low, 20 fixed-seed mismatch samples a corner | <= 10.5 / >= 9.5 | 10.05 to 10.16 | 9.71 to 9.80 | 10.11 to 10.21 | met (stretch) |
| goals: ratio within 5 % of typical | <= 5 % | +0.92 % above, -4.04 % below | | | met |
| sndr_low, sndr_high_stretch, model_gain | | | | | not built (pending) |
| decimator rows | | | | | not built (pending) |

Counts of the whole channel at tt in that run (128 cycles; -0.8, -0.4, 0, +0.4, +0.8 of full scale):
56, 60, 65, 71, 75 in the low range and 56, 60, 66, 71, 75 in the high range.

### Run time

Measured in the same run, eight benches running at once on 8 cores (one thread each): counts 8.1 and 8.4
minutes (low and high range) at tt, fit 3.0 minutes, startup 0.9 minutes, noise 0.27 minutes, gm_ratio
0.2 minutes a sample (61 samples over the corners). The whole `.ci/run` took 9 minutes 19 seconds of wall
time and 72 core-minutes.

## Design notes

- The degeneration's physical R_l is 41.7 k, not the plan's 50 k: with the pair's wells at vdd (review
  R2) the body effect multiplies it by 1 + g_mb/g_m = 1.19, so the effective 49.6 k gives the planned
  G_m of 36 uS and u = 0.10.
- The ring's phases swing between clamp levels (0.27 V to 1.40 V at tt), not rail to rail as the plan's
  voltage-window table has it: source-follower clamps hold the idle starving devices' drains, which keeps
  the ring's frequency linear in I_c (Design failures, section "plarvo_ring, plarvo_buf (first cut)"). plarvo_buf restores ph5 to the rails.
- f0 is 653 kHz at ff_1v98_70c and 348 kHz at ss_1v62_0c (noise bench, make test run below), just
  outside the plan's 350 to 650 kHz window at both ends; the count steps stay above 1 and the 2 MHz
  clock's 1 MHz ceiling is not reached. To be centred with the corner work.
- The benches simulate one copy of the circuit once per DC input rather than several copies in one
  transient, and add simulator breakpoints after each clock edge (a pulse source on its own resistor in
  the bench): both are explained in Design failures, section "Benches".
- Noise is an estimate: .noise at the operating point with the ring held (en = 0), plus the starving
  devices' term from the replica branch, the I_ref term from the interface requirement, and the stated
  ring-jitter and quantization terms (benches/noise.sp says how each is formed).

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
  the schematics, runs the measurement scripts' known-answer tests, runs `signoff run` on
  `signoff/plarvo.toml`, and prints `signoff/pending`.

Other targets: `make netlist`, `make bench-NAME CORNER=...` (one bench at one corner: counts, startup,
noise, fit, gm_ratio, optable), `make optable` (operating points at tt), `make signoff`, `make tcltest`.

The project needs `signoff`, the project's sign-off tool (`signoff help`), with xschem, ngspice, tclsh
with tcllib and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that what failed is on the pending list, `signoff/pending`, which holds every row not
met and every part not built yet.
