# Range characterization

The channel's gain in each range over supply and temperature, the range ratio, full-scale linearity on
transistors and on the model, offset and k_d2 under mismatch, the output to discard after en, the gain's
sensitivity to I_ref and the noise estimate's terms, measured outside CI. `make char` runs what is not run
yet (each part leaves a stamp in build/char; `rm -rf build/char` runs all again) and prints the tables
below, which `tclsh scripts/char.tcl report build/char` generates from the runs' own logs; its parts are
`make char-gain`, `char-iref`, `char-model` and `char-startup` (Makefile, section "Range
characterization"). The datasheet (doc folder) takes its typical curves and figures from here.

Netlists of every transistor figure here: the core's five cells (plarvo_bias, plarvo_gm, plarvo_mirror,
plarvo_ring, plarvo_buf) simulated from their extraction (capacitance only, parallel fingers merged,
`make extracted`), with the estimated wire loads between them; the kit's cells (the converter's sampler
flip-flop that loads the core in these decks, the bench fixture's drivers) from the kit's netlists, as in
the sign-off runs of the commits named below (since then the channel's benches simulate the macro's
extraction, with the converter's kit cells extracted in it). "Model" is the channel's real-number model
(model/plarvo_channel_model.sv) with the sinc2 decimator (rtl/plarvo_sinc2.sv) in Icarus, parameterised
by the block runs of the extracted core at the same corner. Noise figures are an ESTIMATE (.noise at the
operating point plus stated terms; benches/noise.sp says how each is formed).

## The runs

All on 2026-12-22, one thread a run, at most three runs at once (`-j 3`, `xargs -P 3`):

| part | command | commit | corners | runs | core-minutes |
|---|---|---|---|---|---|
| model | `signoff sim signoff/plarvo.toml model --corner tt,ss_1v62_0c,ff_1v98_70c -j 3 --out build/char/model`, then `tclsh scripts/char.tcl model build/char/model/spec/model/C build/char/fs` for each corner (`make char-model`) | 7f5c6ae (the model bench), scripts of 8490d7c | tt (1.8 V, 27 C), ss_1v62_0c (1.62 V, 0 C, passives high), ff_1v98_70c (1.98 V, 70 C, passives low) | 3 model bench runs (the nine-point fit and noise estimate of each range, the model at 1 dB under full scale), 12 Icarus tone records | 10.9 + 9.2 |
| gain | `make char-gain`: `signoff sim char/char.toml char_fit --corner tt --at rng=0,1 --at vdd=1.62,1.8,1.98 --at temp=0,27,70 -j 3 --out build/char/gain` | 8490d7c (circuits and benches of 7f5c6ae) | tt at 1.62, 1.8, 1.98 V and 0, 27, 70 C | 18 fit decks | 15.4 |
| I_ref | `make char-iref`: `signoff sim char/char.toml char_fit --corner tt --at rng=0,1 --at iref=4.5e-6,5.0e-6,5.5e-6 --at vdd=1.8 --at temp=27 -j 3 --out build/char/iref` | 8490d7c | tt, 1.8 V, 27 C | 6 fit decks | 6.4 |
| start-up | `make char-startup`: `tclsh scripts/char.tcl startup build/char/model/spec/model/tt build/char/startup` | 8490d7c | the model of tt | 10 Icarus runs | 0.03 |

char_fit (char/char.toml, scripts/char.tcl fit) runs the fit deck, benches/fit.sp, in the range given:
nine DC inputs from -1 to +1 of the range's full scale through the electrodes, the core loaded by the
converter's sampler flip-flop, each run from the operating point with the ring held and en rising at 1 us,
the frequency of ph5 from 8 us to 24 us by interpolated crossings (scripts/freq.tcl), the third-order fit
f(v) = f0 (1 + k_d1 v + k_d2 v^2 + k_d3 v^3) and its SDR at full scale (scripts/fit.tcl; Cardes et al.,
"SNDR Limits of Oscillator-Based Sensor Readout Circuits", section 5, equation 16). The gain is f0 k_d1
in Hz/V; in counts of the 128-cycle window (the count rows' 2 f T with T = 64 us) a full scale is
2 (128 / f_s) f0 k_d1 A, A the range's full scale. The model bench runs the same deck in both ranges at
each corner (scripts/model.tcl), and char.tcl model fits its waves again (the f0 must agree with the
bench's).

## 1. Gain of each range over supply and temperature (tt)

`make char-gain` (above): extracted core, tt.

| vdd (V) | temp (C) | low: f0 (kHz) | low: gain (MHz/V) | low: counts/FS | low: vs 1.8 V, 27 C | low: SDR at FS (dB) | high: f0 (kHz) | high: gain (MHz/V) | high: counts/FS | high: vs 1.8 V, 27 C | high: SDR at FS (dB) | gain ratio low/high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.62 | 0 | 449.0 | 3.4224 | 10.95 | -2.00 % | 66.2 | 449.2 | 0.3436 | 11.00 | -1.92 % | 66.6 | 9.960 |
| 1.8 | 0 | 447.6 | 3.4202 | 10.94 | -2.06 % | 66.9 | 447.7 | 0.3427 | 10.97 | -2.17 % | 69.1 | 9.979 |
| 1.98 | 0 | 445.8 | 3.4152 | 10.93 | -2.21 % | 64.9 | 445.9 | 0.3417 | 10.93 | -2.47 % | 66.0 | 9.995 |
| 1.62 | 27 | 471.5 | 3.5006 | 11.20 | +0.24 % | 79.0 | 471.7 | 0.3518 | 11.26 | +0.40 % | 79.7 | 9.952 |
| 1.8 | 27 | 469.4 | 3.4923 | 11.18 | +0.00 % | 80.7 | 469.6 | 0.3503 | 11.21 | +0.00 % | 84.8 | 9.968 |
| 1.98 | 27 | 467.1 | 3.4852 | 11.15 | -0.20 % | 78.9 | 467.3 | 0.3490 | 11.17 | -0.38 % | 76.9 | 9.986 |
| 1.62 | 70 | 508.9 | 3.6227 | 11.59 | +3.73 % | 75.3 | 509.1 | 0.3646 | 11.67 | +4.08 % | 70.1 | 9.935 |
| 1.8 | 70 | 505.9 | 3.6053 | 11.54 | +3.23 % | 67.1 | 506.1 | 0.3622 | 11.59 | +3.38 % | 65.6 | 9.954 |
| 1.98 | 70 | 502.9 | 3.5928 | 11.50 | +2.88 % | 66.4 | 503.1 | 0.3602 | 11.53 | +2.83 % | 64.1 | 9.973 |

- low range: gain -2.21 % to +3.73 % of its value at 1.8 V, 27 C over the nine points.
- high range: gain -2.47 % to +4.08 % of its value at 1.8 V, 27 C over the nine points.

The gain moves with temperature (+5.2 % to +6.1 % from 0 C to 70 C, with f0) and little with supply
(0.2 % to 1.2 % between 1.62 V and 1.98 V at one temperature, the most at 70 C in the high range). The ratio of the two ranges' gains, from the VCO's
frequency, is 9.935 to 9.995 over the nine points; at 1.8 V, 27 C it is 9.968, the same as the sign-off
run's range_ratio_typ from the transconductor's output current. Across the locked corners the gain
follows f0 (model bench runs, table 3): f0 k_d1 is 2.539 / 3.492 / 5.048 MHz/V in the low range and
0.2532 / 0.3503 / 0.5126 MHz/V in the high range at ss_1v62_0c / tt / ff_1v98_70c, 8.1 / 11.2 / 16.2
counts of the 128-cycle window a full scale. The gain is not trimmed on chip.

## 2. Range ratio over corners and mismatch

From the sign-off run, not rerun here: the README's Results (`make test`, `.ci/run`, at commit 3576d04
on 2026-12-22; gm_ratio bench, bias, transconductor, mirror and the ring held as its load, extracted
core): range_ratio_typ 9.968 at tt; with 20 fixed-seed mismatch samples a corner (rows range_ratio_high
and range_ratio_low) 9.914 to 10.014 at tt, 9.968 to 10.067 at ss_1v62_0c and 9.794 to 9.893 at
ff_1v98_70c: +0.99 % and -1.75 % of typical against the goals' 5 %. Over the twenty crossings of the
drawn core, no mismatch (`make crossings` at 3035a35; the project's Crossings record): 9.801 to 10.085,
-1.7 % / +1.2 %. The sign-off run `make test` (`.ci/run`) at commit 4989720 on 2026-12-22 gave the same
figures: 9.968 at tt; 9.914 to 10.014, 9.968 to 10.067 and 9.794 to 9.893 at the three corners; +0.99 %
and -1.75 % (README, section "Results").

## 3. Full-scale linearity on transistors and on the model

`make char-model` (above), at each locked corner's own supply and temperature. On transistors: the SDR
of the nine-point fit at the range's full scale (25 mV or 250 mV peak), extracted core. On the model,
with that corner's fit of the same range (f0, k_d1, k_d2, k_d3): a 10 Hz tone at full scale through the
sinc2 decimator, 4000 words at 2 kS/s after three of start-up, Hann window, 1 Hz to 250 Hz
(scripts/sndr.tcl): noise-free (the model's SDR, its own first-order quantization included) and with the
corner's noise estimate as the model's noise (SNDR); the model bench's own SNDR at 1 dB under full scale
(the rows sndr_low and sndr_high_stretch) beside them.

| corner | range | f0 (kHz) | k_d1 (1/V) | k_d2 (1/V^2) | k_d3 (1/V^3) | fit SDR at FS, extracted core (dB) | model SDR at FS, noise-free (dB) | model SNDR at FS (dB) | model SNDR at FS - 1 dB (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | low | 469.4 | 7.4399 | -0.02877 | 3.713 | 80.7 | 80.5 | 71.0 | 70.2 |
| tt | high | 469.6 | 0.7461 | -0.0001899 | 0.002303 | 84.8 | 84.2 | 71.2 | 70.3 |
| ss_1v62_0c | low | 363.3 | 6.9874 | 0.7166 | 2.43 | 57.8 | 57.8 | 57.5 | 58.4 |
| ss_1v62_0c | high | 363.5 | 0.6967 | 0.007388 | 0.01491 | 57.3 | 57.3 | 56.9 | 57.8 |
| ff_1v98_70c | low | 636.3 | 7.9341 | -1.196 | 8.937 | 54.5 | 54.5 | 54.4 | 55.4 |
| ff_1v98_70c | high | 636.5 | 0.8054 | -0.01333 | 0.006668 | 53.7 | 53.7 | 53.7 | 54.7 |

The model's noise-free SDR agrees with the fit's within 0.6 dB: its distortion is the fit's, and the
decimated quantization lies far under it. With noise, the low range reaches 71.0 dB at tt and is
distortion-bound at ss_1v62_0c and ff_1v98_70c, where k_d2 and k_d3 grow. The high range's SDR at
ss_1v62_0c (57.3 dB) and ff_1v98_70c (53.7 dB) differ from the README's sign-off run (57.8 and 53.5 dB
at 3576d04) by up to 0.5 dB: the fit deck now drives rng from a source of its own (benches/fit.sp since
67b1fa0), which moves the transient's time steps; the fit bench of 7f5c6ae run alone at ss_1v62_0c,
1.62 V gives 57.284 dB, the model bench's figure (`signoff sim signoff/plarvo.toml fit --corner
ss_1v62_0c --at vdd=1.62`, 1.9 core-minutes).

## 4. Offset and k_d2 under mismatch

On the drawn core, in both ranges: `make char-mismatch` (`signoff sim char/char.toml char_fit --corner tt
--at rng=0,1 --at vdd=1.8 --at temp=27 --samples 20 -j 8`, then `tclsh scripts/char.tcl mismatch
build/char/mismatch`), run on 2026-12-22 at commit f8dac4c with the circuits and benches of 537f230
(the sign-off run's); 20 fixed-seed mismatch samples at tt, 1.8 V, 27 C, each sample's seed the same in
both ranges; 40 fit decks, 33.9 core-minutes (5.2 minutes on 8 cores). Extracted core as above.

| range | samples | f0 least to greatest (kHz) | f0 sigma (kHz) | offset sigma (mV) | offset sigma (% of full scale) | k_d2 least to greatest (1/V^2) | k_d2 sigma | largest second harmonic at full scale (dBc) | SDR at full scale (dB) |
|---|---|---|---|---|---|---|---|---|---|
| low | 20 | 459.2 to 482.4 | 7.22 | 2.07 | 8.26 | -0.105 to 0.103 | 0.0503 | -75.0 | 73.6 to 84.0 |
| high | 20 | 459.3 to 482.2 | 7.13 | 20.4 | 8.14 | -0.00142 to 0.000279 | 0.000478 | -72.5 | 72.1 to 94.1 |

f0(high) - f0(low), the same sample: sigma 0.324 kHz over 20 samples.

- The zero-input f0 spreads alike in both ranges (7.2 kHz sigma, 1.5 % of f0), and a sample's f0 moves
  together in the two (its difference has a sigma of 0.32 kHz): the offset is set by the current
  mismatches that no range changes (the transconductor's two tails and the mirror, which subtract
  I_T - i from I_T + i, the centre current I_0, the ring), not by the pair's threshold mismatch, which
  the degeneration divides. Referred to the input through each range's gain it is 2.07 mV in the low
  range and 20.4 mV in the high range, about 8 % of full scale in both (untrimmed).
- k_d2 under mismatch gives a second harmonic of at most -75.0 dBc (low) and -72.5 dBc (high) at full
  scale, and the SDR at full scale stays at 72.1 dB or more: at tt the mismatch is not what limits the
  linearity (the process and temperature corners' bow is; section 3).
- An earlier run on the schematic (`make mismatch` at 22f95bc, the project's Crossings record, section
  "Mismatch at tt") found a f0 sigma of 3.99 kHz from the noise bench's transient (low range) and
  9.05 kHz from the fit bench (high range), different benches of different netlists; the run above, the
  same deck in both ranges on the drawn core, replaces it here.

## 5. Output to discard after en

By analysis. Before en the ring is held and y is 0. After en rises, the channel's start-up (the startup
row: supply at 90 % to the VCO period within 1 %, at most 32 us, 64 clocks; 25.5 to 28.5 us at the
locked corners in the README's run, at most 30.5 us over the crossings) and the converter's latency (y
taken at edge m is q[m-2] xor q[m-3]: 3 clocks) make the first 67 samples of y not the input's. The
startup row times a start from a supply ramp, with en raised with the supply; after en alone, with the
bias settled, the ring starts in its first period, so 67 is an upper bound (the startup_samples bench
counts 38 to 40 samples to discard after the supply reaches 90 %). The sinc2 decimator's word read at
rising edge r holds the bits of edges r - 2001 to r - 3 (1999 bits, weights 1 to 1000 to 1; the
decimator's self-checking bench, benches/dec_bench.sv, gives the alignment), so every word read up to
edge 2068 after en reaches a bit that is not the input's:

- decimator running through en: the words read at edges 1 to 2068 after en, three when the first word
  after en is read within 68 edges of en, else two. Discard the first 3 words after en (1.5 ms).
- decimator reset together with en (released at en, its first three bits held at 0): its words read at
  edges 1001 and 2001 reach back before the reset and over the held bits; the third, at 3001, is the
  first good one. Discard the first 2 words after the reset.

By the model with the decimator (benches/model_startup.sv in Icarus, `make char-startup`): the model of
tt's low range at 10 mV (40 % of full scale), no noise, y held at 0 before en and forced to ones for the
67 bits after en (the furthest from the settled density), the decimator reset 1001 to 2000 edges before
en, en placed so that the first word after en is read at the edge given; a word is "off" when it lies
outside the settled words (words 6 to 12) widened by R = 1000 (a settled word's own quantization):

```
startup: model of tt, low range, 10 mV; y forced to ones for the first 67 clocks after en (start-up 64 + latency 3)
en, first word at edge    1: analysis 3, model 3 words off (settled 504320 to 504334)
en, first word at edge    2: analysis 3, model 3 words off (settled 504321 to 504334)
en, first word at edge   34: analysis 3, model 2 words off (settled 504320 to 504333)
en, first word at edge   68: analysis 3, model 2 words off (settled 504321 to 504334)
en, first word at edge   69: analysis 2, model 2 words off (settled 504320 to 504334)
en, first word at edge  250: analysis 2, model 2 words off (settled 504320 to 504341)
en, first word at edge  500: analysis 2, model 2 words off (settled 504319 to 504336)
en, first word at edge  750: analysis 2, model 2 words off (settled 504321 to 504340)
en, first word at edge 1000: analysis 2, model 2 words off (settled 504321 to 504333)
decimator reset at en: analysis 2, model 2 words off
discard_words_max = 3
discard_words_reset = 2
discard_clocks = 67
```

The model's count never exceeds the analysis; where they differ (first word at edge 34 and 68) the third
word holds the forced bits only at its small end weights, within one settled word's quantization.

## 6. Gain's sensitivity to I_ref

`make char-iref` (above): I_ref at 4.5, 5.0 and 5.5 uA, tt, 1.8 V, 27 C, extracted core; the sensitivity
is 100 (G(5.5 uA) - G(4.5 uA)) / (1 uA G(5.0 uA)).

| range | gain at 4.5 uA (MHz/V) | at 5.0 uA | at 5.5 uA | gain sensitivity (%/uA) | f0 at 4.5 / 5.0 / 5.5 uA (kHz) | f0 sensitivity (%/uA) |
|---|---|---|---|---|---|---|
| low | 3.4623 | 3.4923 | 3.5201 | +1.65 | 424.9 / 469.4 / 513.8 | +18.94 |
| high | 0.3500 | 0.3503 | 0.3509 | +0.25 | 425.1 / 469.6 / 514.0 | +18.94 |

I_ref sets f0 nearly in proportion (the centre current I_0 and the ring's bias follow it), while k_d1
falls as f0 rises: the gain f0 k_d1 = K 2 G_m (K the ring's Hz per ampere, G_m set by the degeneration)
moves by 1.65 %/uA in the low range and 0.25 %/uA in the high range. So I_ref noise reaches the input
mostly as f0 noise: 10 ppm of I_ref moves f0 by 9.5 ppm, 1.27 uV at the low range's k_d1 of 7.44 /V,
which is the noise deck's I_ref term at tt (table 7).

## 7. The noise estimate's terms

`make char-model` (above): the noise deck (benches/noise.sp) in each range at each locked corner, its
terms as the deck prints them (core: .noise at the operating point with the ring held, devices and
electrodes; I_ref: 10 ppm rms of I_ref times the measured transfer from iref; ring jitter at the ring's
own power; quantization) and the starving-device term of the noise bench's post (scripts/noise.tcl);
the estimate is their root sum of squares, and agrees with the model bench's to 1e-4. f0 and k_d1 here
are the noise deck's own (two short transients at 0 and half the full scale). ESTIMATE.

| corner | range | core (.noise) | starving devices | I_ref (10 ppm) | ring jitter | quantization | estimate | f0 (kHz) | k_d1 (1/V) | ring power (uW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | low | 4.44 | 0.91 | 1.27 | 0.330 | 0.593 | 4.75 | 463.3 | 7.529 | 25.57 |
| tt | high | 44.42 | 9.08 | 12.67 | 3.286 | 5.913 | 47.56 | 463.5 | 0.755 | 25.57 |
| ss_1v62_0c | low | 5.10 | 1.04 | 1.41 | 0.379 | 0.815 | 5.47 | 362.2 | 7.015 | 22.33 |
| ss_1v62_0c | high | 51.51 | 10.45 | 14.10 | 3.796 | 8.166 | 55.16 | 362.4 | 0.699 | 22.34 |
| ff_1v98_70c | low | 3.78 | 0.78 | 1.14 | 0.283 | 0.412 | 4.06 | 623.0 | 8.072 | 30.18 |
| ff_1v98_70c | high | 37.32 | 7.69 | 11.19 | 2.782 | 4.046 | 40.01 | 623.3 | 0.821 | 30.19 |

The low range's estimate is 4.06 to 5.47 uVrms (row noise_low: at most 10); the core's .noise is 87 % of its
power at each corner. The I_ref term's transfer to the input is 0.114 / 0.127 / 0.141 uV per ppm rms of I_ref
in the low range (1.12 / 1.27 / 1.41 uV per ppm in the high range) at ff_1v98_70c / tt / ss_1v62_0c.
The input-referred density with each term is the datasheet's noise curve (`make plots`).
