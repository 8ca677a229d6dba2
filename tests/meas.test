# Tests of meas/numir_meas.tcl against analytic Gaussian derivatives (tests/cases/gauss.tcl).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. meas numir_meas.tcl]
source [file join $here cases gauss.tcl]
set tmp [makeDirectory numir_meas_tmp]

# A fifth-order pulse whose spectrum peaks at 6.3 GHz, 300 mV at its largest, centred at 10 ns in a 20 ns record.
set pi [expr {acos(-1)}]
set sig5 [expr {sqrt(5.0) / (2 * $pi * 6.3e9)}]
proc pulse_of {n sigma {vmax 0.3}} {
    lassign [::gauss::wave $n $sigma 10e-9 $vmax 20e-9 2e-12] ts vs a
    return [list [list $ts $vs] $a]
}
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

lassign [pulse_of 5 $sig5] w5 a5
set m5 [::numir::meas::pulse $w5 8e-9 12e-9]

test peak-5th {the peak of a fifth-order pulse is sqrt(5)/(2 pi sigma), within 0.3%} -body {
    near [dict get $m5 peak_ghz] 6.3 0.003
} -result 1

test order-caught {a sixth-order pulse of the same width peaks 9.5% higher: a wrong order is caught} -body {
    lassign [pulse_of 6 $sig5] w6 a6
    set m6 [::numir::meas::pulse $w6 8e-9 12e-9]
    list [near [dict get $m6 peak_ghz] [expr {sqrt(6.0) / (2 * $pi * $sig5) / 1e9}] 0.003] \
         [near [dict get $m6 peak_ghz] 6.3 0.03]
} -result {1 0}

test halved-width {half the width doubles the peak frequency: a halved width is caught} -body {
    lassign [pulse_of 5 [expr {$sig5 / 2}]] wh ah
    # Its upper -10 dB edge lies past the 15 GHz grid, so only the slot's spectrum is read here.
    lassign [::numir::meas::peak [::numir::meas::spectrum [::numir::meas::slot $wh 8e-9 12e-9]]] fh
    list [near [expr {$fh / 1e9}] 12.6 0.003] [near [expr {$fh / 1e9}] 6.3 0.5]
} -result {1 0}

test psd-level {the peak PSD equals 2|V|^2/50 x 200 MHz of the analytic transform, within 0.05 dB} -body {
    set want [::gauss::psd 5 $sig5 $a5 6.3e9]
    expr {abs([dict get $m5 psd_peak_dbm_mhz] - $want) < 0.05}
} -result 1

test psd-factor-two {twice the amplitude reads 6.02 dB more} -body {
    lassign [pulse_of 5 $sig5 0.6] w2 a2
    set m2 [::numir::meas::pulse $w2 8e-9 12e-9]
    expr {abs([dict get $m2 psd_peak_dbm_mhz] - [dict get $m5 psd_peak_dbm_mhz] - 20 * log10(2)) < 0.01}
} -result 1

test band-edges {the -10 dB edges match the analytic ones within 0.3%} -body {
    lassign [::gauss::edges 5 $sig5] lo hi
    list [near [dict get $m5 f_low_ghz] [expr {$lo / 1e9}] 0.003] [near [dict get $m5 f_high_ghz] [expr {$hi / 1e9}] 0.003] \
         [near [dict get $m5 bw10_ghz] [expr {($hi - $lo) / 1e9}] 0.005]
} -result {1 1 1}

test vpp {the peak to peak is the analytic one, within 0.5%} -body {
    lassign $w5 ts vs
    set s [lsort -real $vs]
    near [dict get $m5 vpp_mv] [expr {1e3 * ([lindex $s end] - [lindex $s 0])}] 0.005
} -result 1

test duration {90% energy duration: the analytic one by a separate fine sum, and it halves with the width} -body {
    # Cumulative energy of the analytic pulse on a 0.1 ps grid.
    set e {}; set tot 0.0
    for {set k -20000} {$k <= 20000} {incr k} {
        set x [expr {$k * 0.1e-12 / $sig5}]
        set v [expr {[::gauss::hermite 5 $x] * exp(-$x * $x / 2)}]
        set tot [expr {$tot + $v * $v}]
        lappend e $tot
    }
    set k5 [lsearch -bisect -real $e [expr {0.05 * $tot}]]
    set k95 [lsearch -bisect -real $e [expr {0.95 * $tot}]]
    set want [expr {($k95 - $k5) * 0.1e-3}]
    lassign [pulse_of 5 [expr {$sig5 / 2}]] wh ah
    set dh [expr {1e9 * [::numir::meas::duration [::numir::meas::slot $wh 8e-9 12e-9]]}]
    list [near [dict get $m5 duration_ns] $want 0.01] [near $dh [expr {$want / 2}] 0.02]
} -result {1 1}

test e2g-both-orders {2 GHz suppression: sixth order (V_CON high) against fifth (low), analytic, and swapped} -body {
    lassign [pulse_of 6 $sig5] w6 a6
    set m6 [::numir::meas::pulse $w6 8e-9 12e-9]
    set f6 [expr {sqrt(6.0) / (2 * $pi * $sig5)}]
    set want [expr {([::gauss::psd 5 $sig5 1 2e9] - [::gauss::psd 5 $sig5 1 6.3e9]) - \
                    ([::gauss::psd 6 $sig5 1 2e9] - [::gauss::psd 6 $sig5 1 $f6])}]
    set got [::numir::meas::e2g_suppression $m6 $m5]
    set swapped [::numir::meas::e2g_suppression $m5 $m6]
    list [expr {abs($got - $want) < 0.05}] [expr {$want > 5}] [expr {abs($swapped + $want) < 0.05}]
} -result {1 1 1}

test step-refused {R6: a sixth-order pulse plus a 3% step is refused, or its e2g stays within 0.5 dB} -body {
    lassign [pulse_of 6 $sig5] w6 a6
    lassign $w6 ts vs
    set vs2 {}
    foreach t $ts v $vs { lappend vs2 [expr {$t > 11.0e-9 ? $v + 0.03 * 0.3 : $v}] }
    set m6 [::numir::meas::pulse $w6 8e-9 12e-9]
    if {[catch {::numir::meas::pulse [list $ts $vs2] 8e-9 12e-9} ms]} {
        set verdict [string match "*slot ends differ*" $ms]
    } else {
        set verdict [expr {abs([::numir::meas::e2g_suppression $ms $m5] - [::numir::meas::e2g_suppression $m6 $m5]) < 0.5}]
    }
    set verdict
} -result 1

test psd-typed {a 1 V, 100 ps rectangle reads its typed-in PSD: -40.970 dBm/MHz at 0.1 GHz, -44.892 at 5 GHz} -body {
    # |V(f)| = A tau |sinc(pi f tau)|; 2 |V|^2 / 50 ohm x 200 MHz, in dBm/MHz
    set ts {}; set vs {}
    for {set k 0} {$k <= 20000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend ts $t
        lappend vs [expr {$k >= 10000 && $k < 10100 ? 1.0 : 0.0}]
    }
    set s [::numir::meas::slot [list $ts $vs] 8e-9 12e-9]
    set spec [::numir::meas::spectrum $s]
    set p01 [lindex [dict get $spec psd] 0]
    set p5 [::numir::meas::psd_at $s 5e9]
    list [expr {abs($p01 - -40.970) < 0.02}] [expr {abs($p5 - -44.892) < 0.02}]
} -result {1 1}

test order-known {the fitted order and width of analytic pulses of order 2, 3, 5 and 6} -body {
    set out {}
    foreach n {2 3 5 6} {
        set sig [expr {sqrt($n) / (2 * $pi * 6.3e9)}]
        lassign [pulse_of $n $sig] w a
        set fit [::numir::meas::order_fit [::numir::meas::slot $w 8e-9 12e-9]]
        lappend out [dict get $fit order] [expr {abs([dict get $fit sigma_ps] / ($sig * 1e12) - 1) < 0.01}]
    }
    set out
} -result {2 1 3 1 5 1 6 1}

test order-halved-width {a fifth-order pulse of half the width fits order 5 at half the width} -body {
    lassign [pulse_of 5 [expr {$sig5 / 2}]] w a
    set fit [::numir::meas::order_fit [::numir::meas::slot $w 8e-9 12e-9]]
    list [dict get $fit order] [expr {abs([dict get $fit sigma_ps] / ($sig5 * 0.5e12) - 1) < 0.01}]
} -result {5 1}

test order-sign {a sixth-order pulse and its negative fit with opposite signs} -body {
    set sig6 [expr {sqrt(6.0) / (2 * $pi * 6.3e9)}]
    lassign [pulse_of 6 $sig6] w a
    lassign $w ts vs
    set neg {}
    foreach v $vs { lappend neg [expr {-$v}] }
    set p [::numir::meas::order_fit [::numir::meas::slot $w 8e-9 12e-9]]
    set q [::numir::meas::order_fit [::numir::meas::slot [list $ts $neg] 8e-9 12e-9]]
    list [dict get $p order] [dict get $q order] [expr {[dict get $p sign] * [dict get $q sign]}]
} -result {6 6 -1}

# A step or a drift that the end rule accepts moves the 2 GHz reading by at most 0.5 dB, or the e2g figure is refused.
proc two_ghz_verdict {ts vs ref} {
    if {[catch {::numir::meas::pulse [list $ts $vs] 8e-9 12e-9} m]} {
        return [expr {[string match "*slot ends differ*" $m] ? "refused" : "error: $m"}]
    }
    if {[catch {::numir::meas::e2g_suppression $m $m}]} { return refused }
    return [expr {abs([dict get $m rel2g_db] - [dict get $ref rel2g_db]) <= 0.5 ? "held" : "moved"}]
}

test step-drift-2ghz {steps of 0.01-1% of the peak at five places and a drift: the 2 GHz reading held or refused} -body {
    set sig6 [expr {sqrt(6.0) / (2 * $pi * 6.3e9)}]
    lassign [pulse_of 6 $sig6] w6 a6
    set m6 [::numir::meas::pulse $w6 8e-9 12e-9]
    lassign $w6 ts vs
    set out {}
    foreach frac {0.0001 0.003 0.009} {
        foreach tstep {8.5e-9 9.9e-9 10.05e-9 10.3e-9 11.5e-9} {
            set v2 {}
            foreach t $ts v $vs { lappend v2 [expr {$t > $tstep ? $v + $frac * 0.3 : $v}] }
            lappend out [two_ghz_verdict $ts $v2 $m6]
        }
        set v2 {}
        foreach t $ts v $vs { lappend v2 [expr {$v + $frac * 0.3 * ($t - 7.5e-9) / 5e-9}] }
        lappend out [two_ghz_verdict $ts $v2 $m6]
    }
    list [lsearch -all -inline -not -regexp $out {^(held|refused)$}] [lindex $out 0]
} -result {{} held}

# The largest move of the 2 GHz reading over steps of height h at every 10 ps of the slot of pulse wave w: {t move_db}.
proc worst_step {w h} {
    lassign $w ts vs
    set s0 [::numir::meas::slot $w 8e-9 12e-9]
    set t0 [dict get $s0 t0]
    set p0 [::numir::meas::psd_at $s0 2e9]
    set worst {0 0.0}
    for {set k 1} {$k < 500} {incr k} {
        set tstep [expr {$t0 + $k * 10e-12 + 1e-12}]
        set v2 {}
        foreach t $ts v $vs { lappend v2 [expr {$t > $tstep ? $v + $h : $v}] }
        if {[catch {::numir::meas::slot [list $ts $v2] 8e-9 12e-9} s]} continue
        set move [expr {abs([::numir::meas::psd_at $s 2e9] - $p0)}]
        if {$move > [lindex $worst 1]} { set worst [list $tstep $move] }
    }
    return $worst
}

test step-drift-any-place {R26: fifth and sixth order, steps of 0.02-0.9% of the peak at five places and where they move the 2 GHz reading most, and a drift: each held within 0.5 dB or refused} -body {
    set out {}
    foreach n {5 6} {
        set sig [expr {sqrt($n) / (2 * $pi * 6.3e9)}]
        lassign [pulse_of $n $sig] w a
        set ref [::numir::meas::pulse $w 8e-9 12e-9]
        lassign $w ts vs
        foreach frac {0.0002 0.002 0.009} {
            set h [expr {$frac * 0.3}]
            set places [list 7.7e-9 9.3e-9 10.05e-9 10.75e-9 12.39e-9 [lindex [worst_step $w $h] 0]]
            foreach tstep $places {
                set v2 {}
                foreach t $ts v $vs { lappend v2 [expr {$t > $tstep ? $v + $h : $v}] }
                lappend out [two_ghz_verdict $ts $v2 $ref]
            }
            set v2 {}
            foreach t $ts v $vs { lappend v2 [expr {$v + $h * ($t - 7.5e-9) / 5e-9}] }
            lappend out [two_ghz_verdict $ts $v2 $ref]
        }
    }
    list [lsearch -all -inline -not -regexp $out {^(held|refused)$}] [expr {"held" in $out}] [expr {"refused" in $out}]
} -result {{} 1 1}

test step-in-window {R26: a step 10 ps before the slot's end, whose end difference understates its height, stays inside the bound} -body {
    set sig6 [expr {sqrt(6.0) / (2 * $pi * 6.3e9)}]
    lassign [pulse_of 6 $sig6] w6 a6
    set ref [::numir::meas::pulse $w6 8e-9 12e-9]
    lassign $w6 ts vs
    set h [expr {0.003 * 0.3}]
    set tstep [expr {[dict get $ref centroid_ns] * 1e-9 + 2.49e-9}]
    set v2 {}
    foreach t $ts v $vs { lappend v2 [expr {$t > $tstep ? $v + $h : $v}] }
    set m [::numir::meas::pulse [list $ts $v2] 8e-9 12e-9]
    set move [expr {abs([dict get $m rel2g_db] - [dict get $ref rel2g_db])}]
    list [expr {$move > 0.05}] [expr {[dict get $m rel2g_bound_db] >= $move}] [expr {[dict get $m rel2g_bound_db] <= 0.5}]
} -result {1 1 1}

test empty-refused {an empty waveform fails} -body {
    ::numir::meas::read_wave [file join $here cases empty.txt]
} -returnCodes error -match glob -result {*empty waveform*}

test garbled-refused {a garbled line fails} -body {
    ::numir::meas::read_wave [file join $here cases garbled.txt]
} -returnCodes error -match glob -result {*not numbers*}

test nonmonotonic-refused {time that goes back fails} -body {
    ::numir::meas::read_wave [file join $here cases nonmonotonic.txt]
} -returnCodes error -match glob -result {*not strictly rising*}

test missing-refused {a missing file fails} -body {
    ::numir::meas::read_wave [file join $tmp no_such_wave.txt]
} -returnCodes error -match glob -result {*cannot read*}

test truncated-refused {a waveform cut short inside the slot fails} -body {
    lassign $w5 ts vs
    set f [file join $tmp truncated.txt]
    ::gauss::write $f [lrange $ts 0 5500] [lrange $vs 0 5500]
    ::numir::meas::pulse [::numir::meas::read_wave $f] 8e-9 11e-9
} -returnCodes error -match glob -result {*shorter than the slot*}

test file-roundtrip {a waveform written and read back gives the same figures} -body {
    lassign $w5 ts vs
    set f [file join $tmp g5.txt]
    ::gauss::write $f $ts $vs
    set mf [::numir::meas::pulse [::numir::meas::read_wave $f] 8e-9 12e-9]
    near [dict get $mf peak_ghz] [dict get $m5 peak_ghz] 1e-6
} -result 1

test flat-refused {a slot with no pulse fails} -body {
    set ts {}; set vs {}
    for {set k 0} {$k <= 10000} {incr k} { lappend ts [expr {$k * 2e-12}]; lappend vs 0.1 }
    ::numir::meas::pulse [list $ts $vs] 8e-9 12e-9
} -returnCodes error -match glob -result {*no pulse*}

test band-missing {a pulse whose spectrum does not fall 10 dB above its peak inside the grid has no band figures, and says why} -body {
    lassign [pulse_of 5 [expr {$sig5 / 2}]] wh ah
    set mh [::numir::meas::pulse $wh 8e-9 12e-9]
    list [dict exists $mh f_low_ghz] [dict exists $mh bw10_ghz] [string match "*above the peak*" [dict get $mh band_error]]
} -result {0 0 1}

removeDirectory numir_meas_tmp
cleanupTests
