# ----------------------------------------------------------------------------------------------------------
# model.test   fit, sections, impulse, line power and the SV model
# ----------------------------------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. bench model.tcl]
source [file join $here cases gauss.tcl]

set pi [expr {acos(-1)}]

# Samples of H(s) = k prod (s - z) / prod (s - p) at fs, roots in Grad/s
proc samples {k zeros poles fs} {
    set hs {}
    foreach f $fs {
        set s [list 0.0 [expr {2 * $::pi * $f / 1e9}]]
        set h [list $k 0.0]
        foreach z $zeros { set h [::numir::fit::cmul $h [::numir::fit::csub $s $z]] }
        foreach p $poles { set h [::numir::fit::cdiv $h [::numir::fit::csub $s $p]] }
        lappend hs $h
    }
    return $hs
}

proc grid {lo hi n} {
    set fs {}
    for {set i 0} {$i < $n} {incr i} { lappend fs [expr {$lo * pow($hi / $lo, double($i) / ($n - 1))}] }
    return $fs
}

# Roots in Grad/s, sorted by imaginary then real part
proc fitted {fit kind} {
    set out {}
    foreach r [dict get $fit $kind] { lappend out [list [expr {[lindex $r 0] * 62.8318530718}] [expr {[lindex $r 1] * 62.8318530718}]] }
    return [lsort -real -index 1 [lsort -real -index 0 $out]]
}

proc near {a b tol} {
    foreach x $a y $b {
        if {abs([lindex $x 0] - [lindex $y 0]) > $tol || abs([lindex $x 1] - [lindex $y 1]) > $tol} { return 0 }
    }
    return [expr {[llength $a] == [llength $b]}]
}

# ---- Roots and fit ----

test roots-known {roots of (s + 1)(s + 2)(s^2 + 2s + 5)} -body {
    set r [lsort -real -index 1 [lsort -real -index 0 [::numir::fit::roots [::numir::fit::poly_mul {2 3 1} {5 2 1}]]]]
    near $r {{-1 -2} {-2 0} {-1 0} {-1 2}} 1e-9
} -result 1

test fit-recovers-poles {a band-pass with one real zero, a real pole and a complex pair is recovered} -body {
    set zeros {{0 0}}
    set poles {{-20 0} {-15 -40} {-15 40}}
    set fs [grid 0.3e9 30e9 120]
    set fit [::numir::fit::rational $fs [samples 3000.0 $zeros $poles $fs] 1 3]
    list [near [fitted $fit poles] [lsort -real -index 1 [lsort -real -index 0 $poles]] 1e-3] \
         [near [fitted $fit zeros] $zeros 1e-3] [expr {[dict get $fit max_db] < 1e-6}]
} -result {1 1 1}

test fit-pole-factor-of-two {a pole at twice its frequency is not fitted back to the first} -body {
    set fs [grid 0.3e9 30e9 120]
    set a [::numir::fit::rational $fs [samples 40.0 {} {{-40 0}} $fs] 0 1]
    set b [::numir::fit::rational $fs [samples 80.0 {} {{-80 0}} $fs] 0 1]
    list [expr {abs([lindex [fitted $a poles] 0 0] + 40) < 1e-3}] [expr {abs([lindex [fitted $b poles] 0 0] + 80) < 1e-3}]
} -result {1 1}

test fit-unstable-mirrored {a right-half-plane pole of the data comes back mirrored into the left half} -body {
    set fs [grid 0.3e9 30e9 120]
    set fit [::numir::fit::rational $fs [samples 30.0 {} {{30 0}} $fs] 0 1]
    expr {abs([lindex [fitted $fit poles] 0 0] + 30) < 1e-3}
} -result 1

test sections-equal-fit {the second-order sections multiply back to the fit, gain included} -body {
    set zeros {{0 0} {0 0} {-5 -60} {-5 60}}
    set poles {{-20 0} {-15 -40} {-15 40} {-30 0} {-8 -25} {-8 25}}
    set fs [grid 0.3e9 30e9 150]
    set fit [::numir::fit::rational $fs [samples 500.0 $zeros $poles $fs] 4 6]
    set worst 0.0
    foreach f {1e9 4e9 6.3e9 12e9} {
        set s [list 0.0 [expr {2 * $::pi * $f / 1e9}]]
        set h {1.0 0.0}
        foreach sec [::numir::fit::sections $fit] {
            lassign $sec num den
            set h [::numir::fit::cmul $h [::numir::fit::cdiv [::numir::fit::cpoly $num $s] [::numir::fit::cpoly $den $s]]]
        }
        set ref [::numir::fit::response $fit $f]
        set worst [expr {max($worst, [::numir::fit::cabs [::numir::fit::csub $h $ref]] / [::numir::fit::cabs $ref])}]
    }
    expr {$worst < 1e-9}
} -result 1

# ---- Impulse ----

# A trapezoid at IMP for bit j: start te + 0.04 ns + delay, ramps and top given, base 0.1 V
proc trapezoid_wave {j amp delay rise top fall} {
    set te [expr {$::numir::tx::t_first + $j * $::numir::tx::t_bit}]
    set t0 [expr {$te + 0.04e-9 + $delay}]
    set ts {}; set vs {}
    for {set k 0} {$k <= 40000} {incr k} {
        set t [expr {$k * 1e-12}]
        set u [expr {$t - $t0}]
        if {$u <= 0} { set v 0.0 } elseif {$u < $rise} { set v [expr {$amp * $u / $rise}] } \
        elseif {$u < $rise + $top} { set v $amp } elseif {$u < $rise + $top + $fall} { set v [expr {$amp * (1 - ($u - $rise - $top) / $fall)}] } \
        else { set v 0.0 }
        lappend ts $t; lappend vs [expr {0.1 + $v}]
    }
    return [list $ts $vs]
}

test impulse-trapezoid {a trapezoid's amplitude, delay, ramps and top come back; rise and fall are not swapped} -body {
    set m [::numir::model::impulse [trapezoid_wave 3 1.0 80e-12 30e-12 20e-12 16e-12] 3]
    list [expr {abs([dict get $m amp] - 1.0) < 1e-3}] [expr {abs([dict get $m delay] - 80e-12) < 1.5e-12}] \
         [expr {abs([dict get $m rise] - 30e-12) < 1.5e-12}] [expr {abs([dict get $m fall] - 16e-12) < 1.5e-12}] \
         [expr {abs([dict get $m top] - 20e-12) < 2e-12}]
} -result {1 1 1 1 1}

test impulse-missing {a record with no impulse at bit 3 is refused} -body {
    ::numir::model::impulse [trapezoid_wave 1 1.0 80e-12 30e-12 20e-12 16e-12] 3
} -returnCodes error -match glob -result {*does not cross*}

# ---- FFT and line power ----

test fft-tone {the FFT of a tone at bin 3 of 16 puts all of it there} -body {
    set d {}
    for {set i 0} {$i < 16} {incr i} { lappend d [expr {cos(2 * $::pi * 3 * $i / 16)}] 0.0 }
    set d [::numir::model::fft $d]
    list [format %.6f [lindex $d 6]] [format %.6f [lindex $d 26]] [format %.6f [lindex $d 8]]
} -result {8.000000 8.000000 0.000000}

# A sixth-order pulse of 100 mV peak peaking near 6.3 GHz, as the slot of a 5 ns record
proc pulse_slot {} {
    set sig [expr {sqrt(6.0) / (2 * $::pi * 6.3e9)}]
    lassign [::gauss::wave 6 $sig 4e-9 0.1 8e-9 1e-12] ts vs a
    return [list [::numir::meas::slot [list $ts $vs] 3e-9 5e-9] $a $sig]
}

test line-power-periodic {every slot fired: the 200 MHz line nearest the peak holds 2 |V1(f)/T|^2 / R} -body {
    lassign [pulse_slot] slot a sig
    lassign [::numir::model::line_power $slot [lrepeat 1024 1]] dbm hz
    set f [expr {round($hz / 200e6) * 200e6}]
    set v1 [::gauss::mag 6 $sig $a $f]
    set expect [expr {10 * log10(2 * ($v1 / 5e-9) ** 2 / 50.0 / 1e-3)}]
    list [expr {abs($hz - $f) < 1e6}] [expr {abs($dbm - $expect) < 0.2}] [expr {abs($f - 6.3e9) < 0.3e9}]
} -result {1 1 1}

test line-power-half {every other slot fired: the 200 MHz lines fall 6 dB, and none is stronger than the full train's} -body {
    lassign [pulse_slot] slot
    lassign [::numir::model::line_power $slot [lrepeat 1024 1]] full
    set alt {}
    for {set i 0} {$i < 1024} {incr i} { lappend alt [expr {$i % 2 == 0}] }
    lassign [::numir::model::line_power $slot $alt] half
    expr {abs($full - $half - 6.02) < 0.3}
} -result 1

test line-power-empty {a record with no pulse is refused} -body {
    lassign [pulse_slot] slot
    ::numir::model::line_power $slot [lrepeat 64 0]
} -returnCodes error -match glob -result {*no line*}

# ---- The SV model in Icarus ----

# One first-order low-pass per chain (shaper w1, driver gain g), and a trapezoid: ANT at time t has a closed form.
proc rc_of_trapezoid {t amp delay rise top fall w g} {
    # response of w/(s + w) to a unit ramp starting at 0: r(t) = t - (1 - exp(-w t))/w
    set ramp [list [list $delay [expr {$amp / $rise}]] [list [expr {$delay + $rise}] [expr {-$amp / $rise}]] \
                   [list [expr {$delay + $rise + $top}] [expr {-$amp / $fall}]] [list [expr {$delay + $rise + $top + $fall}] [expr {$amp / $fall}]]]
    set y 0.0
    foreach r $ramp {
        lassign $r t0 slope
        set u [expr {$t - $t0}]
        if {$u > 0} { set y [expr {$y + $slope * ($u - (1 - exp(-$w * $u)) / $w)}] }
    }
    return [expr {$g * $y}]
}

test sv-model-first-order {the model's bilinear sections at 1 ps follow a first-order low-pass of the impulse within 0.5%} -setup {
    set dir [makeDirectory sv_model]
    set ::env(SIGNOFF_DIR) $dir
    set params [file join $dir rc.params]
    set f [open $params w]
    puts $f "vcon_threshold 0.65"
    puts $f "impulse 1.0 50e-12 30e-12 20e-12 20e-12"
    # w = 30 Grad/s
    puts $f "section high   0 0 30 0 1 30"
    puts $f "section low    0 0 30 0 1 30"
    puts $f "section driver 0 0 2 0 0 1"
    close $f
} -body {
    ::numir::model::icarus $params +bits=0111 +vcon=1.1 +out=[file join $dir rc.txt]
    lassign [::numir::meas::read_wave [file join $dir rc.txt]] ts vs
    set edge [expr {$::numir::tx::t_first + 3 * $::numir::tx::t_bit + 0.04e-9}]
    set worst 0.0; set peak 0.0
    foreach t $ts v $vs {
        if {$t < $edge - 0.1e-9 || $t > $edge + 0.5e-9} continue
        set ref [rc_of_trapezoid [expr {$t - $edge}] 1.0 50e-12 30e-12 20e-12 20e-12 30e9 2.0]
        set worst [expr {max($worst, abs($v - $ref))}]
        set peak [expr {max($peak, abs($ref))}]
    }
    expr {$peak > 0.5 && $worst < 0.005 * $peak}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory sv_model
} -result 1

test sv-model-bad-params {a parameter file without a driver chain stops the model} -setup {
    set dir [makeDirectory sv_bad]
    set ::env(SIGNOFF_DIR) $dir
    set params [file join $dir bad.params]
    set f [open $params w]
    puts $f "vcon_threshold 0.65"
    puts $f "impulse 1.0 50e-12 30e-12 20e-12 20e-12"
    puts $f "section high 0 0 30 0 1 30"
    puts $f "section low 0 0 30 0 1 30"
    close $f
} -body {
    ::numir::model::icarus $params +bits=0111 +vcon=1.1 +out=[file join $dir bad.txt]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    removeDirectory sv_bad
} -returnCodes error -match glob -result {*Icarus run failed*}

cleanupTests
