# Tests of bench/tx.tcl's own procedures on synthetic waveforms (no simulation): the trim's slot is the rows' slot
# (design review R4), bit errors in both directions, the impulse width, and the data pattern's timing.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench tx.tcl]
source [file join $here cases gauss.tcl]

set pi [expr {acos(-1)}]
set sig [expr {sqrt(6.0) / (2 * $pi * 6.3e9)}]

# An ANT record: a sixth-order pulse 0.4 ns after each firing edge whose bit is 1, amplitudes per bit (V, largest |v|).
proc record {amps} {
    set tf $::numir::tx::t_first; set tb $::numir::tx::t_bit
    set n [llength $amps]
    set tend [expr {$tf + $n * $tb + 1e-9}]
    lassign [::gauss::wave 6 $::sig 0.0 1.0 0.0 2e-12] - - a1
    set ts {}; set vs {}
    for {set k 0} {$k * 2e-12 <= $tend} {incr k} {
        set t [expr {$k * 2e-12}]
        set v 0.0
        set j 0
        foreach amp $amps {
            set x [expr {($t - ($tf + $j * $tb + 0.4e-9)) / $::sig}]
            if {$amp != 0 && abs($x) < 12} {
                set v [expr {$v + $amp * $a1 * [::gauss::hermite 6 $x] * exp(-$x * $x / 2) / pow($::sig, 6)}]
            }
            incr j
        }
        lappend ts $t; lappend vs $v
    }
    return [list $ts $vs]
}

test trim-slot-is-row-slot {R4: the trim's judged pulse (the third of 0111) is measured by the rows' procedure, on the rows' slot} -body {
    set w [record {0 0.15 0.15 0.15}]
    set te [expr {$::numir::tx::t_first + 3 * $::numir::tx::t_bit}]
    set trim [::numir::tx::judge $w 3]
    set row [::numir::meas::pulse $w [expr {$te - 0.5e-9}] [expr {$te + 2.5e-9}]]
    list [expr {$trim eq $row}] [expr {abs([dict get $trim centroid_ns] - ($te + 0.4e-9) * 1e9) < 0.01}] \
         [expr {abs([dict get $trim peak_ghz] - 6.3) < 0.03}]
} -result {1 1 1}

test trim-slot-third-pulse {the judged slot is the third pulse's, not a neighbour's: a larger third pulse reads larger} -body {
    set w [record {0 0.1 0.1 0.2}]
    set m [::numir::tx::judge $w 3]
    expr {abs([dict get $m vpp_mv] - [dict get [::numir::tx::judge [record {0 0.2 0.2 0.2}] 3] vpp_mv]) < 1.0}
} -result 1

test bit-errors-none {a record whose ones are above 200 mVpp and zeros flat has no bit error} -body {
    ::numir::tx::bit_errors [record {0.15 0.15 0 0.15}] 1101
} -result 0

test bit-errors-missing {a one under 200 mVpp counts as missing} -body {
    ::numir::tx::bit_errors [record {0.15 0.05 0 0.15}] 1101
} -result 1

test bit-errors-spurious {a pulse on a zero counts as spurious} -body {
    ::numir::tx::bit_errors [record {0.15 0.15 0.15 0.15}] 1101
} -result 1

test bit-errors-both-orders {a missing one and a spurious zero both count, whichever comes first} -body {
    list [::numir::tx::bit_errors [record {0 0.15 0.15 0.15}] 1101] [::numir::tx::bit_errors [record {0.15 0.15 0.15 0}] 1101]
} -result {2 2}

test fwhm-triangle {the impulse width of a triangle of 30 ps rise and 30 ps fall is 30 ps, and 60 ps for twice that} -body {
    set out {}
    foreach half {30e-12 60e-12} {
        set te [expr {$::numir::tx::t_first}]
        set ts {}; set vs {}
        for {set k 0} {$k <= 10000} {incr k} {
            set t [expr {$te - 1e-9 + $k * 0.5e-12}]
            set d [expr {abs($t - ($te + 0.3e-9))}]
            lappend ts $t; lappend vs [expr {$d < $half ? 1.0 * (1 - $d / $half) : 0.0}]
        }
        lappend out [format %.1f [expr {1e12 * [::numir::tx::fwhm [list $ts $vs] 0]}]]
    }
    set out
} -result {30.0 60.0}

test data-timing {bit j is launched one period before its firing edge, taken on the falling edge between} -body {
    set p [::numir::tx::data_pwl 01 1.2]
    regexp {pwl\(0 0 (\S+) 0 (\S+) 1.2\)} $p -> t0 t1
    set fire [expr {$::numir::tx::t_first + 1 * $::numir::tx::t_bit}]
    list [expr {abs($t0 - ($fire - 5e-9 + 0.2e-9)) < 1e-12}] [expr {$t1 < $fire - 2.5e-9}]
} -result {1 1}

# The trim search against a known, monotonic peak(VN): trials are replaced by the function.
proc with_peak {body} {
    rename ::numir::tx::trials ::numir::tx::trials_real
    proc ::numir::tx::trials {first vns} {
        set out {}
        foreach vn $vns { lappend ::trial_log $vn; lappend out [list [::peak_of $vn] 50e-12] }
        return $out
    }
    set ::env(SIGNOFF_VDD) 1.2
    set ::trial_log {}
    catch {uplevel 1 $body} r opts
    unset ::env(SIGNOFF_VDD)
    rename ::numir::tx::trials {}
    rename ::numir::tx::trials_real ::numir::tx::trials
    return -options $opts $r
}

test trim-finds-target {the trim brackets, then lands within 1% of 6.3 GHz in at most 7 runs, on straight and curved peak(VN)} -body {
    set out {}
    foreach k {1.0 2.0} {
        proc ::peak_of {vn} "expr {4.0e9 + 4.0e9 * pow((\$vn - $::numir::tx::vn_min) / (1.2 - $::numir::tx::vn_min), $k)}"
        with_peak {
            lassign [::numir::tx::trim] vn lim runs
            lappend out [list [expr {abs([::peak_of $vn] / 6.3e9 - 1) <= 0.01}] $lim [expr {$runs <= 7}] [expr {[llength $::trial_log] == $runs}]]
        }
    }
    set out
} -result {{1 0 1 1} {1 0 1 1}}

test trim-steep {on a steep peak(VN) the trim stops at 7 runs with the best code it tried, better than either end} -body {
    proc ::peak_of {vn} "expr {4.0e9 + 4.0e9 * pow((\$vn - $::numir::tx::vn_min) / (1.2 - $::numir::tx::vn_min), 9)}"
    with_peak {
        lassign [::numir::tx::trim] vn lim runs
        set errs {}
        foreach v $::trial_log { lappend errs [expr {abs([::peak_of $v] - 6.3e9)}] }
        set best [lindex [lsort -real $errs] 0]
        list $runs $lim [expr {abs([::peak_of $vn] - 6.3e9) == $best}] \
             [expr {$best < abs([::peak_of 1.2] - 6.3e9) && $best < abs([::peak_of $::numir::tx::vn_min] - 6.3e9)}]
    }
} -result {7 0 1 1}

test trim-at-limit {a range that cannot bracket returns the nearer end and trim_at_limit 1, both ways} -body {
    set out {}
    foreach {lo hi} {3e9 5e9 7e9 9e9} {
        proc ::peak_of {vn} "expr {$lo + ($hi - $lo) * (\$vn - $::numir::tx::vn_min) / (1.2 - $::numir::tx::vn_min)}"
        with_peak { lappend out [::numir::tx::trim] }
    }
    list [lindex $out 0] [lreplace [lindex $out 1] 0 0 [expr {[lindex $out 1 0] == $::numir::tx::vn_min}]]
} -result {{1.2 1 2} {1 1 2}}

test missing-env {the bench refuses to run outside signoff} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    ::numir::tx::env SIGNOFF_DIR
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}


# A periodic artefact at +-2.5 ns of every firing edge (the falling CLK edge's feedthrough), 4 mV of a bipolar
# blip in every period: the background removal gives back the clean pulse's figures, and prints the artefact.
proc with_artefact {wave} {
    lassign $wave ts vs
    set tf $::numir::tx::t_first; set tb $::numir::tx::t_bit
    set out {}
    foreach t $ts v $vs {
        set u [expr {fmod($t - $tf + 2.5e-9, $tb) - 0.1e-9}]
        set x [expr {$u / 30e-12}]
        lappend out [expr {$v + 0.0033 * $x * exp(-0.5 * $x * $x)}]
    }
    return [list $ts $out]
}

test background-artefact {a periodic artefact is removed: e2g within 0.5 dB, the peak within 0.5%, feedthrough read; unremoved it corrupts the reading} -body {
    set bits 1111101001
    set amps {}
    foreach b [split $bits ""] { lappend amps [expr {$b ? 0.15 : 0}] }
    set clean [record $amps]
    set dirty [with_artefact $clean]
    set m0 [::numir::tx::judge $clean 2]
    lassign [::numir::tx::clean $dirty $bits] bg fixed
    set m1 [::numir::tx::judge $fixed 2]
    set ft [expr {1e3 * [::numir::meas::background_pp $bg]}]
    set raw [expr {[catch {::numir::tx::judge $dirty 2} mr] ? "refused" : \
        (abs([dict get $mr rel2g_db] - [dict get $m0 rel2g_db]) > 0.5 ? "moved" : "held")}]
    list [expr {abs([dict get $m1 rel2g_db] - [dict get $m0 rel2g_db]) < 0.5}] \
         [expr {abs([dict get $m1 peak_ghz] / [dict get $m0 peak_ghz] - 1) < 0.005}] \
         [expr {abs($ft - 4.0) < 0.2}] [expr {$raw ne "held"}]
} -result {1 1 1 1}

test background-needs-zero {a record with no zero bit has no background, and says so} -body {
    ::numir::tx::clean [record {0.15 0.15 0.15}] 111
} -returnCodes error -match glob -result {*no zero-bit period*}

cleanupTests
