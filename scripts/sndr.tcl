# sndr.tcl -- signal to noise and distortion ratio of a coherent tone in a
# record of decimated words (the model bench's sinc2 output).
#
#   tclsh scripts/sndr.tcl FILE [-fs 2000] [-tone 10] [-band "1 250"]
#                          [-n 4000] [-skip 0] [-drift 3] [-name sndr_db]
#                          [-ampname tone_amp_words] [-noisename noise_rms_words]
#       prints "AMPNAME = A" (the tone's peak amplitude in words),
#       "NOISENAME = e" (noise plus distortion in the band, words rms) and
#       "NAME = SNDR" in dB.
#
# FILE: one decimal integer a line (an optional sign, digits, blanks around
# them), nothing else: no header, no blank line, no comment; the last line
# may end with a newline or not. Any other line is an error. The record is
# the n words after the first `skip` (the decimator's start-up); words after
# them are not used.
#
#   k0 = tone n / fs                the tone's bin; an integer (coherent), else an error
#   x[i], i = 0 .. n-1              the record
#   d[i] = sum_j a_j u_i^j,  u_i = (2i - (n-1)) / (n-1),  j = 0 .. drift (0 to 5)
#       the mean and slow drift: the a_j by least squares together with
#       b cos(2 pi k0 i/n) + c sin(2 pi k0 i/n), so the tone does not bias
#       them; d, not the tone, is taken from the record (drift 0: the mean)
#   w[i] = (1 - cos(2 pi i / n)) / 2                  Hann window (periodic)
#   X[k] = sum_i (x[i] - d[i]) w[i] exp(-2 pi j k i / n)
#                                       mixed-radix FFT, n any whole number
#   P[k] = 2 |X[k]|^2 / (n sum_i w[i]^2)              one-sided power in words^2
#   band: the bins k with f_lo <= k fs/n <= f_hi, 0 < k < n/2
#   P_tone = P[k0-1] + P[k0] + P[k0+1]   (a coherent tone under Hann: 3 bins)
#   P_nd   = sum of P[k] over the other bins of the band
#   A = sqrt(2 P_tone),  e = sqrt(P_nd),  SNDR = 10 log10(P_tone / P_nd)
#
# With n = 4000 at 2 kS/s the bins are 0.5 Hz apart: 1 Hz to 250 Hz is bins
# 2 to 500, the 10 Hz tone bins 19 to 21 (20 cycles), noise and distortion
# the other 496 bins. A white noise of variance s^2 gives 2 s^2 / n in each
# bin (s^2 499/2000 over bins 2 to 500).
#
# Why the drift fit: Hann's main lobe is 2 bins wide on either side, so what
# lies below 1 Hz spills into bins 2 and 3, and a ramp spills as 1/k^3 into
# the band (a ramp of the tone's amplitude across the record, the mean alone
# removed, limits the SNDR to about 27 dB). A drift as large as the tone
# spills, at 4000 words (noise-free records at one phase; the fit's degree
# 0 / 3 / 5):
#   0.05 Hz   -41 / -92 / -151 dBc
#   0.1 Hz    -34 / -68 / -115 dBc
#   0.25 Hz   -17 / -42 /  -73 dBc
#   0.5 Hz     -8 / -16 /  -35 dBc  (in the main lobe of the band's first bin)
# and a ramp not at all from degree 1. The fit also takes in-band power
# from the lowest bins: a 1 Hz sine (bin 2, the band's edge) counts at 0.65
# to 0.92 of its power by its phase at degree 3 (0.83 at degree 0, Hann's share in bin 1 being
# lost; 0.08 to 0.28 at degree 5), one at 1.5 Hz at 0.99 to 1.11, from 2 Hz
# within 1 %. Degree 3, the default, is the balance; degree 0 is the plain
# mean. With white noise the degree moves the figure by about 0.01 dB.
#
# Errors (exit 1, no figure): an unreadable file, a line that is not an
# integer, fewer words than skip + n, a tone off its bin, a band outside
# (0, fs/2) or without the tone's three bins, n below 64, fewer than 16
# noise bins, no tone, and no noise: an SNDR above sndr::ceiling_db (200
# dB) is below the resolution of the arithmetic and not a measurement
# (21-bit words rounded from a sine reach about 134 dB at full scale).
#
# As a library: sndr::readwords, sndr::measure, sndr::fft, sndr::power,
# sndr::spectrum (the record's spectrum relative to the tone, for a plot).

source [file join [file dirname [info script]] wave.tcl]

namespace eval sndr {
    # An SNDR above this is below the resolution of the arithmetic, not a
    # measurement: a tone exact in integers (at fs/4) measures about 311 dB.
    variable ceiling_db 200.0
    # A tone or band edge within this many bins of a whole bin is on it.
    variable bintol 1e-9
}

# The words of FILE as a list of integers (the format in the header).
proc sndr::readwords {file} {
    if {![file isfile $file] || ![file readable $file]} {
        wave::fail "cannot read word file \"$file\""
    }
    set ch [open $file r]
    try {
        set text [read $ch]
    } finally {
        close $ch
    }
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq ""} {
        wave::fail "$file: no words"
    }
    set words {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        # At most 15 digits: every such integer is exact in a double.
        if {![regexp {^[ \t]*([+-]?)0*([0-9]{1,15})[ \t]*$} $line -> sign digits]} {
            wave::fail "$file: line $lineno: not an integer word:\
                    \"[string range $line 0 59]\""
        }
        lappend words [expr {$sign eq "-" ? -$digits : $digits}]
    }
    return $words
}

# Least-squares solution of the normal equations G a = r (G symmetric,
# positive definite): Gaussian elimination with partial pivoting.
proc sndr::solve {G r} {
    set m [llength $r]
    for {set j 0} {$j < $m} {incr j} {
        set p $j
        for {set i [expr {$j + 1}]} {$i < $m} {incr i} {
            if {abs([lindex $G $i $j]) > abs([lindex $G $p $j])} { set p $i }
        }
        if {[lindex $G $p $j] == 0} {
            wave::fail "the drift fit is singular"
        }
        if {$p != $j} {
            set t [lindex $G $p]; lset G $p [lindex $G $j]; lset G $j $t
            set t [lindex $r $p]; lset r $p [lindex $r $j]; lset r $j $t
        }
        set piv [lindex $G $j $j]
        for {set i [expr {$j + 1}]} {$i < $m} {incr i} {
            set f [expr {[lindex $G $i $j] / $piv}]
            if {$f == 0} continue
            for {set k $j} {$k < $m} {incr k} {
                lset G $i $k [expr {[lindex $G $i $k] - $f * [lindex $G $j $k]}]
            }
            lset r $i [expr {[lindex $r $i] - $f * [lindex $r $j]}]
        }
    }
    set a [lrepeat $m 0.0]
    for {set i [expr {$m - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $r $i]
        for {set k [expr {$i + 1}]} {$k < $m} {incr k} {
            set s [expr {$s - [lindex $G $i $k] * [lindex $a $k]}]
        }
        lset a $i [expr {$s / [lindex $G $i $i]}]
    }
    return $a
}

# The record less its mean and drift: the polynomial of degree `drift`
# in u fitted together with the tone's cosine and sine at bin k0.
proc sndr::detrend {x k0 drift} {
    set n [llength $x]
    set m [expr {$drift + 3}]
    set G [lrepeat $m [lrepeat $m 0.0]]
    set r [lrepeat $m 0.0]
    set twopi [expr {8.0 * atan(1.0)}]
    # The mean first: the sums below then hold no large offset.
    set mean 0.0
    foreach v $x { set mean [expr {$mean + $v}] }
    set mean [expr {$mean / $n}]
    set cols {}
    set i 0
    foreach v $x {
        set u [expr {(2.0 * $i - ($n - 1)) / ($n - 1)}]
        set row {}
        set p 1.0
        for {set j 0} {$j <= $drift} {incr j} {
            lappend row $p
            set p [expr {$p * $u}]
        }
        set ph [expr {$twopi * (($k0 * $i) % $n) / $n}]
        lappend row [expr {cos($ph)}] [expr {sin($ph)}]
        set y [expr {$v - $mean}]
        for {set a 0} {$a < $m} {incr a} {
            set ra [lindex $row $a]
            lset r $a [expr {[lindex $r $a] + $ra * $y}]
            for {set b $a} {$b < $m} {incr b} {
                lset G $a $b [expr {[lindex $G $a $b] + $ra * [lindex $row $b]}]
            }
        }
        incr i
    }
    for {set a 0} {$a < $m} {incr a} {
        for {set b 0} {$b < $a} {incr b} {
            lset G $a $b [lindex $G $b $a]
        }
    }
    set coef [lrange [solve $G $r] 0 $drift]
    set out {}
    set i 0
    foreach v $x {
        set u [expr {(2.0 * $i - ($n - 1)) / ($n - 1)}]
        # Horner: d = a_0 + u (a_1 + u (a_2 + ...)).
        set d 0.0
        foreach a [lreverse $coef] { set d [expr {$d * $u + $a}] }
        lappend out [expr {$v - $mean - $d}]
        incr i
    }
    return $out
}

# Discrete Fourier transform of (re, im), any length: recursive mixed
# radix (decimation in time by the smallest prime factor), twiddles from a
# table of cos and sin(2 pi m / n) computed directly. Returns {RE IM}.
proc sndr::fft {re im} {
    set n [llength $re]
    set cs {}
    set sn {}
    set twopi [expr {8.0 * atan(1.0)}]
    for {set m 0} {$m < $n} {incr m} {
        lappend cs [expr {cos($twopi * $m / $n)}]
        lappend sn [expr {-sin($twopi * $m / $n)}]
    }
    return [fftrec $re $im $cs $sn 1]
}

# One level: length L = n / stride; W_L^q = table[q stride].
proc sndr::fftrec {re im cs sn stride} {
    set L [llength $re]
    if {$L == 1} {
        return [list $re $im]
    }
    set p $L
    for {set q 2} {$q * $q <= $L} {incr q} {
        if {$L % $q == 0} { set p $q; break }
    }
    set M [expr {$L / $p}]
    set subs {}
    for {set r 0} {$r < $p} {incr r} {
        set sr {}
        set si {}
        for {set i $r} {$i < $L} {incr i $p} {
            lappend sr [lindex $re $i]
            lappend si [lindex $im $i]
        }
        lappend subs [fftrec $sr $si $cs $sn [expr {$stride * $p}]]
    }
    set n [expr {$L * $stride}]
    set ore {}
    set oim {}
    for {set k 0} {$k < $L} {incr k} {
        set km [expr {$k % $M}]
        set ar 0.0
        set ai 0.0
        set r 0
        foreach s $subs {
            set yr [lindex $s 0 $km]
            set yi [lindex $s 1 $km]
            set t [expr {(($r * $k) % $L) * $stride}]
            set c [lindex $cs $t]
            set d [lindex $sn $t]
            set ar [expr {$ar + $c * $yr - $d * $yi}]
            set ai [expr {$ai + $c * $yi + $d * $yr}]
            incr r
        }
        lappend ore $ar
        lappend oim $ai
    }
    return [list $ore $oim]
}

# A bin number from a frequency: the whole bin within bintol, else "".
proc sndr::onbin {f n fs} {
    variable bintol
    set b [expr {double($f) * $n / $fs}]
    set k [expr {round($b)}]
    if {abs($b - $k) <= $bintol} { return $k }
    return ""
}

# One-sided power P[k], k = 0 .. n/2 (words^2), of the detrended record x
# under the periodic Hann window: P[k] = 2 |X[k]|^2 / (n sum_i w[i]^2).
proc sndr::power {x} {
    set n [llength $x]
    set twopi [expr {8.0 * atan(1.0)}]
    set xw {}
    set s2 0.0
    set i 0
    foreach v $x {
        set w [expr {0.5 - 0.5 * cos($twopi * $i / $n)}]
        lappend xw [expr {$v * $w}]
        set s2 [expr {$s2 + $w * $w}]
        incr i
    }
    lassign [fft $xw [lrepeat $n 0.0]] re im
    set scale [expr {2.0 / ($n * $s2)}]
    set out {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        lappend out [expr {$scale * ([lindex $re $k] ** 2 + [lindex $im $k] ** 2)}]
    }
    return $out
}

# The spectrum of the record that sndr::measure takes (the same checks, drift
# fit and window), for a plot: a list f0 d0 f1 d1 ... over the bins k = 1 ..
# n/2 - 1, f = k fs / n in Hz and d = 10 log10(P[k] / P_tone) in dB relative
# to the tone's power (its three bins); a bin of no power shows floor_db.
proc sndr::spectrum {words fs tone n {skip 0} {drift 3} {floor_db -300.0}} {
    set m [measure $words $fs $tone [expr {double($fs) / $n}] \
            [expr {$fs / 2.0 - double($fs) / $n}] $n $skip $drift]
    set k0 [dict get $m tone_bin]
    set pw [power [detrend [lrange $words $skip [expr {$skip + $n - 1}]] $k0 $drift]]
    set ptone [expr {[lindex $pw $k0-1] + [lindex $pw $k0] + [lindex $pw $k0+1]}]
    set out {}
    for {set k 1} {$k < $n / 2} {incr k} {
        set p [lindex $pw $k]
        set d [expr {$p > 0 ? max(10.0 * log10($p / $ptone), $floor_db) : $floor_db}]
        lappend out [expr {double($k) * $fs / $n}] $d
    }
    return $out
}

# The measurement on a list of words. Returns a dict: sndr_db, amp (tone
# peak, words), noise (words rms), tone_bin, band (first and last bin),
# noise_bins.
proc sndr::measure {words fs tone flo fhi n {skip 0} {drift 3}} {
    variable ceiling_db
    variable bintol
    foreach {v what} [list $fs -fs $tone -tone $flo "band low edge" $fhi "band high edge"] {
        wave::number $v $what
    }
    if {![string is entier -strict $n] || $n < 64} {
        wave::fail "n must be a whole number of at least 64 samples, got \"$n\""
    }
    if {![string is entier -strict $skip] || $skip < 0} {
        wave::fail "skip must be a whole number of at least 0, got \"$skip\""
    }
    if {![string is entier -strict $drift] || $drift < 0 || $drift > 5} {
        wave::fail "drift must be a degree from 0 to 5, got \"$drift\""
    }
    if {!($fs > 0)} {
        wave::fail "the sample rate must be positive, got $fs"
    }
    if {!($flo > 0 && $fhi < $fs / 2.0 && $flo <= $fhi)} {
        wave::fail "band $flo to $fhi Hz is not within (0, fs/2 = [expr {$fs / 2.0}] Hz)"
    }
    set k0 [onbin $tone $n $fs]
    if {$k0 eq ""} {
        wave::fail "tone $tone Hz is not on a bin of $n samples at $fs Hz\
                ([expr {double($tone) * $n / $fs}] cycles): not coherent"
    }
    set kl [expr {int(ceil(double($flo) * $n / $fs - $bintol))}]
    set kh [expr {int(floor(double($fhi) * $n / $fs + $bintol))}]
    if {$kh >= $n / 2.0} { set kh [expr {($n - 1) / 2}] }
    if {$kl < 1} { set kl 1 }
    if {$k0 - 1 < $kl || $k0 + 1 > $kh} {
        wave::fail "the tone's bins [expr {$k0 - 1}] to [expr {$k0 + 1}] are not all\
                within the band's bins $kl to $kh"
    }
    set nbins [expr {$kh - $kl + 1 - 3}]
    if {$nbins < 16} {
        wave::fail "$nbins noise bins in the band, need 16"
    }
    set have [llength $words]
    if {$have < $skip + $n} {
        wave::fail "$have words, need skip + n = [expr {$skip + $n}]"
    }
    set x [lrange $words $skip [expr {$skip + $n - 1}]]
    set pw [power [detrend $x $k0 $drift]]
    set ptone 0.0
    set pnd 0.0
    for {set k $kl} {$k <= $kh} {incr k} {
        set p [lindex $pw $k]
        if {abs($k - $k0) <= 1} {
            set ptone [expr {$ptone + $p}]
        } else {
            set pnd [expr {$pnd + $p}]
        }
    }
    if {!($ptone > 0)} {
        wave::fail "no tone at bin $k0"
    }
    if {$pnd == 0 || $ptone / $pnd > 10.0 ** ($ceiling_db / 10.0)} {
        wave::fail "no noise in the band: the SNDR is infinite, not a measurement"
    }
    return [dict create sndr_db [expr {10.0 * log10($ptone / $pnd)}] \
            amp [expr {sqrt(2.0 * $ptone)}] noise [expr {sqrt($pnd)}] \
            tone_bin $k0 band [list $kl $kh] noise_bins $nbins]
}

proc sndr::cli {argv} {
    set o [wave::options $argv {-fs 2000 -tone 10 -band {1 250} -n 4000 -skip 0
            -drift 3 -name sndr_db -ampname tone_amp_words -noisename noise_rms_words}]
    set files [dict get $o args]
    if {[llength $files] != 1} {
        wave::fail "usage: sndr.tcl FILE \[-fs 2000\] \[-tone 10\] \[-band \"1 250\"\]\
                \[-n 4000\] \[-skip 0\] \[-drift 3\] \[-name sndr_db\] ..."
    }
    set band [dict get $o -band]
    if {[catch {llength $band} nb] || $nb != 2} {
        wave::fail "-band needs two frequencies, got \"$band\""
    }
    set fs [wave::number [dict get $o -fs] -fs]
    set tone [wave::number [dict get $o -tone] -tone]
    set flo [wave::number [lindex $band 0] "band low edge"]
    set fhi [wave::number [lindex $band 1] "band high edge"]
    set n [wave::count [dict get $o -n] -n]
    set skip [wave::count [dict get $o -skip] -skip 0]
    set drift [wave::count [dict get $o -drift] -drift 0]
    set words [readwords [lindex $files 0]]
    set r [measure $words $fs $tone $flo $fhi $n $skip $drift]
    wave::report [dict get $o -ampname] [dict get $r amp]
    wave::report [dict get $o -noisename] [dict get $r noise]
    wave::report [dict get $o -name] [dict get $r sndr_db]
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main { sndr::cli $argv }
}
