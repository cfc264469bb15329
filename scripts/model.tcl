# model.tcl -- the model, gain and counts benches: block runs of the channel at this corner on
# transistors, and the channel's real-number model (model/plarvo_channel_model.sv) in Icarus,
# parameterised by them.
#
#   tclsh scripts/model.tcl model
#   tclsh scripts/model.tcl gain
#   tclsh scripts/model.tcl counts
#
# Command benches of the sign-off (Plarvo architecture, "Benches and CPU"; design review R5, R6): signoff
# runs each once a corner, in the project's root, with SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (the
# corner's models, temperature and vdd), SIGNOFF_NETLIST (the bench's cells: the leaf cells as this
# configuration simulates them, their extraction for a drawn cell, and the kit cells) and SIGNOFF_VDD set.
# Each block run is a deck of benches/ with its .include lines made absolute, behind .include lines of
# the header and the cells, run by ngspice (one thread, the start-up lines of signoff's own runs) in a
# folder of its own under SIGNOFF_DIR. The two benches share no results: each makes its own block runs.
#
# model: for each range (0 low, full scale 25 mV; 1 high, 250 mV)
#   - the nine-point fit (benches/fit.sp, scripts/fit.tcl): f0, k_d1, k_d2, k_d3;
#   - the noise estimate (benches/noise.sp, scripts/noise.tcl) and its input-referred density;
#   - the model with the sinc2 decimator (benches/model_tone.sv) on a 10 Hz tone at full scale minus
#     1 dB, 3 + 4000 words (20 tone cycles, coherent; the first three are the decimator's start-up);
#     SNDR over 1 Hz to 250 Hz by scripts/sndr.tcl.
#   The model's noise, S(f) = s_w + k_f / f at the input: the .noise density of the core (devices and
#   electrodes) from 1 Hz to 100 kHz fitted by weighted least squares (each point's relative error),
#   then scaled so that its integral over 1 Hz to 250 Hz is the core term of the estimate; the
#   starving-device and I_ref terms, flicker noise of bias devices, added to k_f with the same band
#   power (k_f = n^2 / ln(250)); the ring-jitter term added to s_w (s_w = n^2 / 249 Hz). The quantization
#   term is left out: the model quantizes. So the model's in-band noise is the estimate without its
#   quantization term, printed beside it.
#   Prints for each range f0, k_d1 to k_d3 and the noise figures under names with the range's suffix,
#   then sndr_low_db (low range, 25 mV peak minus 1 dB) and sndr_high_db (high range, 250 mV minus
#   1 dB).
#
# gain: for each range
#   - its own nine-point fit, as above: the model's f0 and k_d1 to k_d3;
#   - the whole channel on transistors (benches/gain.sp, one copy a range, DC inputs at -0.4 and +0.4
#     of full scale, 150 cycles after en): the VCO's phase phi(t) from the interpolated rising crossings
#     of vco through vdd/2 (phi = i + (t - t_i) / (t_i+1 - t_i)); y sampled at the last 128 rising
#     clock edges, E[j0] to E[j0+127], as a decimator takes it. y read at edge m is q[m-2] xor q[m-3]
#     (the converter's sampler, retiming and previous-sample flip-flops, the output register on the
#     falling edge), so the count is the number of VCO edges between E[j0-3] and E[j0+125], and must lie
#     within +-1 of twice the VCO's phase over that span, taken in half cycles from the interpolated
#     crossings of both directions (count::measure; with rising crossings alone a correct count could
#     stray by up to |2 duty - 1| more): a count further off is an error (R5);
#     f = (phi(E[j0+125]) - phi(E[j0-3])) / (E[j0+125] - E[j0-3]);
#   - the model at the same two inputs, zero noise (benches/model_phase.sv): its own phase over the
#     same 128 clocks, f = phase / (128 / f_s).
#   gain = (f(+0.4) - f(-0.4)) / (0.8 full scale), Hz/V, for each; prints gain_err_pct = 100 (model /
#   transistors - 1) for each range (one line a range), with the counts and phases behind them.
#
# Any failed run, missing file, unparsed figure or out-of-bounds check is an error (exit 1, "error:" on
# stdout): no figure is printed from part of the record.

source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] count.tcl]
source [file join [file dirname [info script]] sndr.tcl]
source [file join [file dirname [info script]] dec.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable fs 2.0e6
    # full scale of each range, V (differential peak)
    variable span {0 0.025 1 0.25}
    # the nine fit inputs as fractions of full scale (benches/fit.sp)
    variable fitfrac {-1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1}
    # the tone: 10 Hz, full scale minus 1 dB, 4000 words after 3 of start-up, seed fixed
    variable tone 10.0
    variable skip 3
    variable nout 4000
    variable seed 20261222
    # gain bench: inputs as fractions of full scale, counted cycles, cycles after en
    variable gainfrac {-0.4 0.4}
    variable ncount 128
    variable nend 150
    # the counted window ends at the last clock edge before this time (s): 150 cycles after en at 1 us
    variable tend 76e-6
    # counts bench: the five DC inputs as fractions of full scale, and the end of the counted window in
    # the time of its second part (s): 128 us after power-up, which that part starts at 58 us
    variable countfrac {-0.8 -0.4 0 0.4 0.8}
    variable countto 70e-6
}

proc model::env {name} {
    wave::env $name "the bench runs under signoff (signoff sim CONFIG BENCH)"
}

# The figures "name = value" of a text, for the names asked; each must be there once with one finite
# number (the last, if ngspice printed it twice).
proc model::figures {text names what} {
    set out {}
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text]
        if {$found eq ""} {
            wave::fail "$what printed no $name"
        }
        dict set out $name [wave::number [lindex $found end] "$what: $name"]
    }
    return $out
}

# A deck's probes of nets inside the core's cells (xc.xring.vbp) as they are named in the core's flat
# extraction (xc.xring_vbp: signoff's extraction names an inner net x1/n as x1_n), where the netlist
# defines plarvo_core with its devices in it; the deck as it is where plarvo_core holds the cells as
# instances (the schematic) or is not there. signoff does this for its own decks; the model's block runs
# are the project's decks.
proc model::flatprobes {deck netlist} {
    regsub -all {\n\+} $netlist { } netlist
    set inside 0
    set flat 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq "plarvo_core"}]; continue }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {$inside && [string match x* [lindex $words 0]] && [lsearch -glob $words sky130_fd_pr__*] >= 0} { set flat 1; break }
    }
    if {!$flat} { return $deck }
    regsub -all {\m(xc\.x(?:bias|gm|mir|ring|buf))\.} $deck {\1_} deck
    return $deck
}

# Run benches/DECK as block run NAME: each pair of SUBS (a line of the deck and its replacement) must
# match once. Returns the run's folder.
proc model::spice {name deck subs} {
    variable root
    set dir [file join [env SIGNOFF_DIR] $name]
    file delete -force $dir
    file mkdir $dir
    set src [file join $root benches $deck]
    set fh [open $src]
    set text [read $fh]
    close $fh
    foreach {old new} $subs {
        set n [regexp -all -line -- "^[regsub -all {[][{}()*+?.^$\\|]} $old {\\&}]\$" $text]
        if {$n != 1} {
            wave::fail "$deck: the line \"$old\" is there $n times, not once"
        }
        set text [string map [list $old $new] $text]
    }
    set text [model::flatprobes $text [wave::readtext [env SIGNOFF_NETLIST]]]
    set lines [split $text \n]
    set out [list "* $name: benches/$deck at $::env(SIGNOFF_CORNER) (scripts/model.tcl)" \
                 ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        lappend out $line
    }
    set fh [open [file join $dir $deck] w]
    puts $fh [join $out \n]
    close $fh
    wave::spiceinit $dir
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec ngspice -b $deck > run.log 2>@1} msg opts]
    } finally {
        cd $here
    }
    set log [file join $dir run.log]
    if {$rc && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
        wave::fail "ngspice could not run $name: $msg"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {$rc} {
        wave::fail "ngspice exited non-zero on $name ($log)"
    }
    foreach pat {{^\s*Error} {timestep too small} {simulation\(s\) aborted} {run simulation\(s\) aborted}} {
        if {[regexp -line -nocase -- $pat $text line]} {
            wave::fail "ngspice on $name: $line ($log)"
        }
    }
    return $dir
}

# The nine-point fit of range rng: dict f0 k_d1 k_d2 k_d3 sdr_db.
proc model::fit {rng tag} {
    variable root
    variable span
    variable fitfrac
    set fsv [dict get $span $rng]
    set dir [spice fit_$tag fit.sp [list ".param rng=1 span=0.25" ".param rng=$rng span=$fsv"]]
    set inputs [lmap u $fitfrac {expr {$u * $fsv}}]
    set waves [lmap i {0 1 2 3 4 5 6 7 8} {file join $dir fit$i.dat}]
    set rc [catch {exec [info nameofexecutable] [file join $root scripts fit.tcl] -amp $fsv \
            -inputs $inputs -waves $waves -level 0.7 -from 8e-6 -sdrname sdr_db xc.ph5} out]
    if {$rc} { wave::fail "fit of range $rng: $out" }
    return [figures $out {f0 k_d1 k_d2 k_d3 sdr_db} "fit of range $rng"]
}

# White plus 1/f through the density points (f, d in V/rtHz) from flo to fhi: minimises the sum of
# ((k_f / f + s_w) / S - 1)^2, S = d^2. Returns {k_f s_w worst_dev_db}.
proc model::whiteflicker {pairs flo fhi} {
    set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
    set pts {}
    foreach {f d} $pairs {
        if {$f < $flo * 0.999 || $f > $fhi * 1.001} { continue }
        set s [expr {double($d) * $d}]
        if {!($s > 0)} { wave::fail "density $d at $f Hz is not positive" }
        set x1 [expr {1.0 / ($f * $s)}]
        set x2 [expr {1.0 / $s}]
        set a11 [expr {$a11 + $x1 * $x1}]
        set a12 [expr {$a12 + $x1 * $x2}]
        set a22 [expr {$a22 + $x2 * $x2}]
        set b1 [expr {$b1 + $x1}]
        set b2 [expr {$b2 + $x2}]
        lappend pts $f $s
    }
    if {[llength $pts] < 6} { wave::fail "[expr {[llength $pts] / 2}] density points from $flo to $fhi Hz, need 3" }
    set det [expr {$a11 * $a22 - $a12 * $a12}]
    set kf [expr {($b1 * $a22 - $b2 * $a12) / $det}]
    set sw [expr {($a11 * $b2 - $a12 * $b1) / $det}]
    if {!($kf > 0 && $sw > 0)} {
        wave::fail "the density is not white plus 1/f: k_f = $kf, s_w = $sw"
    }
    set worst 0.0
    foreach {f s} $pts {
        set dev [expr {abs(10.0 * log10(($kf / $f + $sw) / $s))}]
        if {$dev > $worst} { set worst $dev }
    }
    return [list $kf $sw $worst]
}

# The noise estimate of range rng and the model's density: dict noise_uvrms core_uvrms starving_uvrms
# iref_term_uvrms jitter_uvrms quant_uvrms k_f s_w fit_dev_db scale model_uvrms.
proc model::noise {rng tag} {
    variable root
    variable span
    set fsv [dict get $span $rng]
    set dir [spice noise_$tag noise.sp [list ".param rng=0 span=0.025" ".param rng=$rng span=$fsv"]]
    set rc [catch {exec [info nameofexecutable] [file join $root scripts noise.tcl] \
            [file join $dir run.log] [env SIGNOFF_NETLIST]} out]
    if {$rc} { wave::fail "noise estimate of range $rng: $out" }
    set post [figures $out {noise_low_uvrms starving_uvrms} "noise estimate of range $rng"]
    set fh [open [file join $dir run.log]]
    set log [read $fh]
    close $fh
    set terms [figures $log {core_uvrms iref_term_uvrms jitter_uvrms quant_uvrms} "noise deck of range $rng"]
    set d [wave::read [file join $dir density.dat] {inoise_spectrum}]
    set pairs {}
    foreach f [dict get $d time] v [dict get $d columns inoise_spectrum] { lappend pairs $f $v }
    lassign [whiteflicker $pairs 1.0 1e5] kf sw dev
    # scale the fitted shape to the core term's band power
    set band [expr {$kf * log(250.0) + $sw * 249.0}]
    set core [expr {1e-6 * [dict get $terms core_uvrms]}]
    set scale [expr {$core * $core / $band}]
    set kf [expr {$kf * $scale}]
    set sw [expr {$sw * $scale}]
    set st [expr {1e-6 * [dict get $post starving_uvrms]}]
    set ir [expr {1e-6 * [dict get $terms iref_term_uvrms]}]
    set jt [expr {1e-6 * [dict get $terms jitter_uvrms]}]
    set kf [expr {$kf + ($st * $st + $ir * $ir) / log(250.0)}]
    set sw [expr {$sw + $jt * $jt / 249.0}]
    set model [expr {1e6 * sqrt($kf * log(250.0) + $sw * 249.0)}]
    return [dict merge $terms [dict create noise_uvrms [dict get $post noise_low_uvrms] \
            starving_uvrms [dict get $post starving_uvrms] k_f $kf s_w $sw fit_dev_db $dev \
            scale $scale model_uvrms $model]]
}

proc model::real {x} {
    return [format %.12g $x]
}

# The model on a tone in range rng: SNDR in dB over 1 Hz to 250 Hz.
proc model::tone {rng tag p n} {
    variable root
    variable span
    variable tone
    variable skip
    variable nout
    variable seed
    variable fs
    set amp [expr {[dict get $span $rng] * pow(10.0, -1.0 / 20.0)}]
    set dir [file join [env SIGNOFF_DIR] tone_$tag]
    file delete -force $dir
    file mkdir $dir
    set words [file join $dir words.txt]
    set defines [list F0=[real [dict get $p f0]] KD1=[real [dict get $p k_d1]] \
            KD2=[real [dict get $p k_d2]] KD3=[real [dict get $p k_d3]] \
            SW=[real [dict get $n s_w]] KF=[real [dict get $n k_f]] SEED=[expr {$seed + $rng}] \
            AMP=[real $amp] FTONE=[real $tone] SKIP=$skip NOUT=$nout OUT=\"$words\"]
    set out [dec::sim model_tone $dir [lmap f {benches/model_tone.sv model/plarvo_channel_model.sv
            rtl/plarvo_sinc2.sv} {file join $root $f}] $defines]
    set got [figures $out {words} "model_tone of range $rng"]
    if {[dict get $got words] != $skip + $nout} { wave::fail "model_tone wrote [dict get $got words] words" }
    set m [sndr::measure [sndr::readwords $words] [expr {$fs / 1000.0}] $tone 1.0 250.0 $nout $skip]
    return [list [dict get $m sndr_db] [dict get $m amp] [dict get $m noise]]
}

proc model::run_model {} {
    set out {}
    foreach rng {0 1} tag {low high} {
        set p [fit $rng $tag]
        set n [noise $rng $tag]
        foreach k {f0 k_d1 k_d2 k_d3} { lappend out "${k}_$tag" [dict get $p $k] }
        lappend out sdr_fit_${tag}_db [dict get $p sdr_db]
        lappend out noise_est_${tag}_uvrms [dict get $n noise_uvrms]
        lappend out noise_quant_${tag}_uvrms [dict get $n quant_uvrms]
        lappend out noise_model_${tag}_uvrms [dict get $n model_uvrms]
        lappend out noise_kf_$tag [dict get $n k_f] noise_sw_$tag [dict get $n s_w]
        lappend out noise_fit_dev_${tag}_db [dict get $n fit_dev_db]
        lassign [tone $rng $tag $p $n] sndr amp rms
        lappend out tone_amp_${tag}_words $amp noise_${tag}_words_rms $rms
        lappend out sndr_${tag}_db $sndr
    }
    foreach {k v} $out { puts "$k = $v" }
}

# One copy's record in one run: dict count, span, halves (count::measure, the counts bench's check too),
# and phase (cycles, from the VCO's rising crossings over the span), f (Hz) and window (s), over the last
# 128 clock edges before tend.
proc model::measure {file copy vdd} {
    variable ncount
    variable tend
    set level [expr {$vdd / 2.0}]
    set d [wave::read $file [list v(clk$copy) v(y$copy) v(xc$copy.vco)]]
    set t [dict get $d time]
    set c [dict get $d columns]
    set vco [dict get $c v(xc$copy.vco)]
    set m [count::measure $t [dict get $c v(clk$copy)] [dict get $c v(y$copy)] $vco $level $ncount $tend]
    lassign [dict get $m span] ta tb
    set rises [wave::crossings $t $vco $level rise]
    set dphi [expr {[count::phase $rises $tb] - [count::phase $rises $ta]}]
    return [dict merge $m [dict create phase $dphi f [expr {$dphi / ($tb - $ta)}] window [expr {$tb - $ta}]]]
}

proc model::run_gain {} {
    variable root
    variable span
    variable gainfrac
    variable ncount
    variable nend
    variable fs
    set vdd [wave::number [env SIGNOFF_VDD] SIGNOFF_VDD]
    set fits {}
    foreach rng {0 1} tag {low high} { dict set fits $rng [fit $rng $tag] }
    set dir [spice gain gain.sp {}]
    set lines {}
    foreach rng {0 1} tag {low high} {
        set fsv [dict get $span $rng]
        set p [dict get $fits $rng]
        set ft {}
        set fm {}
        foreach u $gainfrac i {0 1} {
            set m [measure [file join $dir gain$i.dat] $rng $vdd]
            set c [dict get $m count]
            set ph [dict get $m halves]
            set off [expr {$c - $ph}]
            lappend lines "count_${tag}_$i" $c "twice_phase_${tag}_$i" $ph
            if {abs($off) > 1.0} {
                foreach {k v} $lines { puts "$k = $v" }
                wave::fail "range $tag, input $u of full scale: count $c is [format %.3f $off] from twice\
                        the VCO's phase over its window ([format %.4f $ph]), not within 1"
            }
            lappend ft [dict get $m f]
            set v [expr {$u * $fsv}]
            set mdir [file join [env SIGNOFF_DIR] phase_${tag}_$i]
            set out [dec::sim model_phase $mdir [lmap f {benches/model_phase.sv model/plarvo_channel_model.sv}\
                    {file join $root $f}] [list F0=[real [dict get $p f0]] KD1=[real [dict get $p k_d1]] \
                    KD2=[real [dict get $p k_d2]] KD3=[real [dict get $p k_d3]] VIN=[real $v] \
                    NEND=$nend NCOUNT=$ncount]]
            set mp [figures $out {phase_window clocks} "model_phase"]
            lappend fm [expr {[dict get $mp phase_window] * $fs / [dict get $mp clocks]}]
        }
        set dv [expr {([lindex $gainfrac 1] - [lindex $gainfrac 0]) * $fsv}]
        set gt [expr {([lindex $ft 1] - [lindex $ft 0]) / $dv}]
        set gm [expr {([lindex $fm 1] - [lindex $fm 0]) / $dv}]
        lappend lines "gain_transistors_${tag}_hz_per_v" $gt "gain_model_${tag}_hz_per_v" $gm
        lappend lines gain_err_pct [expr {100.0 * ($gm / $gt - 1.0)}]
    }
    foreach {k v} $lines { puts "$k = $v" }
}

# The .ic lines that restart a circuit from the last row of a wrdata table written with wr_vecnames and
# wr_singlescale (counts_settle's state.dat): one line a node voltage. Left out: time, branch currents
# (NAME#branch) and the devices' own inner nodes (m.INSTANCE#body and the like), which the operating
# point at the restart solves with every listed node held.
proc model::state_ic {file} {
    set lines [split [string trim [wave::readtext $file]] \n]
    if {[llength $lines] < 2} {
        wave::fail "$file: no state (a header and no rows)"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $names] != [llength $values]} {
        wave::fail "$file: [llength $names] names and [llength $values] values in the last row"
    }
    set out {}
    foreach name $names value $values {
        if {$name eq "time" || [string match *#branch $name] || [string match m.* $name]} continue
        lappend out ".ic v($name)=[wave::number $value "$file: $name"]"
    }
    if {[llength $out] == 0} {
        wave::fail "$file: no node voltages"
    }
    return [join $out \n]
}

# counts: five runs of one channel, one DC input a run, each in two parts: counts_settle.sp from
# power-up to 58 us, then counts.sp from the state it leaves (its node voltages as .ic lines) through the
# counted window. Prints for each run count and phase_counts (count::checked, which fails the bench
# where a count strays from the VCO's phase by more than one) and idd_ua, then min_step.
proc model::run_counts {} {
    variable countfrac
    variable countto
    variable ncount
    set rng [wave::number [env SIGNOFF_RNG] SIGNOFF_RNG]
    set vdd [wave::number [env SIGNOFF_VDD] SIGNOFF_VDD]
    set files {}
    set idd {}
    foreach frac $countfrac i {0 1 2 3 4} {
        set subs [list ".param rng=0 iref=5u" ".param rng=$rng iref=5u" "vx x 0 dc 0" "vx x 0 dc $frac"]
        set dir [spice settle$i counts_settle.sp $subs]
        set ic [state_ic [file join $dir state.dat]]
        lappend subs "* (the .ic lines of counts_settle's state.dat)" $ic
        set dir [spice count$i counts.sp $subs]
        set log [wave::readtext [file join $dir run.log]]
        lappend idd [dict get [figures $log idd_ua "counts run $i"] idd_ua]
        lappend files [file join $dir counts.dat]
    }
    foreach v $idd { puts "idd_ua = $v" }
    count::checked v(clk) v(y) v(xc.vco) [expr {$vdd / 2.0}] $ncount $countto $files
}

proc model::cli {argv} {
    switch -- [lindex $argv 0] {
        model { run_model }
        gain { run_gain }
        counts { run_counts }
        default { wave::fail "usage: model.tcl model|gain|counts" }
    }
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main { model::cli $argv }
}
