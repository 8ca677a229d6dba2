# ----------------------------------------------------------------------------------------------------------
# fit.tcl   rational fit of a measured transfer, poles and zeros
# ----------------------------------------------------------------------------------------------------------
#
# H(s) ~ N(s)/D(s) by Sanathanan-Koerner iteration on samples H(j 2 pi f), s normalised to 2 pi x 10 GHz, relative
# error weighting. Right-half-plane poles are mirrored and the numerator refitted on the final poles. Poles, zeros
# and gain come out in Grad/s, grouped into second-order sections for the model.

package require math::linearalgebra

namespace eval ::numir::fit {
    variable w_norm [expr {2 * acos(-1) * 10e9}]
    variable iterations 12
    variable root_steps 2000
}

# ---- Complex numbers as {re im} -------------------------------------------------------------------------------

proc ::numir::fit::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ::numir::fit::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ::numir::fit::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::numir::fit::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} { error "fit: division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc ::numir::fit::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc ::numir::fit::cscale {a k} { list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}] }

# Polynomial with real coefficients c0 + c1 s + ... at complex s (Horner)
proc ::numir::fit::cpoly {coeffs s} {
    set acc {0.0 0.0}
    foreach c [lreverse $coeffs] { set acc [cadd [cmul $acc $s] [list $c 0.0]] }
    return $acc
}

# ---- Least squares ------------------------------------------------------------------------------------------

# min |A x - b| with columns scaled to unit norm first
proc ::numir::fit::lsq {rows rhs} {
    set ncol [llength [lindex $rows 0]]
    set scale {}
    for {set c 0} {$c < $ncol} {incr c} {
        set s 0.0
        foreach r $rows { set s [expr {$s + [lindex $r $c] ** 2}] }
        lappend scale [expr {$s > 0 ? 1.0 / sqrt($s) : 1.0}]
    }
    set scaled {}
    foreach r $rows {
        set row {}
        foreach x $r k $scale { lappend row [expr {$x * $k}] }
        lappend scaled $row
    }
    # tcllib's SVD takes two columns or more
    if {$ncol == 1} {
        set ab 0.0; set aa 0.0
        foreach r $scaled b $rhs { set ab [expr {$ab + [lindex $r 0] * $b}]; set aa [expr {$aa + [lindex $r 0] ** 2}] }
        set y [list [expr {$ab / $aa}]]
    } else {
        set y [::math::linearalgebra::leastSquaresSVD $scaled $rhs]
    }
    set x {}
    foreach v $y k $scale { lappend x [expr {$v * $k}] }
    return $x
}

# ---- Roots ------------------------------------------------------------------------------------------------

# Roots of a real polynomial c0 + c1 s + ... + cn s^n (Durand-Kerner), conjugate pairs cleaned
proc ::numir::fit::roots {coeffs} {
    variable root_steps
    while {[llength $coeffs] > 1 && [lindex $coeffs end] == 0.0} { set coeffs [lrange $coeffs 0 end-1] }
    set n [expr {[llength $coeffs] - 1}]
    if {$n < 1} { return {} }
    set lead [lindex $coeffs end]
    set mono {}
    foreach c $coeffs { lappend mono [expr {double($c) / $lead}] }
    set r 0.0
    foreach c [lrange $mono 0 end-1] { set r [expr {max($r, abs($c))}] }
    set radius [expr {1.0 + $r ** (1.0 / $n)}]
    set z {}
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {2 * acos(-1) * $k / $n + 0.4}]
        lappend z [list [expr {0.5 * $radius * cos($a)}] [expr {0.5 * $radius * sin($a)}]]
    }
    for {set it 0} {$it < $root_steps} {incr it} {
        set moved 0.0
        set next {}
        for {set i 0} {$i < $n} {incr i} {
            set zi [lindex $z $i]
            set den {1.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} { set den [cmul $den [csub $zi [lindex $z $j]]] }
            }
            set step [cdiv [cpoly $mono $zi] $den]
            set zi [csub $zi $step]
            set moved [expr {max($moved, [cabs $step] / max(1e-30, [cabs $zi]))}]
            lappend next $zi
        }
        set z $next
        if {$moved < 1e-14} break
    }
    if {$moved > 1e-9} { error "fit: polynomial roots did not converge" }
    set out {}
    foreach zi $z {
        lassign $zi re im
        if {abs($im) < 1e-9 * max(1e-30, hypot($re, $im))} { set im 0.0 }
        lappend out [list $re $im]
    }
    return $out
}

# Real coefficients (ascending) of prod (s - r) over roots closed under conjugation
proc ::numir::fit::poly_from_roots {rts} {
    set p {{1.0 0.0}}
    foreach r $rts {
        set q [lrepeat [expr {[llength $p] + 1}] {0.0 0.0}]
        for {set k 0} {$k < [llength $p]} {incr k} {
            set c [lindex $p $k]
            lset q [expr {$k + 1}] [cadd [lindex $q [expr {$k + 1}]] $c]
            lset q $k [csub [lindex $q $k] [cmul $c $r]]
        }
        set p $q
    }
    set out {}
    foreach c $p { lappend out [lindex $c 0] }
    return $out
}

# ---- The fit ------------------------------------------------------------------------------------------------

# Fit samples hs (complex) at frequencies fs (Hz) by numerator degree m and denominator degree n. Returns a dict:
# gain, zeros, poles (normalised s, gain of the monic form), num and den (ascending coefficients, den monic),
# rms_db and max_db (the fit's error over the samples) and band_ghz.
proc ::numir::fit::rational {fs hs m n} {
    variable w_norm; variable iterations
    set ss {}
    foreach f $fs { lappend ss [list 0.0 [expr {2 * acos(-1) * $f / $w_norm}]] }

    # powers of s at each sample
    set pw {}
    foreach s $ss {
        set row [list {1.0 0.0}]
        for {set k 1} {$k <= max($m, $n)} {incr k} { lappend row [cmul [lindex $row end] $s] }
        lappend pw $row
    }

    set den_prev [lrepeat [llength $ss] 1.0]
    set a {}
    for {set it 0} {$it < $iterations} {incr it} {
        set rows {}; set rhs {}
        foreach h $hs p $pw dprev $den_prev {
            set w [expr {1.0 / ($dprev * [cabs $h])}]
            set re {}; set im {}
            for {set k 0} {$k <= $m} {incr k} {
                lappend re [expr {$w * [lindex $p $k 0]}]; lappend im [expr {$w * [lindex $p $k 1]}]
            }
            for {set k 1} {$k <= $n} {incr k} {
                set c [cmul $h [lindex $p $k]]
                lappend re [expr {-$w * [lindex $c 0]}]; lappend im [expr {-$w * [lindex $c 1]}]
            }
            lappend rows $re $im
            lappend rhs [expr {$w * [lindex $h 0]}] [expr {$w * [lindex $h 1]}]
        }
        set x [lsq $rows $rhs]
        set a [concat 1.0 [lrange $x [expr {$m + 1}] end]]
        set den_prev {}
        foreach s $ss { lappend den_prev [cabs [cpoly $a $s]] }
    }

    # stable poles, then the numerator on them
    set poles {}
    foreach p [roots $a] {
        lassign $p re im
        lappend poles [list [expr {-abs($re)}] $im]
    }
    set den [poly_from_roots $poles]
    set rows {}; set rhs {}
    foreach h $hs p $pw s $ss {
        set d [cpoly $den $s]
        set w [expr {1.0 / [cabs $h]}]
        set re {}; set im {}
        for {set k 0} {$k <= $m} {incr k} {
            set c [cdiv [lindex $p $k] $d]
            lappend re [expr {$w * [lindex $c 0]}]; lappend im [expr {$w * [lindex $c 1]}]
        }
        lappend rows $re $im
        lappend rhs [expr {$w * [lindex $h 0]}] [expr {$w * [lindex $h 1]}]
    }
    set num [lsq $rows $rhs]
    set zeros [roots $num]
    set gain [lindex $num end]

    # error of the fit
    set sum 0.0; set worst 0.0
    foreach h $hs s $ss {
        set e [expr {20 * log10([cabs [cdiv [cpoly $num $s] [cpoly $den $s]]] / [cabs $h])}]
        set sum [expr {$sum + $e * $e}]
        set worst [expr {max($worst, abs($e))}]
    }
    return [dict create gain $gain zeros $zeros poles $poles num $num den $den \
                rms_db [expr {sqrt($sum / [llength $hs])}] max_db $worst \
                band_ghz [list [expr {[lindex $fs 0] / 1e9}] [expr {[lindex $fs end] / 1e9}]]]
}

# Response of a fit at frequency f (Hz), complex
proc ::numir::fit::response {fit f} {
    variable w_norm
    set s [list 0.0 [expr {2 * acos(-1) * $f / $w_norm}]]
    return [cdiv [cpoly [dict get $fit num] $s] [cpoly [dict get $fit den] $s]]
}

# ---- Second-order sections ----------------------------------------------------------------------------------

# Factors of degree 1 or 2 (ascending real coefficients in Grad/s) from roots in normalised s: each conjugate pair
# one quadratic, real roots two at a time.
proc ::numir::fit::factors {rts} {
    variable w_norm
    set k [expr {$w_norm / 1e9}]
    set quads {}; set reals {}
    foreach r $rts {
        lassign $r re im
        set re [expr {$re * $k}]; set im [expr {$im * $k}]
        if {$im > 0} {
            lappend quads [list [expr {$re * $re + $im * $im}] [expr {-2 * $re}] 1.0]
        } elseif {$im == 0} {
            lappend reals $re
        }
    }
    set reals [lsort -real -decreasing $reals]
    while {[llength $reals] >= 2} {
        lassign $reals r1 r2
        set reals [lrange $reals 2 end]
        lappend quads [list [expr {$r1 * $r2}] [expr {-($r1 + $r2)}] 1.0]
    }
    if {[llength $reals]} { lappend quads [list [expr {-[lindex $reals 0]}] 1.0] }
    return $quads
}

# Sections {num den} of a fit, num and den ascending in s (Grad/s), each num no higher in degree than its den; the
# fit's gain goes into the first section.
proc ::numir::fit::sections {fit} {
    variable w_norm
    set dens [factors [dict get $fit poles]]
    set nums [lsort -command {apply {{a b} {expr {[llength $b] - [llength $a]}}}} [factors [dict get $fit zeros]]]
    set slots {}
    foreach d $dens { lappend slots [list {1.0} $d [expr {[llength $d] - 1}]] }
    foreach z $nums {
        set deg [expr {[llength $z] - 1}]
        set placed 0
        for {set i 0} {$i < [llength $slots]} {incr i} {
            lassign [lindex $slots $i] num den room
            if {$room >= $deg} {
                lset slots $i [list [poly_mul $num $z] $den [expr {$room - $deg}]]
                set placed 1
                break
            }
        }
        if {!$placed} { error "fit: more zeros than poles can hold" }
    }
    # gain of the monic form in Grad/s units
    set np [llength [dict get $fit poles]]; set nz [llength [dict get $fit zeros]]
    set g [expr {[dict get $fit gain] * ($w_norm / 1e9) ** ($np - $nz)}]
    set out {}
    foreach s $slots {
        lassign $s num den
        if {![llength $out]} { set num [lmap c $num {expr {$c * $g}}] }
        lappend out [list $num $den]
    }
    return $out
}

proc ::numir::fit::poly_mul {a b} {
    set out [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    for {set i 0} {$i < [llength $a]} {incr i} {
        for {set j 0} {$j < [llength $b]} {incr j} {
            lset out [expr {$i + $j}] [expr {[lindex $out [expr {$i + $j}]] + [lindex $a $i] * [lindex $b $j]}]
        }
    }
    return $out
}
