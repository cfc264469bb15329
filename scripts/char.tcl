# char.tcl -- the range characterization outside CI (`make char`, doc/characterization.md) and the
# data of the datasheet's curves (`make plots`, doc/datasheet.md).
#
#   tclsh scripts/char.tcl fit
#       The command bench char_fit of char/char.toml (signoff sim char/char.toml char_fit --at rng=R
#       [--at iref=I] ...): the fit deck, benches/fit.sp, in range R (0 low, full scale 25 mV; 1 high,
#       250 mV) at I_ref = I (the deck's 5 uA when not given), at this corner, supply and temperature;
#       its nine waves fitted by scripts/fit.tcl with the range's own inputs (-1 to 1 of full scale).
#       Prints rng, span_v, iref_ua, vdd, temp_c, input_I and freq_I (I = 0 to 8), f0, k_d1, k_d2,
#       k_d3, bow, sdr_db (at full scale), gain_hz_per_v = f0 k_d1 and gain_counts_per_fs, the counts
#       of the 128-cycle window per full scale, 2 (128 / f_s) f0 k_d1 span.
#       A command rather than the fit bench with --at rng=0: the fit bench's post takes the high range's
#       nine inputs, so in the low range its k_d1 to k_d3 would be 10, 100 and 1000 times too small (its
#       SDR right). The range and I_ref also go into the deck's own lines ".param rng=1 span=0.25" and
#       ".param iref=5u", as scripts/model.tcl puts them, so the run does not depend on which of
#       signoff's parameter lines and the deck's ngspice takes.
#
#   tclsh scripts/char.tcl model RUNDIR OUTDIR
#       One corner's run folder of the model bench (signoff sim signoff/plarvo.toml model --corner C;
#       RUNDIR/command.log holds its figures, RUNDIR/fit_low, fit_high, noise_low, noise_high its block
#       runs, RUNDIR/cells.spice its cells). For each range:
#       - the nine-point fit again from the waves (scripts/fit.tcl's frequencies), whose f0 must agree
#         with the bench's;
#       - the noise estimate's terms: core, I_ref, ring jitter and quantization from the noise deck's
#         log, the starving-device term from scripts/noise.tcl (the noise bench's own post), and the
#         estimate, which must agree with the bench's;
#       - the model at full scale (0 dB of the range's full scale, a 10 Hz tone, 4000 words after three
#         of start-up; its records under OUTDIR), with the bench's parameters: noise-free (the model's
#         SDR through the decimator, its own quantization included) and with the bench's noise (SNDR).
#       Prints "model: corner C" and the figures under names with the range's suffix.
#
#   tclsh scripts/char.tcl plotdata RUNDIR OUTDIR
#       The curves' data of that run folder, for `make plots`: the nine points and the cubic of each
#       range, and each noise term's input-referred density from 1 Hz to 1 MHz (noisedensity).
#
#   tclsh scripts/char.tcl startup RUNDIR OUTDIR
#       The words to discard after en, by analysis (discard) and by the model with the decimator in
#       Icarus (benches/model_startup.sv), at the model's parameters of RUNDIR (the low range at its
#       corner; 40 % of full scale), for en at several phases of the decimation period with the
#       decimator running, and with the decimator reset at en. Prints one line a case and
#       discard_words_max, discard_words_reset.
#
#   tclsh scripts/char.tcl spectrum RUNDIR RANGE OUTFILE
#       The model bench's tone record of the range (RUNDIR/tone_RANGE/words.txt) as a spectrum,
#       through scripts/sndr.tcl's measurement (sndr::spectrum): OUTFILE gets "f_hz dbc" lines.
#
#   tclsh scripts/char.tcl mismatch DIR
#       The mismatch run of char_fit at tt in both ranges (signoff sim char/char.toml char_fit --corner
#       tt --at rng=0,1 --samples 20, output folder DIR): each range's f0 spread and input-referred
#       offset, k_d2 and the second harmonic it gives, the SDR; and the spread of f0(high) - f0(low)
#       over the samples. A Markdown table.
#
#   tclsh scripts/char.tcl report DIR
#       The tables of doc/characterization.md (Markdown, on stdout) from DIR: DIR/gain and DIR/iref
#       (signoff sim outputs of char_fit), DIR/fs/CORNER.log (the model subcommand's output for each
#       corner) and DIR/startup.log.
#
# Any failed run, missing file, unparsed figure or disagreement is an error (exit 1, "error:" on
# stdout): no figure or table is printed from part of the record.
#
# As a library: char::discard, char::unsettled, char::sensitivity, char::noisedensity,
# char::logfigures.

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] noise.tcl]

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fs 2.0e6
    # the decimator's ratio, and the converter's latency: y taken at edge m is q[m-2] xor q[m-3]
    variable R 1000
    variable latency 3
    # the start-up bound, in clocks: the startup row's 32 us at 2 MHz
    variable startup_clocks 64
    # en's first rising edge after the running decimator's last strobe, the cases of the startup run
    variable enphases {1 2 34 68 69 250 500 750 1000}
    variable nwords 12
}

# "name = number" figures of a text: a dict name -> value (the last one printed under a name). A
# value that is not a finite number is an error.
proc char::logfigures {text what} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> n v]} {
            dict set out $n [wave::number $v "$what: $n"]
        }
    }
    return $out
}

proc char::need {figs names what} {
    foreach n $names {
        if {![dict exists $figs $n]} { wave::fail "$what printed no $n" }
    }
}

# ---- fit: the command bench char_fit ------------------------------------------------------------

proc char::fit {} {
    variable fs
    set rtext [model::env SIGNOFF_RNG]
    set r [wave::number $rtext SIGNOFF_RNG]
    if {$r == 0} { set rng 0 } elseif {$r == 1} { set rng 1 } else { wave::fail "SIGNOFF_RNG is $rtext, not 0 or 1" }
    set iref 5e-6
    if {[info exists ::env(SIGNOFF_IREF)] && $::env(SIGNOFF_IREF) ne ""} {
        set iref [wave::number $::env(SIGNOFF_IREF) SIGNOFF_IREF]
    }
    if {!($iref > 1e-6 && $iref < 10e-6)} { wave::fail "I_ref $iref A is outside 1 to 10 uA" }
    set span [dict get $model::span $rng]
    set dir [model::spice fit fit.sp [list ".param rng=1 span=0.25" ".param rng=$rng span=$span" \
            ".param iref=5u" ".param iref=[model::real $iref]"]]
    set inputs [lmap u $model::fitfrac {expr {$u * $span}}]
    set waves [lmap i {0 1 2 3 4 5 6 7 8} {file join $dir fit$i.dat}]
    set rc [catch {exec [info nameofexecutable] [file join $model::root scripts fit.tcl] -amp $span \
            -inputs $inputs -waves $waves -level 0.7 -from 8e-6 -sdrname sdr_db xc.ph5} out]
    if {$rc} { wave::fail "fit of range $rng: $out" }
    set freqs [regexp -all -inline -line {^freq = (\S+)$} $out]
    if {[llength $freqs] != 18} { wave::fail "the fit printed [expr {[llength $freqs] / 2}] frequencies, not 9" }
    set p [model::figures $out {f0 k_d1 k_d2 k_d3 bow sdr_db} "fit of range $rng"]
    puts "char_fit: corner [model::env SIGNOFF_CORNER], range $rng"
    wave::report rng $rng
    wave::report span_v $span
    wave::report iref_ua [expr {$iref * 1e6}]
    wave::report vdd [wave::number [model::env SIGNOFF_VDD] SIGNOFF_VDD]
    wave::report temp_c [wave::number [model::env SIGNOFF_TEMP] SIGNOFF_TEMP]
    foreach v $inputs {_ f} $freqs i {0 1 2 3 4 5 6 7 8} {
        wave::report input_$i $v
        wave::report freq_$i $f
    }
    foreach k {f0 k_d1 k_d2 k_d3 bow sdr_db} { wave::report $k [dict get $p $k] }
    set g [expr {[dict get $p f0] * [dict get $p k_d1]}]
    wave::report gain_hz_per_v $g
    wave::report gain_counts_per_fs [expr {2.0 * 128.0 / $fs * $g * $span}]
}

# ---- model: one corner's model bench run ---------------------------------------------------------

# The input-referred densities of the estimate's terms at frequency f (Hz), V/rtHz: a dict core
# starving iref jitter quant total. core is the .noise density at f (given); the starving-device and
# I_ref terms are flicker (k / f, with the band power of their term over 1 Hz to 250 Hz:
# k = n^2 / ln 250), the ring-jitter term white (n^2 / 249 Hz), all as scripts/model.tcl gives them
# to the model; the quantization term first-order shaped, (1/12) (2 / f_s) (2 sin(pi f / f_s))^2 over
# (dd/dv)^2, dd/dv = 2 f0 k_d1 / f_s, whose integral from 0 to 250 Hz is the noise deck's
# (1/12) (pi^2/3) / OSR^3 / (dd/dv)^2 to within (pi f / f_s)^2 / 3. n_* in V rms.
proc char::noisedensity {f core n_st n_ir n_jt f0 kd1 {fs 2.0e6}} {
    set pi [expr {acos(-1.0)}]
    set lb [expr {log(250.0)}]
    set s_st [expr {$n_st * $n_st / $lb / $f}]
    set s_ir [expr {$n_ir * $n_ir / $lb / $f}]
    set s_jt [expr {$n_jt * $n_jt / 249.0}]
    set ddv [expr {2.0 * $f0 * $kd1 / $fs}]
    set s_q [expr {(1.0 / 12.0) * (2.0 / $fs) * pow(2.0 * sin($pi * $f / $fs), 2) / ($ddv * $ddv)}]
    set tot [expr {$core * $core + $s_st + $s_ir + $s_jt + $s_q}]
    return [dict create core $core starving [expr {sqrt($s_st)}] iref [expr {sqrt($s_ir)}] \
            jitter [expr {sqrt($s_jt)}] quant [expr {sqrt($s_q)}] total [expr {sqrt($tot)}]]
}

# The model bench's tone at amplitude amp (V) with parameters p (f0 k_d1 k_d2 k_d3 s_w k_f): SNDR dB.
proc char::tone {dir rng amp p} {
    variable root
    file delete -force $dir
    file mkdir $dir
    set words [file join $dir words.txt]
    set defines [list F0=[model::real [dict get $p f0]] KD1=[model::real [dict get $p k_d1]] \
            KD2=[model::real [dict get $p k_d2]] KD3=[model::real [dict get $p k_d3]] \
            SW=[model::real [dict get $p s_w]] KF=[model::real [dict get $p k_f]] \
            SEED=[expr {$model::seed + $rng}] AMP=[model::real $amp] FTONE=[model::real $model::tone] \
            SKIP=$model::skip NOUT=$model::nout OUT=\"$words\"]
    set out [dec::sim model_tone $dir [lmap f {benches/model_tone.sv model/plarvo_channel_model.sv
            rtl/plarvo_sinc2.sv} {file join $root $f}] $defines]
    set m [sndr::measure [sndr::readwords $words] [expr {$model::fs / 1000.0}] $model::tone 1.0 250.0 \
            $model::nout $model::skip]
    return [dict get $m sndr_db]
}

# One range's block runs of a model bench run folder: a dict with inputs and freqs (the nine-point
# fit again from the waves, which must agree with the bench's f0), k (its f0 k_d1 k_d2 k_d3), terms
# (the noise deck's core_uvrms iref_term_uvrms jitter_uvrms quant_uvrms f0 k_d1 p_ring_uw), est
# (scripts/noise.tcl's starving_uvrms and noise_low_uvrms, the estimate, which must agree with the
# bench's) and density (the noise deck's density.dat: frequencies and V/rtHz).
proc char::blocks {rundir rng bench cells} {
    set tag [lindex {low high} $rng]
    set corner [file tail [file normalize $rundir]]
    set span [dict get $model::span $rng]
    need $bench [list f0_$tag noise_est_${tag}_uvrms] "the model bench at $corner"
    set inputs [lmap u $model::fitfrac {expr {$u * $span}}]
    set freqs {}
    foreach i {0 1 2 3 4 5 6 7 8} {
        lappend freqs {*}[fit::frequencies [file join $rundir fit_$tag fit$i.dat] xc.ph5 0.7 8e-6 Inf]
    }
    set k [fit::normalise [fit::poly3 $inputs $freqs]]
    if {abs([dict get $k f0] / [dict get $bench f0_$tag] - 1.0) > 1e-6} {
        wave::fail "$corner $tag: the refit's f0 [dict get $k f0] differs from the bench's [dict get $bench f0_$tag]"
    }
    set nlog [wave::readtext [file join $rundir noise_$tag run.log]]
    set terms [model::figures $nlog {core_uvrms iref_term_uvrms jitter_uvrms quant_uvrms f0 k_d1 p_ring_uw} \
            "noise deck at $corner, $tag range"]
    set est [noise::estimate $nlog $cells]
    if {abs([dict get $est noise_low_uvrms] / [dict get $bench noise_est_${tag}_uvrms] - 1.0) > 1e-4} {
        wave::fail "$corner $tag: the estimate [dict get $est noise_low_uvrms] uVrms differs from the bench's\
                [dict get $bench noise_est_${tag}_uvrms]"
    }
    set d [wave::read [file join $rundir noise_$tag density.dat] {inoise_spectrum}]
    return [dict create inputs $inputs freqs $freqs k $k terms $terms est $est \
            density [list [dict get $d time] [dict get $d columns inoise_spectrum]]]
}

proc char::model {rundir outdir} {
    set corner [file tail [file normalize $rundir]]
    set bench [logfigures [wave::readtext [file join $rundir command.log]] "model bench at $corner"]
    set cells [wave::readtext [file join $rundir cells.spice]]
    puts "model: corner $corner"
    foreach rng {0 1} tag {low high} {
        set span [dict get $model::span $rng]
        need $bench [list f0_$tag k_d1_$tag k_d2_$tag k_d3_$tag sdr_fit_${tag}_db noise_est_${tag}_uvrms \
                noise_kf_$tag noise_sw_$tag sndr_${tag}_db] "the model bench at $corner"
        set b [blocks $rundir $rng $bench $cells]
        set terms [dict get $b terms]
        set est [dict get $b est]
        # the model at full scale, noise-free and with the bench's noise
        set p [dict create f0 [dict get $bench f0_$tag] k_d1 [dict get $bench k_d1_$tag] \
                k_d2 [dict get $bench k_d2_$tag] k_d3 [dict get $bench k_d3_$tag] s_w 0.0 k_f 0.0]
        set clean [tone [file join $outdir tone_${corner}_${tag}_clean] $rng $span $p]
        dict set p s_w [dict get $bench noise_sw_$tag]
        dict set p k_f [dict get $bench noise_kf_$tag]
        set noisy [tone [file join $outdir tone_${corner}_${tag}_noisy] $rng $span $p]
        foreach n {f0 k_d1 k_d2 k_d3} { wave::report ${n}_$tag [dict get $bench ${n}_$tag] }
        wave::report sdr_fit_${tag}_db [dict get $bench sdr_fit_${tag}_db]
        wave::report sdr_model_fs_${tag}_db $clean
        wave::report sndr_model_fs_${tag}_db $noisy
        wave::report sndr_model_fs1db_${tag}_db [dict get $bench sndr_${tag}_db]
        foreach n {core_uvrms iref_term_uvrms jitter_uvrms quant_uvrms} {
            wave::report noise_${n}_$tag [dict get $terms $n]
        }
        wave::report noise_starving_uvrms_$tag [dict get $est starving_uvrms]
        wave::report noise_est_uvrms_$tag [dict get $est noise_low_uvrms]
        wave::report noise_f0_$tag [dict get $terms f0]
        wave::report noise_k_d1_$tag [dict get $terms k_d1]
        wave::report noise_p_ring_uw_$tag [dict get $terms p_ring_uw]
    }
}

# The curves' data of one corner's model bench run, into OUTDIR: vco_C_RANGE.dat (the nine points,
# input in mV and f in kHz), vcofit_C_RANGE.dat (the cubic through them, 101 points) and
# noise_C_RANGE.dat (each term's input-referred density, nV/rtHz, at the noise deck's frequencies).
proc char::plotdata {rundir outdir} {
    set corner [file tail [file normalize $rundir]]
    set bench [logfigures [wave::readtext [file join $rundir command.log]] "model bench at $corner"]
    set cells [wave::readtext [file join $rundir cells.spice]]
    foreach rng {0 1} tag {low high} {
        set span [dict get $model::span $rng]
        set b [blocks $rundir $rng $bench $cells]
        set k [dict get $b k]
        set pts "# input_mv f_khz: the nine-point fit's points, $corner, $tag range\n"
        foreach v [dict get $b inputs] f [dict get $b freqs] {
            append pts [format "%.6g %.6g\n" [expr {$v * 1e3}] [expr {$f / 1e3}]]
        }
        wave::writetext [file join $outdir vco_${corner}_$tag.dat] $pts
        set crv "# input_mv f_khz: the cubic fit, $corner, $tag range\n"
        for {set j -50} {$j <= 50} {incr j} {
            set v [expr {$span * $j / 50.0}]
            set f [expr {[dict get $k f0] * (1.0 + [dict get $k k_d1] * $v + [dict get $k k_d2] * $v * $v
                    + [dict get $k k_d3] * $v * $v * $v)}]
            append crv [format "%.6g %.6g\n" [expr {$v * 1e3}] [expr {$f / 1e3}]]
        }
        wave::writetext [file join $outdir vcofit_${corner}_$tag.dat] $crv
        set terms [dict get $b terms]
        set est [dict get $b est]
        set dens "# f_hz core starving iref jitter quant total, nV/rtHz, input-referred: $corner, $tag range\n"
        lassign [dict get $b density] fl dl
        foreach f $fl c $dl {
            set nd [noisedensity $f $c [expr {1e-6 * [dict get $est starving_uvrms]}] \
                    [expr {1e-6 * [dict get $terms iref_term_uvrms]}] [expr {1e-6 * [dict get $terms jitter_uvrms]}] \
                    [dict get $terms f0] [dict get $terms k_d1]]
            append dens [format %.6g $f]
            foreach n {core starving iref jitter quant total} { append dens [format " %.6g" [expr {1e9 * [dict get $nd $n]}]] }
            append dens \n
        }
        wave::writetext [file join $outdir noise_${corner}_$tag.dat] $dens
    }
    puts "plotdata: corner $corner, in $outdir"
}

# ---- startup: the words to discard after en ------------------------------------------------------

# Words to discard after en, by analysis. The decimator's word read at rising edge r (counted from
# en's first edge, r = 1) is the triangular-weighted sum of the bits taken at edges r - 2R - 1 to r - 3,
# weight tri(r - 2 - b) for the bit of edge b (benches/dec_bench.sv gives the alignment: its oldest bit
# is that of edge r - 2R - 1); the bits up to edge `bad` (before en the held channel's zeros, then the
# start-up and the converter's latency) are not the input's. first: the read edge of the first word
# after en (1 to R). Returns the number of words read at edges 1 to 2R + 1 + bad, whose windows reach
# a bit at or before edge bad.
proc char::discard {first bad {R 1000}} {
    if {![string is entier -strict $first] || $first < 1 || $first > $R} {
        wave::fail "the first word's edge must be a whole number from 1 to $R, got \"$first\""
    }
    if {![string is entier -strict $bad] || $bad < 0} {
        wave::fail "the last bad edge must be a whole number of at least 0, got \"$bad\""
    }
    set n 0
    for {set r $first} {$r <= 2 * $R + 1 + $bad} {incr r $R} { incr n }
    return $n
}

# One run of benches/model_startup.sv: the list of words after en.
proc char::startuprun {dir en rsten nsu p vin} {
    variable root
    variable nwords
    set defines [list F0=[model::real [dict get $p f0]] KD1=[model::real [dict get $p k_d1]] \
            KD2=[model::real [dict get $p k_d2]] KD3=[model::real [dict get $p k_d3]] \
            VIN=[model::real $vin] EN=$en RSTEN=$rsten NSU=$nsu NWORDS=$nwords]
    set out [dec::sim model_startup $dir [lmap f {benches/model_startup.sv model/plarvo_channel_model.sv
            rtl/plarvo_sinc2.sv} {file join $root $f}] $defines]
    set words {}
    set edges {}
    foreach {_ j r w} [regexp -all -inline -line {^word (\d+) edge (\d+) = (\d+)$} $out] {
        if {$j != [llength $words] + 1} { wave::fail "model_startup: word $j out of order" }
        lappend words $w
        lappend edges $r
    }
    if {[llength $words] != $nwords} { wave::fail "model_startup printed [llength $words] words, not $nwords" }
    return [list $words $edges]
}

# Words after en that differ from the settled ones: the settled band is the least and greatest of
# the words from `from` (1-based) to the end, widened by tol on either side (R: a word is the sum of R
# boxcar sums of R bits, each within one count of its density, so a settled word can stray by R);
# returns the number of words before the first from which every word lies in the band.
proc char::unsettled {words from tol} {
    set tail [lrange $words [expr {$from - 1}] end]
    if {[llength $tail] < 2} { wave::fail "[llength $tail] settled words, need 2" }
    set lo [expr {[tcl::mathfunc::min {*}$tail] - $tol}]
    set hi [expr {[tcl::mathfunc::max {*}$tail] + $tol}]
    set n [llength $words]
    for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} {
        set w [lindex $words $j]
        if {$w < $lo || $w > $hi} { return [expr {$j + 1}] }
    }
    return 0
}

proc char::startup {rundir outdir} {
    variable R
    variable latency
    variable startup_clocks
    variable enphases
    set bench [logfigures [wave::readtext [file join $rundir command.log]] "model bench"]
    need $bench {f0_low k_d1_low k_d2_low k_d3_low} "the model bench"
    set p [dict create f0 [dict get $bench f0_low] k_d1 [dict get $bench k_d1_low] \
            k_d2 [dict get $bench k_d2_low] k_d3 [dict get $bench k_d3_low]]
    set vin [expr {0.4 * [dict get $model::span 0]}]
    set bad [expr {$startup_clocks + $latency}]
    puts "startup: model of [file tail [file normalize $rundir]], low range, [format %.4g [expr {$vin * 1e3}]] mV; y forced to ones for\
            the first $bad clocks after en (start-up $startup_clocks + latency $latency)"
    set worst 0
    foreach first $enphases {
        # en after edge EN of the running decimator, whose words are read at edges kR + 1
        set en [expr {2 * $R + 1 - $first}]
        lassign [startuprun [file join $outdir en_$first] $en 0 $bad $p $vin] words edges
        if {[lindex $edges 0] != $first} {
            wave::fail "en at edge $en: the first word after en is read at edge [lindex $edges 0], not $first"
        }
        set a [discard $first $bad $R]
        set m [unsettled $words 6 $R]
        if {$m > $a} { wave::fail "en with the first word at edge $first: $m words off, more than the $a of the analysis" }
        puts [format "en, first word at edge %4d: analysis %d, model %d words off (settled %s to %s)" $first $a $m \
                [tcl::mathfunc::min {*}[lrange $words 5 end]] [tcl::mathfunc::max {*}[lrange $words 5 end]]]
        if {$a > $worst} { set worst $a }
    }
    # the decimator reset at en: its words are read at edges R + 1, 2R + 1, ...; its first three bits
    # are held at 0 and the first words' windows reach back before the reset
    lassign [startuprun [file join $outdir reset] 0 1 $bad $p $vin] words edges
    set a 0
    foreach r $edges { if {$r - 2 * $R - 1 <= max($bad, 3)} { incr a } }
    set m [unsettled $words 6 $R]
    if {$m > $a} { wave::fail "decimator reset at en: $m words off, more than the $a of the analysis" }
    puts "decimator reset at en: analysis $a, model $m words off"
    wave::report discard_words_max $worst
    wave::report discard_words_reset $a
    wave::report discard_clocks [expr {$bad}]
}

# ---- spectrum ------------------------------------------------------------------------------------

proc char::spectrum {rundir tag outfile} {
    set words [sndr::readwords [file join $rundir tone_$tag words.txt]]
    set s [sndr::spectrum $words [expr {$model::fs / 1000.0}] $model::tone $model::nout $model::skip]
    set text "# f_hz dbc: the model bench's decimated tone record, [file tail [file normalize $rundir]], $tag\
            range, Hann window, relative to the tone's power\n"
    foreach {f p} $s { append text [format "%.6g %.4f\n" $f $p] }
    wave::writetext $outfile $text
    set m [sndr::measure $words [expr {$model::fs / 1000.0}] $model::tone 1.0 250.0 $model::nout $model::skip]
    wave::report sndr_db [dict get $m sndr_db]
}

# ---- report --------------------------------------------------------------------------------------

# The char_fit runs of a signoff sim output folder: a list of dicts (the figures, with corner).
proc char::fitruns {dir} {
    set runs {}
    foreach log [lsort [glob -nocomplain -directory [file join $dir spec char_fit] */command.log]] {
        set text [wave::readtext $log]
        if {![regexp -line {^char_fit: corner (\S+), range} $text -> corner]} {
            wave::fail "$log: no char_fit line (the run did not finish)"
        }
        set f [logfigures $text $log]
        need $f {rng vdd temp_c iref_ua f0 k_d1 k_d2 k_d3 sdr_db gain_hz_per_v gain_counts_per_fs} $log
        dict set f corner $corner
        lappend runs $f
    }
    if {[llength $runs] == 0} { wave::fail "no char_fit runs in $dir" }
    return $runs
}

proc char::pick {runs args} {
    set hits {}
    foreach r $runs {
        set ok 1
        foreach {k v} $args {
            if {abs([dict get $r $k] - $v) > 1e-9 * max(1.0, abs($v))} { set ok 0; break }
        }
        if {$ok} { lappend hits $r }
    }
    if {[llength $hits] != 1} { wave::fail "[llength $hits] runs with $args, not one" }
    return [lindex $hits 0]
}

# Relative change of y per unit of x, in % per unit, from three points (x_lo, x_nom, x_hi):
# 100 (y_hi - y_lo) / ((x_hi - x_lo) y_nom).
proc char::sensitivity {xlo ylo xnom ynom xhi yhi} {
    if {!($xhi > $xlo) || !($xnom > $xlo && $xnom < $xhi)} {
        wave::fail "the points $xlo, $xnom, $xhi are not in order"
    }
    if {$ynom == 0} { wave::fail "the nominal value is zero" }
    return [expr {100.0 * ($yhi - $ylo) / (($xhi - $xlo) * $ynom)}]
}

# ---- mismatch: char_fit with fixed-seed mismatch samples in both ranges ---------------------------

# Mean and sample standard deviation of a list of at least two numbers.
proc char::meansd {xs} {
    set n [llength $xs]
    if {$n < 2} { wave::fail "$n values, need at least 2 for a standard deviation" }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) * ($x - $m)}] }
    return [list $m [expr {sqrt($q / ($n - 1))}]]
}

# The mismatch run of char_fit (signoff sim char/char.toml char_fit --at rng=0,1 --samples N: run
# folders ..._sample_S under DIR/spec/char_fit): for each range, f0 (least, greatest, mean, sigma), the
# input-referred offset's sigma, sigma(f0) / mean(f0 k_d1), the least and greatest k_d2 with its sigma,
# the largest second harmonic at full scale A |k_d2| / (2 k_d1), the least and greatest SDR at full
# scale; and the sigma over the samples of f0(high) - f0(low), the part of the offset that the two
# ranges do not share (each sample's seed draws the same devices in both ranges). Every sample must
# have run in both ranges. Returns Markdown lines.
proc char::mismatch {dir} {
    set byrange [dict create 0 {} 1 {}]
    foreach log [lsort [glob -nocomplain -directory [file join $dir spec char_fit] *_sample_*/command.log]] {
        if {![regexp {_sample_(\d+)$} [file tail [file dirname $log]] -> sample]} { continue }
        set f [logfigures [wave::readtext $log] $log]
        need $f {rng span_v f0 k_d1 k_d2 sdr_db gain_hz_per_v} $log
        set rng [expr {int(round([dict get $f rng]))}]
        if {![dict exists $byrange $rng]} { wave::fail "$log: range [dict get $f rng]" }
        if {[dict exists $byrange $rng $sample]} { wave::fail "sample $sample of range $rng twice" }
        dict set byrange $rng $sample $f
    }
    set s0 [lsort -integer [dict keys [dict get $byrange 0]]]
    set s1 [lsort -integer [dict keys [dict get $byrange 1]]]
    if {[llength $s0] < 2 || $s0 ne $s1} {
        wave::fail "the samples of the two ranges differ or are too few: {$s0} and {$s1}"
    }
    set out {}
    lappend out "| range | samples | f0 least to greatest (kHz) | f0 sigma (kHz) | offset sigma (mV) | offset sigma (% of full scale) | k_d2 least to greatest (1/V^2) | k_d2 sigma | largest second harmonic at full scale (dBc) | SDR at full scale (dB) |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|"
    foreach rng {0 1} tag {low high} {
        set runs [dict values [dict get $byrange $rng]]
        set f0s [lmap r $runs { dict get $r f0 }]
        set k2s [lmap r $runs { dict get $r k_d2 }]
        set sdrs [lmap r $runs { dict get $r sdr_db }]
        lassign [meansd $f0s] f0m f0sd
        lassign [meansd [lmap r $runs { dict get $r gain_hz_per_v }]] gm
        lassign [meansd $k2s] -> k2sd
        set span [dict get [lindex $runs 0] span_v]
        set hd2 [tcl::mathfunc::max {*}[lmap r $runs {
            expr {$span * abs([dict get $r k_d2]) / (2.0 * abs([dict get $r k_d1]))} }]]
        set off [expr {$f0sd / $gm}]
        lappend out [format "| %s | %d | %.1f to %.1f | %.2f | %.3g | %.2f | %.3g to %.3g | %.3g | %.1f | %.1f to %.1f |" \
                $tag [llength $runs] [expr {[tcl::mathfunc::min {*}$f0s] / 1e3}] \
                [expr {[tcl::mathfunc::max {*}$f0s] / 1e3}] [expr {$f0sd / 1e3}] [expr {$off * 1e3}] \
                [expr {100.0 * $off / $span}] [tcl::mathfunc::min {*}$k2s] [tcl::mathfunc::max {*}$k2s] $k2sd \
                [expr {20.0 * log10($hd2)}] [tcl::mathfunc::min {*}$sdrs] [tcl::mathfunc::max {*}$sdrs]]
    }
    set d [lmap s $s0 { expr {[dict get $byrange 1 $s f0] - [dict get $byrange 0 $s f0]} }]
    lassign [meansd $d] -> dsd
    lappend out "" [format "f0(high) - f0(low), the same sample: sigma %.3f kHz over %d samples." \
            [expr {$dsd / 1e3}] [llength $s0]]
    return $out
}

# One table row of corner c and range tag from the figures f: the names in order, each with the range's
# suffix (_tag at the end, or in place of @), the one at index khz (a frequency) in kHz; fmt the
# columns' formats after the corner's and the range's.
proc char::row {f c tag names khz fmt} {
    set names [lmap n $names { expr {[string match *@* $n] ? [string map [list @ $tag] $n] : "${n}_$tag"} }]
    need $f $names $c
    set v [lmap n $names {dict get $f $n}]
    lset v $khz [expr {[lindex $v $khz] / 1e3}]
    return [format "| %s | %s | $fmt |" $c $tag {*}$v]
}

proc char::report {dir} {
    set out {}
    # 1. gain over supply and temperature at tt
    set runs [fitruns [file join $dir gain]]
    set nom0 [pick $runs rng 0 vdd 1.8 temp_c 27]
    set nom1 [pick $runs rng 1 vdd 1.8 temp_c 27]
    lappend out "### Gain over supply and temperature (tt)" ""
    lappend out "| vdd (V) | temp (C) | low: f0 (kHz) | low: gain (MHz/V) | low: counts/FS | low: vs 1.8 V, 27 C | low: SDR at FS (dB) | high: f0 (kHz) | high: gain (MHz/V) | high: counts/FS | high: vs 1.8 V, 27 C | high: SDR at FS (dB) | gain ratio low/high |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    set dev {0 {} 1 {}}
    foreach t {0 27 70} {
        foreach v {1.62 1.8 1.98} {
            set row "| $v | $t"
            set gains {}
            foreach rng {0 1} nom [list $nom0 $nom1] {
                set r [pick $runs rng $rng vdd $v temp_c $t]
                set rel [expr {100.0 * ([dict get $r gain_hz_per_v] / [dict get $nom gain_hz_per_v] - 1.0)}]
                dict lappend dev $rng $rel
                append row [format " | %.1f | %.4f | %.2f | %+.2f %% | %.1f" [expr {[dict get $r f0] / 1e3}] \
                        [expr {[dict get $r gain_hz_per_v] / 1e6}] [dict get $r gain_counts_per_fs] $rel [dict get $r sdr_db]]
                lappend gains [dict get $r gain_hz_per_v]
            }
            lappend out [format "%s | %.3f |" $row [expr {[lindex $gains 0] / [lindex $gains 1]}]]
        }
    }
    lappend out ""
    foreach rng {0 1} tag {low high} {
        set d [dict get $dev $rng]
        lappend out [format "- %s range: gain %+.2f %% to %+.2f %% of its value at 1.8 V, 27 C over the nine points." \
                $tag [tcl::mathfunc::min {*}$d] [tcl::mathfunc::max {*}$d]]
    }
    lappend out ""
    # 6. I_ref
    set runs [fitruns [file join $dir iref]]
    lappend out "### Gain against I_ref (tt, 1.8 V, 27 C)" ""
    lappend out "| range | gain at 4.5 uA (MHz/V) | at 5.0 uA | at 5.5 uA | gain sensitivity (%/uA) | f0 at 4.5 / 5.0 / 5.5 uA (kHz) | f0 sensitivity (%/uA) |"
    lappend out "|---|---|---|---|---|---|---|"
    foreach rng {0 1} tag {low high} {
        set g {}
        set f {}
        foreach i {4.5 5.0 5.5} {
            set r [pick $runs rng $rng iref_ua $i]
            lappend g [dict get $r gain_hz_per_v]
            lappend f [dict get $r f0]
        }
        set sg [sensitivity 4.5 [lindex $g 0] 5.0 [lindex $g 1] 5.5 [lindex $g 2]]
        set sf [sensitivity 4.5 [lindex $f 0] 5.0 [lindex $f 1] 5.5 [lindex $f 2]]
        lappend out [format "| %s | %.4f | %.4f | %.4f | %+.2f | %.1f / %.1f / %.1f | %+.2f |" $tag \
                {*}[lmap x $g {expr {$x / 1e6}}] $sg {*}[lmap x $f {expr {$x / 1e3}}] $sf]
    }
    lappend out ""
    # 3 and 7. linearity and noise at the locked corners
    set fs {}
    foreach c {tt ss_1v62_0c ff_1v98_70c} {
        set text [wave::readtext [file join $dir fs $c.log]]
        if {![regexp -line "^model: corner $c\$" $text]} { wave::fail "$dir/fs/$c.log is not corner $c's" }
        dict set fs $c [logfigures $text "$dir/fs/$c.log"]
    }
    lappend out "### Full-scale linearity on transistors and on the model" ""
    lappend out "| corner | range | f0 (kHz) | k_d1 (1/V) | k_d2 (1/V^2) | k_d3 (1/V^3) | fit SDR at FS, extracted core (dB) | model SDR at FS, noise-free (dB) | model SNDR at FS (dB) | model SNDR at FS - 1 dB (dB) |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|"
    foreach c {tt ss_1v62_0c ff_1v98_70c} {
        foreach tag {low high} {
            lappend out [row [dict get $fs $c] $c $tag {f0 k_d1 k_d2 k_d3 sdr_fit_@_db sdr_model_fs_@_db
                    sndr_model_fs_@_db sndr_model_fs1db_@_db} 0 "%.1f | %.4f | %.4g | %.4g | %.1f | %.1f | %.1f | %.1f"]
        }
    }
    lappend out ""
    lappend out "### Noise estimate's terms (ESTIMATE; uVrms, 1 Hz to 250 Hz, input-referred)" ""
    lappend out "| corner | range | core (.noise) | starving devices | I_ref (10 ppm) | ring jitter | quantization | estimate | f0 (kHz) | k_d1 (1/V) | ring power (uW) |"
    lappend out "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach c {tt ss_1v62_0c ff_1v98_70c} {
        foreach tag {low high} {
            lappend out [row [dict get $fs $c] $c $tag {noise_core_uvrms noise_starving_uvrms noise_iref_term_uvrms
                    noise_jitter_uvrms noise_quant_uvrms noise_est_uvrms noise_f0 noise_k_d1 noise_p_ring_uw} 6 \
                    "%.2f | %.2f | %.2f | %.3f | %.3f | %.2f | %.1f | %.3f | %.2f"]
        }
    }
    lappend out ""
    # 5. start-up
    set text [wave::readtext [file join $dir startup.log]]
    set f [logfigures $text "$dir/startup.log"]
    need $f {discard_words_max discard_words_reset discard_clocks} "$dir/startup.log"
    lappend out "### Words to discard after en" "" "```"
    foreach line [split [string trim $text] \n] { lappend out $line }
    lappend out "```" ""
    return [join $out \n]
}

proc char::cli {argv} {
    set args [lrange $argv 1 end]
    switch -- [lindex $argv 0] {
        fit { if {[llength $args] != 0} { wave::fail "usage: char.tcl fit" }; fit }
        model { if {[llength $args] != 2} { wave::fail "usage: char.tcl model RUNDIR OUTDIR" }; model {*}$args }
        startup { if {[llength $args] != 2} { wave::fail "usage: char.tcl startup RUNDIR OUTDIR" }; startup {*}$args }
        plotdata { if {[llength $args] != 2} { wave::fail "usage: char.tcl plotdata RUNDIR OUTDIR" }; plotdata {*}$args }
        spectrum { if {[llength $args] != 3} { wave::fail "usage: char.tcl spectrum RUNDIR RANGE OUTFILE" }; spectrum {*}$args }
        report { if {[llength $args] != 1} { wave::fail "usage: char.tcl report DIR" }; puts [report {*}$args] }
        mismatch { if {[llength $args] != 1} { wave::fail "usage: char.tcl mismatch DIR" }; puts [join [mismatch {*}$args] \n] }
        default { wave::fail "usage: char.tcl fit|model|plotdata|startup|spectrum|report|mismatch ..." }
    }
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main { char::cli $argv }
}
