* noise: low-range input-referred noise, 1 Hz to 250 Hz; with its post, prints noise_low_uvrms, an ESTIMATE
* The technique is input-referred phase noise (Cardes et al., "SNDR Limits of Oscillator-Based Sensor
* Readout Circuits", section 3): ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise of this clocked circuit is estimated as the root sum of squares of
*  - .noise of the core at its operating point (en = 0, the ring held), output at ictl, referred to the
*    differential input: the transconductor, mirror, bias, I_0, the ring's control diode and the
*    electrodes, each device's share printed;
*  - the starving-device term: the ring's header and footer devices, from the noise of its control
*    diode and replica branch (a second .noise, output at the headers' bias node);
*  - the bias-current term: the interface requirement on I_ref noise (10 ppm rms of I_ref, 1 Hz to
*    250 Hz; second review of the plan, case 2) times the measured transfer from iref to the input;
*  - the ring-jitter term: a ring figure of merit of 155 dB at the ring's own power P,
*    L(df) df^2 = f0^2 10^(-15.5) (1 mW / P), referred by S_r = 2 L(df) df^2 / (k_d1 f0)^2;
*  - the quantization term: (1/12)(pi^2/3)/OSR^3 in density, over (dd/dv)^2 with dd/dv = 2 f0 k_d1 / f_s.
* f0 and k_d1 come from two short transients of this core at this corner (0 and half the full scale,
* +12.5 mV in the low range), timing ph5
* at 0.7 V, inside its swing between the ring's clamp levels at every corner and crossing.
* The core is simulated from its flat extraction (the core drawn whole), where every device has a
* number for a name: the deck prints every device's share of both .noise runs, and the post,
* scripts/noise.tcl, finds the ring's control diode, replica and pfet diode by the nets they join in
* the core's netlist of this run (cells.spice), forms the starving-device term and prints
* noise_low_uvrms, the root sum of squares of the five terms.
*---- Include ------------------------------------------------------------------------------------
.include ../spice/plarvo_core.spice
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param iref=5u iref_noise_ppm=10 fs=2meg fhi=250 flo=1
* rng: 0 low range (the row's), 1 high; span: the range's full scale, V. The model bench runs this deck
* in both ranges (scripts/model.tcl).
.param rng=0 span=0.025
.csparam span={span}
* 1 Tohm from every node to ground, for the operating point that .noise and .ac compute again: on the
* drawn core it failed at tt, 70 C and ff, 0 C, 1.98 V (gmin and source stepping both), and ngspice
* then analyses the last iterate in silence (inoise 9 to 11 uVrms with the bias diode's share at 7 uV);
* the long-channel stacks' midpoints have no DC path but through their devices (review E3). Its
* current is 2 pA at 2 V and its noise current 1.3e-16 A/rtHz, far under every device's.
.option rshunt=1e12
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
* the ring's and its buffer's supply pin, from a source of its own: its current is the ring's power
vddr vddr 0 {vdd}
* The bias current from an ideal, noiseless sink: the user's sink noise enters as the stated term.
iref iref 0 dc {iref} ac 0
* en low for the operating point and .noise; it rises at 2 us in the transients.
ven ens 0 pwl(0 0 2u 0 2.002u {vdd})
xen ens en vdd 0 drive
vrng rngs 0 {rng*vdd}
xrng rngs rngp vdd 0 drive
* differential source at 0.5 V common mode, through the electrodes
vd vdiff 0 dc 0 ac 1
xin vdiff inp inn diff_input
* parameters that the control section reads
vpar_iref par_iref 0 {iref}
vpar_ppm par_ppm 0 {iref_noise_ppm}
vpar_fs par_fs 0 {fs}
vpar_band par_band 0 {fhi - flo}
*---- DUT: the core, loaded by a converter's sampler flip-flop ------------------------------------
xc vdd vddr 0 inp inn rngp en iref vco plarvo_core
xl 0 vco 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
*---- Control ------------------------------------------------------------------------------------
.control
op
let p_iref = v(par_iref)
let p_ppm = v(par_ppm)
let p_fs = v(par_fs)
let p_band = v(par_band)
set p_iref = $&p_iref
set p_ppm = $&p_ppm
set p_fs = $&p_fs
set p_band = $&p_band
let vdd_now = v(vdd)
set vdd_now = $&vdd_now
* .noise at ictl, referred to the differential input, 1 Hz to 250 Hz
noise v(xc.ictl) vd dec 20 1 250 1
setplot noise2
echo "noise at ictl: each device's share of the input-referred noise, V rms over 1 Hz to 250 Hz (inoise_total.*)"
print all
let n_core = inoise_total
set n_core = $&n_core
* (the ring's control diode's share, for the footers' own term, is read from these lines by the post;
* its 0.58 k source resistor, poly with thermal noise only, stays in the core total)
* .noise at the headers' bias node (the ring's vbp), referred to the input: the replica branch
noise v(xc.xring.vbp) vd dec 20 1 250 1
setplot noise4
echo "noise at the ring's header bias: each device's share referred to the input, V rms (inoise_total.*)"
print all
echo "end of the device shares"
* the input-referred density from 1 Hz to 1 MHz, five points a decade, V/rtHz (for the model's noise
* and the datasheet)
noise v(xc.ictl) vd dec 5 1 1meg
setplot noise5
set wr_singlescale
set wr_vecnames
wrdata density.dat inoise_spectrum
* transfer from iref to the input: two small-signal runs at 10 Hz
ac lin 1 10 10
let h_in = mag(v(xc.ictl))
set h_in = $&h_in
alter @vd[acmag] = 0
alter @iref[acmag] = 1
ac lin 1 10 10
let h_iref = mag(v(xc.ictl))
let n_iref = h_iref / $h_in * $p_iref * $p_ppm * 1e-6
set n_iref = $&n_iref
alter @iref[acmag] = 0
alter @vd[acmag] = 1
* f0, k_d1 and the ring's power: two transients started by en at 2 us
tran 2n 40u 0 10n
meas tran tper_zero trig v(xc.ph5) val=0.7 rise=3 targ v(xc.ph5) val=0.7 rise=11
meas tran iddr_run avg i(vddr) from=10u to=40u
let f_zero = 8 / tper_zero
set f_zero = $&f_zero
* the ring's power: the current of its own supply pin while running (stages, replica, clamp bias and
* the buffer)
let i_ring = -iddr_run
set i_ring = $&i_ring
let vstep = 0.5 * span
set vstep = $&vstep
alter vd dc = $vstep
tran 2n 40u 0 10n
meas tran tper_plus trig v(xc.ph5) val=0.7 rise=3 targ v(xc.ph5) val=0.7 rise=11
let f_plus = 8 / tper_plus
let k_d1 = (f_plus - $f_zero) / ($f_zero * $vstep)
let f0 = $f_zero
* The starving-device term is the post's (scripts/noise.tcl, which holds its derivation).
let p_ring = $vdd_now * $i_ring
* ring-jitter term at the ring's own power
let s_jit = 2 * 10^(-15.5) * (1e-3 / p_ring) / (k_d1 * k_d1)
let n_jit = sqrt(s_jit * $p_band)
* quantization term, first-order shaping, OSR = f_s / (2 f_hi)
let osr = $p_fs / (2 * 250)
let ddv = 2 * f0 * k_d1 / $p_fs
let n_q = sqrt((1 / 12) * (pi * pi / 3) / (osr * osr * osr)) / ddv
let n_core = $n_core
let n_iref = $n_iref
let core_uvrms = 1e6 * n_core
let iref_term_uvrms = 1e6 * n_iref
let jitter_uvrms = 1e6 * n_jit
let quant_uvrms = 1e6 * n_q
let p_ring_uw = 1e6 * p_ring
print f0 k_d1 p_ring_uw core_uvrms iref_term_uvrms jitter_uvrms quant_uvrms
.endc
.end
