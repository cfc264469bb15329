# Crossings

The specification's rows hold from 1.62 V to 1.98 V and from 0 C to 70 C; CI runs three locked corners
(tt; ss_1v62_0c; ff_1v98_70c), with the short benches at both supply ends. Before the corners count as
closed, each block's shortest bench runs once, outside CI, at the crossings that the range allows (Plarvo
specification, "The check"): both skews at both temperature ends, hot at low supply for ss, tt and ff,
fast and cold at high supply, and passives against transistors. `make crossings` runs them from
char/crossings.toml (each of its ten corners at 1.62 V and at 1.98 V, so twenty crossings) and prints the
tables below, which `tclsh scripts/crossings.tcl build/crossings` generates from the benches' own logs.
No mismatch. The section "The drawn core" holds figures of the extracted cells; the older sections are
from the schematic netlists with estimated wire loads.

Columns: the fit bench's high-range SDR at 250 mV and its k_d2, k_d3; the noise bench's zero-input f0
(low range) and its noise estimate; the gm_ratio bench's range ratio; the startup bench's start-up time;
the optable bench's least |V_DS| - |V_dsat| of the pair's devices and of the tails' devices over its three
inputs (0 V low range, +-250 mV high range). "no value": the run printed no figure.

Corners: sf_0c, sf_70c, fs_0c, fs_70c (both skews, 0 C and 70 C); ss_70c, tt_70c, ff_70c (70 C); ff_0c
(0 C); ss_0c_rclow (ss, 0 C, resistors and capacitors low); ff_70c_rchigh (ff, 70 C, resistors and
capacitors high). Process corners are the kit's; unnamed passives are typical.

## The macro drawn whole

`make crossings` at commit 54431c4 on 2026-12-23 (one `signoff sim` a bench, all ten corners at both
supply ends; 14 minutes of wall time on the 8-core machine, beside a CI run): the core's benches (fit,
noise, gm_ratio on the leaves, optable on the schematic) as in the section below, and the start-up bench
on the macro's extraction (the core and the converter's kit cells extracted whole;
layout/plarvo_channel.tcl). Every crossing row holds: SDR at least 58.0 dB (ff_70c, 1.98 V) against 50,
noise at most 5.36 uVrms (ff_70c_rchigh, 1.62 V) against 10, range ratio 9.801 to 10.085 against 9.5 to
10.5, start-up at most 29.7 us (sf_70c, 1.98 V) against 32, and the pair's and the tails' least
saturation margins 0.099 V (fs_70c, 1.62 V) and 0.097 V (sf_0c, 1.62 V). The table is the output of
`tclsh scripts/crossings.tcl build/crossings -tails "xgm.xmc1 xgm.xmc2"` for that run, as generated.

| crossing | SDR high (dB) | k_d2 (1/V^2) | k_d3 (1/V^3) | f0 (kHz) | noise (uVrms) | ratio | startup (us) | pair margin (V) | tail margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| ff_0c vdd=1.62 | 78.2 | -0.0005 | 0.0045 | 496.2 | 4.84 | 9.976 | 24.7 | 0.268 | 0.250 |
| ff_0c vdd=1.98 | 82.0 | -0.0003 | 0.0032 | 485.8 | 4.75 | 10.009 | 24.8 | 0.321 | 0.549 |
| ff_70c vdd=1.62 | 59.3 | -0.0060 | 0.0031 | 566.6 | 4.77 | 9.950 | 25.6 | 0.189 | 0.322 |
| ff_70c vdd=1.98 | 58.0 | -0.0070 | 0.0026 | 554.0 | 4.68 | 9.987 | 24.9 | 0.243 | 0.621 |
| ff_70c_rchigh vdd=1.62 | 64.7 | -0.0029 | 0.0005 | 514.0 | 5.36 | 10.050 | 25.3 | 0.190 | 0.322 |
| ff_70c_rchigh vdd=1.98 | 62.5 | -0.0037 | 0.0011 | 502.0 | 5.27 | 10.085 | 24.8 | 0.243 | 0.621 |
| fs_0c vdd=1.62 | 71.0 | 0.0017 | 0.0001 | 464.6 | 4.75 | 9.964 | 25.3 | 0.178 | 0.289 |
| fs_0c vdd=1.98 | 71.2 | 0.0017 | 0.0011 | 458.4 | 4.66 | 9.992 | 25.0 | 0.230 | 0.590 |
| fs_70c vdd=1.62 | 71.4 | 0.0003 | -0.0122 | 513.6 | 4.69 | 9.931 | 27.0 | 0.099 | 0.361 |
| fs_70c vdd=1.98 | 67.2 | -0.0025 | -0.0019 | 511.7 | 4.60 | 9.969 | 27.5 | 0.152 | 0.662 |
| sf_0c vdd=1.62 | 59.2 | 0.0034 | 0.0470 | 411.9 | 4.95 | 9.912 | 28.2 | 0.465 | 0.097 |
| sf_0c vdd=1.98 | 62.9 | 0.0044 | 0.0034 | 402.2 | 4.86 | 9.993 | 28.3 | 0.522 | 0.391 |
| sf_70c vdd=1.62 | 67.1 | -0.0021 | 0.0114 | 467.1 | 4.86 | 9.928 | 29.5 | 0.387 | 0.168 |
| sf_70c vdd=1.98 | 65.4 | -0.0030 | 0.0044 | 454.1 | 4.77 | 9.977 | 29.7 | 0.444 | 0.463 |
| ss_0c_rclow vdd=1.62 | 65.4 | 0.0026 | 0.0232 | 440.4 | 4.20 | 9.801 | 28.5 | 0.379 | 0.135 |
| ss_0c_rclow vdd=1.98 | 70.6 | 0.0021 | 0.0040 | 432.6 | 4.13 | 9.843 | 28.6 | 0.435 | 0.431 |
| ss_70c vdd=1.62 | 66.0 | 0.0028 | 0.0075 | 445.2 | 4.77 | 9.920 | 28.9 | 0.301 | 0.206 |
| ss_70c vdd=1.98 | 83.1 | -0.0002 | 0.0028 | 435.1 | 4.68 | 9.959 | 28.8 | 0.357 | 0.503 |
| tt_70c vdd=1.62 | 71.2 | -0.0014 | 0.0051 | 497.7 | 4.76 | 9.935 | 28.3 | 0.245 | 0.264 |
| tt_70c vdd=1.98 | 64.6 | -0.0034 | 0.0004 | 487.0 | 4.68 | 9.975 | 28.2 | 0.300 | 0.563 |

## The core drawn whole

The commands of `make crossings` (xargs two corners at a time instead of four, beside a CI run) at
commit 8aa357b on 2026-12-22: the core simulated from its flat extraction (the core drawn whole, the
wiring between the cells and no estimated wire load; layout/plarvo_core.tcl), the channel's start-up
with the converter on the kit's netlists. The fit bench at all twenty crossings: high-range SDR at least
58.0 dB (ff_70c at 1.98 V) against the 50 dB row, f0 408.6 to 573.5 kHz at zero input.

| crossing | vdd | f0 (kHz) | k_d1 (/V) | k_d2 (/V^2) | k_d3 (/V^3) | SDR (dB) |
|---|---|---|---|---|---|---|
| sf_0c | 1.62 | 413.3 | 0.7684 | 0.00338 | 0.0470 | 59.2 |
| sf_0c | 1.98 | 408.6 | 0.7690 | 0.00440 | 0.0034 | 62.9 |
| sf_70c | 1.62 | 470.4 | 0.7166 | -0.00208 | 0.0115 | 67.1 |
| sf_70c | 1.98 | 461.9 | 0.7181 | -0.00303 | 0.0044 | 65.4 |
| fs_0c | 1.62 | 469.3 | 0.7610 | 0.00172 | 0.0001 | 71.0 |
| fs_0c | 1.98 | 468.2 | 0.7612 | 0.00167 | 0.0011 | 71.2 |
| fs_70c | 1.62 | 520.0 | 0.7208 | 0.00026 | -0.0122 | 71.4 |
| fs_70c | 1.98 | 522.9 | 0.7136 | -0.00247 | -0.0019 | 67.2 |
| ss_70c | 1.62 | 448.2 | 0.7379 | 0.00280 | 0.0075 | 66.0 |
| ss_70c | 1.98 | 442.5 | 0.7369 | -0.00022 | 0.0028 | 83.1 |
| tt_70c | 1.62 | 502.5 | 0.7162 | -0.00145 | 0.0051 | 71.2 |
| tt_70c | 1.98 | 496.4 | 0.7161 | -0.00338 | 0.0004 | 64.6 |
| ff_70c | 1.62 | 573.5 | 0.6917 | -0.00598 | 0.0031 | 59.3 |
| ff_70c | 1.98 | 566.1 | 0.6929 | -0.00699 | 0.0026 | 58.0 |
| ff_0c | 1.62 | 501.1 | 0.7443 | -0.00047 | 0.0045 | 78.2 |
| ff_0c | 1.98 | 496.4 | 0.7462 | -0.00025 | 0.0032 | 82.0 |
| ss_0c_rclow | 1.62 | 441.9 | 0.9109 | 0.00262 | 0.0232 | 65.4 |
| ss_0c_rclow | 1.98 | 439.4 | 0.9115 | 0.00208 | 0.0040 | 70.6 |
| ff_70c_rchigh | 1.62 | 520.3 | 0.6123 | -0.00287 | 0.0005 | 64.7 |
| ff_70c_rchigh | 1.98 | 513.0 | 0.6136 | -0.00369 | 0.0011 | 62.5 |

The startup bench (the channel from a supply ramp, start-up time) and the noise bench (low range, the
estimate, zero-input f0) at the same crossings, from the same run. The gm_ratio bench ran at three
crossings and the optable bench at none before the sweep was stopped to leave the machine to a CI run:
neither is recorded here (the ratio rows are rows of the leaves, whose drawings did not change; the
section "The drawn core" below holds both from the sweep at 3035a35).

| crossing | start-up 1.62 / 1.98 V (us) | noise_low 1.62 / 1.98 V (uVrms, ESTIMATE) | f0 1.62 / 1.98 V (kHz) |
|---|---|---|---|
| sf_0c | 28.19 / 28.25 | 4.95 / 4.86 | 411.9 / 402.3 |
| sf_70c | 29.46 / 29.67 | 4.86 / 4.77 | 467.1 / 454.1 |
| fs_0c | 25.33 / 25.03 | 4.75 / 4.66 | 464.6 / 458.4 |
| fs_70c | 25.09 / 27.54 | 4.69 / 4.60 | 513.6 / 511.7 |
| ss_70c | 28.86 / 28.82 | 4.77 / 4.68 | 445.2 / 435.1 |
| tt_70c | 28.33 / 28.24 | 4.76 / 4.68 | 497.7 / 487.0 |
| ff_70c | 25.54 / 24.94 | 4.77 / 4.68 | 566.6 / 554.0 |
| ff_0c | 26.70 / 24.77 | 4.84 / 4.75 | 496.2 / 485.8 |
| ss_0c_rclow | 28.52 / 28.57 | 4.20 / 4.13 | 440.4 / 432.7 |
| ff_70c_rchigh | 27.20 / 24.80 | 5.36 / 5.27 | 514.0 / 502.0 |

Every recorded crossing meets the rows: start-up at most 29.67 us (sf_70c, 1.98 V) against 32 us, noise
at most 5.36 uVrms against 10, SDR at least 58.0 dB against 50.

## The drawn core

`make crossings` at commit 3035a35 (the circuits of the final CI run, 3576d04): the core's
five cells drawn (layout/) and simulated from their extraction with parallel fingers merged, the
estimated wire loads between the cells kept, the kit's cells on the kit's netlists; the ring's MIM at 14
x 14 um; the noise bench with 1 Tohm from every node to ground. All 50 runs ran, and no operating point
failed. The operating-point table reads devices by name, which an extraction does not keep, so the two
margin columns are the schematic's (`--schematic`). An earlier sweep of the drawn core, at 5ae516b with
the kit's cells extracted (since put back on their netlists, open item kit_cells_extracted), showed the
noise bench's operating point failing in silence at tt, 70 C, 1.98 V (10.39 uVrms; Design failures,
section "Sign-off of the drawn core").

| crossing | SDR high (dB) | k_d2 (1/V^2) | k_d3 (1/V^3) | f0 (kHz) | noise (uVrms) | ratio | startup (us) | pair margin (V) | tail margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| ff_0c vdd=1.62 | 77.0 | -0.0007 | 0.0038 | 502.7 | 4.84 | 9.976 | 26.1 | 0.268 | 0.250 |
| ff_0c vdd=1.98 | 76.0 | -0.0004 | 0.0070 | 492.3 | 4.75 | 10.009 | 24.4 | 0.321 | 0.549 |
| ff_70c vdd=1.62 | 59.5 | -0.0058 | 0.0023 | 573.9 | 4.77 | 9.950 | 26.2 | 0.189 | 0.322 |
| ff_70c vdd=1.98 | 57.8 | -0.0071 | 0.0038 | 561.3 | 4.68 | 9.987 | 25.2 | 0.243 | 0.621 |
| ff_70c_rchigh vdd=1.62 | 63.8 | -0.0031 | 0.0009 | 519.9 | 5.36 | 10.050 | 28.3 | 0.190 | 0.322 |
| ff_70c_rchigh vdd=1.98 | 62.5 | -0.0037 | 0.0008 | 507.9 | 5.27 | 10.085 | 27.1 | 0.243 | 0.621 |
| fs_0c vdd=1.62 | 71.7 | 0.0016 | 0.0009 | 470.6 | 4.75 | 9.964 | 26.8 | 0.178 | 0.289 |
| fs_0c vdd=1.98 | 71.4 | 0.0016 | -0.0000 | 464.4 | 4.66 | 9.992 | 24.9 | 0.230 | 0.590 |
| fs_70c vdd=1.62 | 71.4 | 0.0003 | -0.0122 | 520.1 | 4.69 | 9.931 | 27.5 | 0.099 | 0.361 |
| fs_70c vdd=1.98 | 67.6 | -0.0024 | -0.0007 | 518.3 | 4.60 | 9.969 | 26.4 | 0.152 | 0.662 |
| sf_0c vdd=1.62 | 59.2 | 0.0045 | 0.0406 | 417.5 | 4.95 | 9.912 | 29.9 | 0.465 | 0.097 |
| sf_0c vdd=1.98 | 63.6 | 0.0041 | -0.0000 | 407.8 | 4.86 | 9.993 | 27.7 | 0.522 | 0.391 |
| sf_70c vdd=1.62 | 67.6 | -0.0020 | 0.0109 | 473.4 | 4.86 | 9.928 | 29.0 | 0.387 | 0.168 |
| sf_70c vdd=1.98 | 66.4 | -0.0027 | 0.0029 | 460.3 | 4.77 | 9.977 | 27.7 | 0.444 | 0.463 |
| ss_0c_rclow vdd=1.62 | 65.1 | 0.0025 | 0.0254 | 447.1 | 4.20 | 9.801 | 27.8 | 0.379 | 0.135 |
| ss_0c_rclow vdd=1.98 | 69.5 | 0.0024 | 0.0051 | 439.3 | 4.13 | 9.843 | 28.0 | 0.435 | 0.431 |
| ss_70c vdd=1.62 | 65.4 | 0.0029 | 0.0096 | 451.1 | 4.77 | 9.920 | 30.5 | 0.301 | 0.206 |
| ss_70c vdd=1.98 | 77.7 | -0.0003 | 0.0055 | 441.0 | 4.68 | 9.959 | 29.4 | 0.357 | 0.503 |
| tt_70c vdd=1.62 | 70.1 | -0.0017 | 0.0044 | 504.2 | 4.76 | 9.935 | 29.7 | 0.245 | 0.264 |
| tt_70c vdd=1.98 | 65.0 | -0.0032 | 0.0005 | 493.5 | 4.68 | 9.975 | 26.6 | 0.300 | 0.563 |

Over the twenty crossings: high-range SDR at least 57.8 dB (ff_70c, 1.98 V); noise 4.13 to 5.36 uVrms;
range ratio 9.801 to 10.085, -1.7 % / +1.2 % of the typical 9.968; start-up at most 30.5 us (ss_70c, 1.62
V; the row is 32 us); zero-input f0 407.8 to 573.9 kHz, inside the plan's 350 to 650 kHz, and the
locked corners' 356.2 kHz (ss_1v62_0c, 1.98 V, noise bench) and 646.1 kHz (ff_1v98_70c, 1.62 V, fit
bench) bound it; f0 moves 0.3 to 2.4 % between the supply ends at one crossing (D5, open).

## After the repairs

`make crossings` at commit 8dc50ca (the circuits of the corner work, review findings D1 to D8 and E1;
the fit bench from the held operating point, ph5 timed at 0.7 V). All 50 runs ran. The tail margin here
is that of the tails' cascodes MC1 and MC2, which take the signal swing; the tail devices under them sit
at 0.060 to 0.068 V over V_dsat by design (Plarvo: findings of the plan's review, section "The changed
plan").

- sdr_high at least 58.5 dB at every crossing (ff_70c, 1.98 V); at least 50 dB is the row, 53 dB the
  repairs' target (D1). The kept crossings are rows of signoff/plarvo_crossings.toml.
- The ring runs everywhere: f0 412.1 to 600.9 kHz over the crossings (355.9 to 676.8 kHz with the locked
  corners, above the plan's 650 kHz at ff_1v98_70c: D6, open); between the supply ends f0 moves 1.1 %
  (fs_70c) to 3.3 % (sf_70c) (D5, open against 1 %).
- Range ratio 9.788 (ss_0c_rclow, 1.62 V) to 10.080 (ff_70c_rchigh, 1.98 V) against 9.960 at tt, 1.8 V
  (the sign-off run's range_ratio_typ): -1.7 % to +1.2 % (D3).
- Noise estimate 4.10 to 5.35 uVrms (D8); start-up 25.1 to 29.3 us (sf_0c, 1.62 V), under the 32 us row.
- The pair's least margin 0.098 V (fs_70c, 1.62 V; D4), the tail cascodes' 0.097 V (sf_0c, 1.62 V).

| crossing | SDR high (dB) | k_d2 (1/V^2) | k_d3 (1/V^3) | f0 (kHz) | noise (uVrms) | ratio | startup (us) | pair margin (V) | tail margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| ff_0c vdd=1.62 | 77.7 | -0.0004 | 0.0051 | 517.7 | 4.83 | 9.971 | 25.1 | 0.268 | 0.250 |
| ff_0c vdd=1.98 | 78.3 | 0.0005 | 0.0042 | 503.7 | 4.74 | 10.003 | 25.7 | 0.321 | 0.550 |
| ff_70c vdd=1.62 | 59.3 | -0.0059 | 0.0034 | 600.9 | 4.76 | 9.944 | 26.4 | 0.188 | 0.322 |
| ff_70c vdd=1.98 | 58.5 | -0.0065 | 0.0037 | 583.7 | 4.67 | 9.982 | 25.8 | 0.242 | 0.622 |
| ff_70c_rchigh vdd=1.62 | 64.8 | -0.0028 | 0.0014 | 537.1 | 5.35 | 10.045 | 27.2 | 0.189 | 0.322 |
| ff_70c_rchigh vdd=1.98 | 63.7 | -0.0032 | 0.0027 | 521.3 | 5.26 | 10.080 | 26.4 | 0.243 | 0.621 |
| fs_0c vdd=1.62 | 72.6 | 0.0014 | 0.0004 | 490.9 | 4.73 | 9.956 | 25.3 | 0.177 | 0.290 |
| fs_0c vdd=1.98 | 71.0 | 0.0017 | 0.0019 | 481.0 | 4.64 | 9.984 | 25.9 | 0.229 | 0.590 |
| fs_70c vdd=1.62 | 70.5 | 0.0009 | -0.0118 | 552.4 | 4.67 | 9.923 | 27.0 | 0.098 | 0.362 |
| fs_70c vdd=1.98 | 69.2 | -0.0020 | -0.0011 | 546.4 | 4.59 | 9.961 | 25.9 | 0.150 | 0.662 |
| sf_0c vdd=1.62 | 58.9 | 0.0039 | 0.0462 | 423.6 | 4.93 | 9.906 | 29.3 | 0.464 | 0.097 |
| sf_0c vdd=1.98 | 59.6 | 0.0065 | 0.0007 | 412.1 | 4.84 | 9.984 | 27.4 | 0.521 | 0.391 |
| sf_70c vdd=1.62 | 69.0 | -0.0015 | 0.0107 | 484.9 | 4.84 | 9.921 | 28.2 | 0.386 | 0.169 |
| sf_70c vdd=1.98 | 71.3 | -0.0016 | 0.0010 | 469.1 | 4.75 | 9.968 | 27.1 | 0.443 | 0.464 |
| ss_0c_rclow vdd=1.62 | 64.2 | 0.0034 | 0.0231 | 462.6 | 4.18 | 9.788 | 28.6 | 0.377 | 0.135 |
| ss_0c_rclow vdd=1.98 | 66.4 | 0.0034 | 0.0051 | 452.1 | 4.10 | 9.829 | 29.1 | 0.433 | 0.431 |
| ss_70c vdd=1.62 | 63.3 | 0.0039 | 0.0083 | 465.9 | 4.74 | 9.910 | 29.1 | 0.300 | 0.207 |
| ss_70c vdd=1.98 | 74.2 | 0.0011 | 0.0028 | 452.4 | 4.66 | 9.946 | 28.5 | 0.356 | 0.503 |
| tt_70c vdd=1.62 | 72.9 | -0.0011 | 0.0055 | 524.2 | 4.74 | 9.928 | 28.2 | 0.244 | 0.265 |
| tt_70c vdd=1.98 | 66.2 | -0.0027 | 0.0048 | 509.4 | 4.66 | 9.967 | 27.6 | 0.299 | 0.563 |


## Mismatch at tt

`make mismatch` at commit 22f95bc: 20 fixed-seed mismatch samples at tt, 1.8 V, 27 C, of the noise bench
(zero-input f0, low range) and of the fit bench (high range), schematic. Over the samples:

- zero-input f0, low range: 465.5 to 482.0 kHz, sigma 3.99 kHz (0.84 %); nominal 475.3 kHz;
- f0 of the high range's fit: 464.2 to 500.1 kHz, sigma 9.05 kHz;
- k_d2: -0.00068 to 0.00144 /V^2, sigma 0.00055 /V^2; k_d3: -0.0020 to 0.0065 /V^3;
- sdr_high_db: 72.2 to 93.4 dB; noise estimate 4.71 to 4.76 uVrms.

The range ratio's own mismatch runs (20 samples at each locked corner) are the sign-off run's
(rows range_ratio_high and range_ratio_low). Each sample's figures, as `make mismatch` prints them
(generated by scripts/crossings.tcl; the ratio, start-up and optable columns are not run there):

| crossing | SDR high (dB) | k_d2 (1/V^2) | k_d3 (1/V^3) | f0 (kHz) | noise (uVrms) | ratio | startup (us) | pair margin (V) | tail margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt vdd=1.8 | 82.1 | 0.0001 | 0.0037 | 475.3 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=1 | 81.5 | 0.0005 | 0.0004 | 482.0 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=2 | 78.9 | 0.0001 | 0.0054 | 475.4 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=3 | 79.0 | 0.0006 | 0.0030 | 465.5 | 4.72 | not run | not run | not run | not run |
| tt vdd=1.8 sample=4 | 81.0 | 0.0005 | -0.0020 | 477.2 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=5 | 77.1 | 0.0007 | 0.0029 | 478.4 | 4.75 | not run | not run | not run | not run |
| tt vdd=1.8 sample=6 | 80.2 | -0.0005 | 0.0029 | 473.3 | 4.72 | not run | not run | not run | not run |
| tt vdd=1.8 sample=7 | 74.1 | 0.0011 | 0.0040 | 475.7 | 4.76 | not run | not run | not run | not run |
| tt vdd=1.8 sample=8 | 76.8 | 0.0009 | 0.0007 | 474.4 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=9 | 76.9 | 0.0007 | 0.0038 | 475.2 | 4.74 | not run | not run | not run | not run |
| tt vdd=1.8 sample=10 | 75.9 | 0.0009 | 0.0036 | 477.7 | 4.72 | not run | not run | not run | not run |
| tt vdd=1.8 sample=11 | 77.7 | -0.0005 | 0.0047 | 473.0 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=12 | 76.8 | 0.0003 | 0.0065 | 470.4 | 4.71 | not run | not run | not run | not run |
| tt vdd=1.8 sample=13 | 93.4 | 0.0000 | 0.0010 | 471.6 | 4.71 | not run | not run | not run | not run |
| tt vdd=1.8 sample=14 | 77.7 | 0.0006 | 0.0036 | 472.6 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=15 | 77.1 | 0.0007 | 0.0023 | 481.1 | 4.72 | not run | not run | not run | not run |
| tt vdd=1.8 sample=16 | 77.1 | -0.0007 | 0.0040 | 473.5 | 4.75 | not run | not run | not run | not run |
| tt vdd=1.8 sample=17 | 78.4 | 0.0002 | 0.0058 | 473.2 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=18 | 75.7 | 0.0010 | 0.0005 | 474.2 | 4.73 | not run | not run | not run | not run |
| tt vdd=1.8 sample=19 | 80.7 | 0.0005 | 0.0019 | 467.3 | 4.71 | not run | not run | not run | not run |
| tt vdd=1.8 sample=20 | 72.2 | 0.0014 | 0.0015 | 473.2 | 4.71 | not run | not run | not run | not run |


## The first cut

`make crossings` at commit 4919444, whose circuits are those of 7b08c4a (the first cut), with the fit
bench of that commit (each input from a supply ramp, measured 16 us after en). The misses it shows are
the review findings D1 to D4 (Plarvo: findings of the plan's review, "Review after the first cut"):

- sdr_high (at least 50 dB) missed hot at low supply at every process (tt_70c 41.5, ss_70c 39.3, ff_70c
  44.3, ff_70c_rchigh 46.8 dB at 1.62 V) and at fs_70c at both ends (38.6 and 40.7 dB): D1, and at fs
  D4 (the pair's margin 0.034 V).
- At sf_0c and 1.62 V the ring nearly stalls: the noise, fit and startup benches give no figure (D2).
- The range ratio is 9.613 at sf_0c and 1.62 V, 5.0 % under its typical 10.118 (D3); the tails' margin is
  0.198 V there, under the 0.2 V of review R3.
- f0 at zero input spans 444.6 to 666.1 kHz over the crossings (D6) and moves by up to 23 % between the
  supply ends at one corner (fs_70c: 666.1 and 510.9 kHz; D5).

| crossing | SDR high (dB) | k_d2 (1/V^2) | k_d3 (1/V^3) | f0 (kHz) | noise (uVrms) | ratio | startup (us) | pair margin (V) | tail margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| ff_0c vdd=1.62 | 63.9 | -0.0032 | 0.0175 | 479.5 | 5.08 | 10.057 | 11.5 | 0.216 | 0.354 |
| ff_0c vdd=1.98 | 56.4 | -0.0089 | 0.0037 | 526.8 | 5.00 | 10.194 | 10.6 | 0.269 | 0.656 |
| ff_70c vdd=1.62 | 44.3 | 0.0360 | 0.0082 | 647.4 | 4.97 | 10.142 | 12.2 | 0.124 | 0.439 |
| ff_70c vdd=1.98 | 58.4 | 0.0069 | 0.0027 | 565.4 | 4.91 | 10.244 | 12.5 | 0.177 | 0.740 |
| ff_70c_rchigh vdd=1.62 | 46.8 | 0.0239 | 0.0048 | 568.6 | 5.59 | 10.166 | 12.7 | 0.125 | 0.439 |
| ff_70c_rchigh vdd=1.98 | 63.0 | 0.0036 | 0.0006 | 497.7 | 5.52 | 10.274 | 12.7 | 0.178 | 0.740 |
| fs_0c vdd=1.62 | 52.5 | 0.0149 | 0.0064 | 488.8 | 4.98 | 10.109 | 12.2 | 0.125 | 0.395 |
| fs_0c vdd=1.98 | 87.3 | -0.0002 | 0.0009 | 507.8 | 4.91 | 10.215 | 10.9 | 0.176 | 0.698 |
| fs_70c vdd=1.62 | 38.6 | 0.0767 | -0.1557 | 666.1 | 4.90 | 10.181 | 13.0 | 0.034 | 0.480 |
| fs_70c vdd=1.98 | 40.7 | 0.0577 | -0.0143 | 510.9 | 4.82 | 10.256 | 13.6 | 0.085 | 0.782 |
| sf_0c vdd=1.62 | no value | no value | no value | no value | no value | 9.613 | no value | 0.415 | 0.198 |
| sf_0c vdd=1.98 | 56.6 | -0.0090 | 0.0085 | 444.6 | 5.10 | 10.054 | 10.9 | 0.472 | 0.494 |
| sf_70c vdd=1.62 | 54.8 | 0.0091 | 0.0478 | 527.2 | 5.03 | 9.912 | 13.5 | 0.324 | 0.282 |
| sf_70c vdd=1.98 | 63.3 | -0.0038 | 0.0072 | 540.0 | 4.97 | 10.142 | 13.2 | 0.381 | 0.579 |
| ss_0c_rclow vdd=1.62 | 56.9 | 0.0049 | 0.0775 | 447.7 | 4.38 | 9.776 | 12.4 | 0.327 | 0.236 |
| ss_0c_rclow vdd=1.98 | 61.7 | -0.0058 | 0.0087 | 501.2 | 4.33 | 10.039 | 11.8 | 0.383 | 0.534 |
| ss_70c vdd=1.62 | 39.3 | 0.0701 | 0.0399 | 544.5 | 4.93 | 9.984 | 13.2 | 0.237 | 0.320 |
| ss_70c vdd=1.98 | 48.4 | 0.0230 | 0.0127 | 516.8 | 4.88 | 10.156 | 12.6 | 0.293 | 0.618 |
| tt_70c vdd=1.62 | 41.5 | 0.0519 | 0.0243 | 589.0 | 4.95 | 10.073 | 12.8 | 0.180 | 0.380 |
| tt_70c vdd=1.98 | 52.7 | 0.0136 | 0.0076 | 542.0 | 4.89 | 10.204 | 13.2 | 0.235 | 0.680 |

