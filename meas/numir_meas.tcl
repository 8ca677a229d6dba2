# ----------------------------------------------------------------------------------------------------------
# numir_meas.tcl: pulse measurements of the NUMIR transmitter
# ----------------------------------------------------------------------------------------------------------

namespace eval ::numir::meas {
    # slot around the energy centroid
    variable slot_s      5e-9
    variable edge_s      0.5e-9
    variable base_clear  1e-9
    variable step_s      1e-12

    # spectrum grid
    variable f_lo_hz     0.1e9
    variable f_hi_hz     15e9
    variable f_step_hz   10e6
    variable rload       50.0
    variable prf_hz      200e6

    # baseline rule
    variable end_tol     0.005
    variable bound_2g_db 0.5
}

# Read a waveform file: lines "t v" (or ngspice wrdata "t v t v2 ..."; column COL of the values, from 1).
# Returns {ts vs}. Refuses an empty file, a line that is not numbers, and time that does not rise.
proc ::numir::meas::read_wave {path {col 1}} {
    if {![file readable $path]} { error "numir_meas: cannot read waveform '$path'" }
    set f [open $path r]
    set text [read $f]
    close $f
    set ts {}; set vs {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} continue
        set fields [regexp -all -inline {\S+} $line]
        set idx [expr {2 * $col - 1}]
        if {[llength $fields] <= $idx} { error "numir_meas: $path line $n: expected at least [expr {$idx+1}] columns" }
        set t [lindex $fields 0]; set v [lindex $fields $idx]
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "numir_meas: $path line $n: not numbers: '$line'"
        }
        lappend ts [expr {double($t)}]; lappend vs [expr {double($v)}]
    }
    if {[llength $ts] < 2} { error "numir_meas: $path: empty waveform" }
    check_monotonic $ts $path
    return [list $ts $vs]
}

proc ::numir::meas::check_monotonic {ts what} {
    set prev -Inf
    foreach t $ts {
        if {!($t > $prev)} { error "numir_meas: $what: time is not strictly rising at t = $t" }
        set prev $t
    }
}

# Linear interpolation of (ts, vs) on a uniform grid t0, t0+dt, ... (n points). ts must cover [t0, t0+(n-1)dt].
proc ::numir::meas::resample {ts vs t0 dt n} {
    set out {}
    set i 0
    set last [expr {[llength $ts] - 1}]
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {$t0 + $k * $dt}]
        while {$i < $last - 1 && [lindex $ts [expr {$i + 1}]] < $t} { incr i }
        set ta [lindex $ts $i]; set tb [lindex $ts [expr {$i + 1}]]
        set va [lindex $vs $i]; set vb [lindex $vs [expr {$i + 1}]]
        lappend out [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
    }
    return $out
}

# Energy centroid of v - baseline over [t0, t1], the baseline being the window's median (robust to the pulse).
proc ::numir::meas::centroid {ts vs t0 t1} {
    variable step_s
    set n [expr {int(round(($t1 - $t0) / $step_s)) + 1}]
    set x [resample $ts $vs $t0 $step_s $n]
    set sorted [lsort -real $x]
    set b [lindex $sorted [expr {$n / 2}]]
    set e 0.0; set et 0.0
    set k 0
    foreach v $x {
        set p [expr {($v - $b) ** 2}]
        set e [expr {$e + $p}]
        set et [expr {$et + $p * ($t0 + $k * $step_s)}]
        incr k
    }
    if {$e <= 0.0} { error "numir_meas: no pulse energy between $t0 and $t1 s" }
    return [expr {$et / $e}]
}

# Samples x less the line through the means of their first and last ne samples, which removes a linear drift
# exactly: a dict with y, b1 and b2 (the two means), ka and kb (the windows' centre indices).
proc ::numir::meas::detrend {x ne} {
    set n [llength $x]
    set b1 0.0; set b2 0.0
    foreach v [lrange $x 0 [expr {$ne - 1}]] { set b1 [expr {$b1 + $v}] }
    foreach v [lrange $x end-[expr {$ne - 1}] end] { set b2 [expr {$b2 + $v}] }
    set b1 [expr {$b1 / $ne}]; set b2 [expr {$b2 / $ne}]
    set ka [expr {($ne - 1) / 2.0}]
    set kb [expr {$n - 1 - $ka}]
    set y {}
    set k 0
    foreach v $x {
        lappend y [expr {$v - $b1 - ($b2 - $b1) * ($k - $ka) / ($kb - $ka)}]
        incr k
    }
    return [dict create y $y b1 $b1 b2 $b2 ka $ka kb $kb]
}

# The slot of the pulse inside the search window [w0, w1]: a dict with t0, dt, x (baseline removed), baseline,
# centroid, ends, ka and kb. The centroid is found in the window and refined twice in the slot.
proc ::numir::meas::slot {wave w0 w1} {
    variable slot_s; variable edge_s; variable step_s; variable end_tol; variable base_clear
    lassign $wave ts vs
    set tfirst [lindex $ts 0]; set tlast [lindex $ts end]
    if {$w0 < $tfirst || $w1 > $tlast || !($w1 > $w0)} {
        error "numir_meas: search window $w0..$w1 s is not inside the waveform $tfirst..$tlast s"
    }
    set tc [centroid $ts $vs $w0 $w1]
    for {set pass 0} {$pass < 3} {incr pass} {
        set t0 [expr {$tc - $slot_s / 2}]; set t1 [expr {$tc + $slot_s / 2}]
        if {$t0 < $tfirst || $t1 > $tlast} {
            error "numir_meas: waveform $tfirst..$tlast s is shorter than the slot $t0..$t1 s"
        }
        if {$pass < 2} { set tc [centroid $ts $vs $t0 $t1] }
    }
    if {$tc - ($t0 + $edge_s) < $base_clear - 1e-15 || ($t1 - $edge_s) - $tc < $base_clear - 1e-15} {
        error "numir_meas: baseline windows closer than $base_clear s to the centroid"
    }

    set n [expr {int(round($slot_s / $step_s)) + 1}]
    set x [resample $ts $vs $t0 $step_s $n]
    set ne [expr {int(round($edge_s / $step_s))}]
    set line [detrend $x $ne]
    dict with line {}
    set base [expr {($b1 + $b2) / 2}]
    set peak 0.0
    foreach d $y { if {abs($d) > $peak} { set peak [expr {abs($d)}] } }
    if {$peak <= 0.0} { error "numir_meas: flat slot, no pulse" }
    foreach bx [list $b1 $b2] {
        if {abs($bx - $base) > $end_tol * $peak} {
            error [format "numir_meas: slot ends differ from the baseline by %.2f%% of the peak (limit %.1f%%)" \
                       [expr {100.0 * abs($bx - $base) / $peak}] [expr {100.0 * $end_tol}]]
        }
    }
    return [dict create t0 $t0 dt $step_s x $y baseline $base centroid $tc ends [expr {$b2 - $b1}] \
                ka $ka kb $kb ne $ne]
}

# ---- Background of the record ----------------------------------------------------------------------------

# Clock-aligned mean of the zero-bit periods: the periods start at each time in starts and last one pulse period.
# Returns {dt samples}, the background on a 1 ps grid from the start of a period.
proc ::numir::meas::background {wave starts} {
    variable step_s; variable prf_hz
    lassign $wave ts vs
    if {[llength $starts] == 0} { error "numir_meas: no zero-bit period for the background" }
    set n [expr {int(round(1.0 / $prf_hz / $step_s))}]
    set sum {}
    for {set k 0} {$k < $n} {incr k} { lappend sum 0.0 }
    foreach t0 $starts {
        set t1 [expr {$t0 + ($n - 1) * $step_s}]
        if {$t0 < [lindex $ts 0] || $t1 > [lindex $ts end]} {
            error "numir_meas: zero-bit period $t0 s is not inside the waveform"
        }
        set x [resample $ts $vs $t0 $step_s $n]
        set acc {}
        foreach a $sum v $x { lappend acc [expr {$a + $v}] }
        set sum $acc
    }
    set m [llength $starts]
    set out {}
    foreach a $sum { lappend out [expr {$a / $m}] }
    return [list $step_s $out]
}

# Peak to peak of a background, in V.
proc ::numir::meas::background_pp {bg} {
    set sorted [lsort -real [lindex $bg 1]]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# The waveform less its background, which repeats every pulse period from the clock-aligned time tref.
proc ::numir::meas::subtract {wave bg tref} {
    lassign $wave ts vs
    lassign $bg dt b
    set n [llength $b]
    set period [expr {$n * $dt}]
    set out {}
    foreach t $ts v $vs {
        set u [expr {fmod($t - $tref, $period)}]
        if {$u < 0} { set u [expr {$u + $period}] }
        set k [expr {int($u / $dt)}]
        set r [expr {$u / $dt - $k}]
        set k1 [expr {($k + 1) % $n}]
        set k [expr {$k % $n}]
        lappend out [expr {$v - ((1.0 - $r) * [lindex $b $k] + $r * [lindex $b $k1])}]
    }
    return [list $ts $out]
}

# ---- Spectrum ---------------------------------------------------------------------------------------------

# |V(f)|^2 of the slot at frequency f (V in V s), by a rotating phasor over the 1 ps samples.
proc ::numir::meas::dft_mag2 {x dt f} {
    set w [expr {-2.0 * acos(-1) * $f * $dt}]
    set c [expr {cos($w)}]; set s [expr {sin($w)}]
    set re 0.0; set im 0.0; set pr 1.0; set pim 0.0
    foreach v $x {
        set re [expr {$re + $v * $pr}]
        set im [expr {$im + $v * $pim}]
        set t [expr {$pr * $c - $pim * $s}]
        set pim [expr {$pr * $s + $pim * $c}]
        set pr $t
    }
    return [expr {($re * $re + $im * $im) * $dt * $dt}]
}

# PSD in dBm/MHz of one pulse repeated at the pulse rate, conducted into 50 ohm, from |V(f)|^2.
proc ::numir::meas::psd_dbm_mhz {mag2} {
    variable rload; variable prf_hz
    set w_per_hz [expr {2.0 * $mag2 / $rload * $prf_hz}]
    if {$w_per_hz <= 0.0} { return -400.0 }
    return [expr {10.0 * log10($w_per_hz * 1e6 / 1e-3)}]
}

# The spectrum of a slot: a dict with fs (Hz) and psd (dBm/MHz) on the 10 MHz grid.
proc ::numir::meas::spectrum {slot} {
    variable f_lo_hz; variable f_hi_hz; variable f_step_hz
    set x [dict get $slot x]; set dt [dict get $slot dt]
    set fs {}; set psd {}
    set n [expr {int(round(($f_hi_hz - $f_lo_hz) / $f_step_hz)) + 1}]
    for {set k 0} {$k < $n} {incr k} {
        set f [expr {$f_lo_hz + $k * $f_step_hz}]
        lappend fs $f
        lappend psd [psd_dbm_mhz [dft_mag2 $x $dt $f]]
    }
    return [dict create fs $fs psd $psd]
}

# The largest move in dB of the slot's |V(f)| that a baseline step could cause and the end rule still accept.
# The whole end difference is put on a step at each sample in turn, its height set so that the two window means
# differ by exactly that much. A step inside a window needs a larger height for the same end difference, so the
# worst case lies there and not in the middle. A linear drift leaves nothing behind the line baseline.
proc ::numir::meas::step_bound_db {slot f} {
    set x [dict get $slot x]; set dt [dict get $slot dt]
    set d [dict get $slot ends]
    if {$d == 0.0} { return 0.0 }
    set n [llength $x]
    set ne [dict get $slot ne]
    set ka [dict get $slot ka]; set kb [dict get $slot kb]
    set w [expr {-2.0 * acos(-1) * $f * $dt}]
    set c [expr {cos($w)}]; set s [expr {sin($w)}]

    # transforms of the two line weights and of a step at each sample
    set pr 0.0; set pim 0.0; set qr 0.0; set qim 0.0
    set zr 1.0; set zi 0.0
    set zs {}
    for {set k 0} {$k < $n} {incr k} {
        set r [expr {($k - $ka) / ($kb - $ka)}]
        set pr [expr {$pr + (1.0 - $r) * $zr}]; set pim [expr {$pim + (1.0 - $r) * $zi}]
        set qr [expr {$qr + $r * $zr}]; set qim [expr {$qim + $r * $zi}]
        lappend zs $zr $zi
        set t [expr {$zr * $c - $zi * $s}]
        set zi [expr {$zr * $s + $zi * $c}]
        set zr $t
    }
    set worst 0.0
    set tr 0.0; set ti 0.0
    for {set k [expr {$n - 1}]} {$k >= 1} {incr k -1} {
        set tr [expr {$tr + [lindex $zs [expr {2 * $k}]]}]
        set ti [expr {$ti + [lindex $zs [expr {2 * $k + 1}]]}]
        set f1 [expr {max(0, $ne - $k) / double($ne)}]
        set f2 [expr {min($ne, $n - $k) / double($ne)}]
        set h [expr {$d / ($f2 - $f1)}]
        set er [expr {$h * ($tr - $f1 * $pr - $f2 * $qr)}]
        set ei [expr {$h * ($ti - $f1 * $pim - $f2 * $qim)}]
        set worst [expr {max($worst, hypot($er, $ei))}]
    }
    set e [expr {$worst * $dt}]
    set v [expr {sqrt([dft_mag2 $x $dt $f])}]
    if {$e >= $v} { return Inf }
    return [expr {-20.0 * log10(1.0 - $e / $v)}]
}

# PSD at one frequency (dBm/MHz), for the 2 GHz reading.
proc ::numir::meas::psd_at {slot f} {
    return [psd_dbm_mhz [dft_mag2 [dict get $slot x] [dict get $slot dt] $f]]
}

# Peak of the spectrum with parabolic refinement: {f_peak_hz psd_peak}.
proc ::numir::meas::peak {spec} {
    set fs [dict get $spec fs]; set p [dict get $spec psd]
    set best 0
    set n [llength $p]
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $p $k] > [lindex $p $best]} { set best $k }
    }
    set f [lindex $fs $best]; set pk [lindex $p $best]
    if {$best > 0 && $best < $n - 1} {
        set a [lindex $p [expr {$best - 1}]]; set c [lindex $p [expr {$best + 1}]]
        set den [expr {$a - 2.0 * $pk + $c}]
        if {$den < 0.0} {
            set d [expr {0.5 * ($a - $c) / $den}]
            set df [expr {[lindex $fs 1] - [lindex $fs 0]}]
            set f [expr {$f + $d * $df}]
            set pk [expr {$pk - 0.25 * ($a - $c) * $d}]
        }
    }
    return [list $f $pk]
}

# The -10 dB edges on the contiguous band around the peak: {f_low_hz f_high_hz}, linearly interpolated.
# An edge that the grid does not reach is an error.
proc ::numir::meas::band10 {spec} {
    set fs [dict get $spec fs]; set p [dict get $spec psd]
    lassign [peak $spec] fpk ppk
    set lvl [expr {$ppk - 10.0}]
    set n [llength $p]
    set ipk 0
    for {set k 1} {$k < $n} {incr k} { if {[lindex $p $k] > [lindex $p $ipk]} { set ipk $k } }
    set lo ""
    for {set k $ipk} {$k > 0} {incr k -1} {
        set a [lindex $p [expr {$k - 1}]]; set b [lindex $p $k]
        if {$a < $lvl && $b >= $lvl} {
            set fa [lindex $fs [expr {$k - 1}]]; set fb [lindex $fs $k]
            set lo [expr {$fa + ($lvl - $a) * ($fb - $fa) / ($b - $a)}]
            break
        }
    }
    set hi ""
    for {set k $ipk} {$k < $n - 1} {incr k} {
        set a [lindex $p $k]; set b [lindex $p [expr {$k + 1}]]
        if {$a >= $lvl && $b < $lvl} {
            set fa [lindex $fs $k]; set fb [lindex $fs [expr {$k + 1}]]
            set hi [expr {$fa + ($a - $lvl) * ($fb - $fa) / ($a - $b)}]
            break
        }
    }
    if {$lo eq ""} { error "numir_meas: the spectrum does not fall 10 dB below its peak under the peak" }
    if {$hi eq ""} { error "numir_meas: the spectrum does not fall 10 dB below its peak above the peak" }
    return [list $lo $hi]
}

# Peak to peak of the slot, in V.
proc ::numir::meas::vpp {slot} {
    set x [dict get $slot x]
    set sorted [lsort -real $x]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Time from 5% to 95% of the slot's cumulative energy, in s.
proc ::numir::meas::duration {slot} {
    set x [dict get $slot x]; set dt [dict get $slot dt]
    set total 0.0
    foreach v $x { set total [expr {$total + $v * $v}] }
    if {$total <= 0.0} { error "numir_meas: no energy in the slot" }
    set acc 0.0; set k 0; set t5 ""; set t95 ""
    foreach v $x {
        set acc [expr {$acc + $v * $v}]
        if {$t5 eq "" && $acc >= 0.05 * $total} { set t5 [expr {$k * $dt}] }
        if {$t95 eq "" && $acc >= 0.95 * $total} { set t95 [expr {$k * $dt}]; break }
        incr k
    }
    return [expr {$t95 - $t5}]
}

# ---- Order of the pulse ----------------------------------------------------------------------------------

proc ::numir::meas::hermite {n x} {
    set h0 1.0; set h1 $x
    if {$n == 0} { return $h0 }
    for {set k 1} {$k < $n} {incr k} {
        set h2 [expr {$x * $h1 - $k * $h0}]
        set h0 $h1; set h1 $h2
    }
    return $h1
}

# Unexplained energy fraction of samples x (times ts) by the order-n derivative of width sigma centred at tc,
# with its best amplitude: {residual amplitude}.
proc ::numir::meas::fit_residual {ts x n sigma tc} {
    set xg 0.0; set gg 0.0; set xx 0.0
    foreach t $ts v $x {
        set u [expr {($t - $tc) / $sigma}]
        if {abs($u) > 12.0} { set xx [expr {$xx + $v * $v}]; continue }
        set g [expr {[hermite $n $u] * exp(-0.5 * $u * $u)}]
        set xg [expr {$xg + $v * $g}]
        set gg [expr {$gg + $g * $g}]
        set xx [expr {$xx + $v * $v}]
    }
    if {$gg <= 0.0 || $xx <= 0.0} { return [list 1.0 0.0] }
    return [list [expr {1.0 - $xg * $xg / ($xx * $gg)}] [expr {$xg / $gg}]]
}

# The Gaussian-derivative order from 1 to 8 that fits the slot best in least squares, each order with its own
# width and centre: a dict with order, sigma_ps, shift_ps (from the energy centroid), sign and residual.
proc ::numir::meas::order_fit {slot} {
    set x [dict get $slot x]; set dt [dict get $slot dt]
    set t0 [dict get $slot t0]; set tc [dict get $slot centroid]
    set ts {}; set xs {}
    set k 0
    foreach v $x {
        set t [expr {$t0 + $k * $dt}]
        if {abs($t - $tc) <= 1.5e-9 && $k % 2 == 0} { lappend ts $t; lappend xs $v }
        incr k
    }
    if {[llength $xs] < 100} { error "numir_meas: too few samples for the order fit" }
    lassign [peak [spectrum $slot]] fpk
    set best ""
    for {set n 1} {$n <= 8} {incr n} {
        set s0 [expr {sqrt($n) / (2.0 * acos(-1) * $fpk)}]
        set bs $s0; set bc $tc
        set br [lindex [fit_residual $ts $xs $n $bs $bc] 0]

        # coarse grid, then two rounds of shrinking steps
        foreach f {0.6 0.7 0.8 0.9 1.1 1.25 1.4 1.6} {
            foreach dc {-60e-12 -30e-12 0.0 30e-12 60e-12} {
                set r [lindex [fit_residual $ts $xs $n [expr {$s0 * $f}] [expr {$tc + $dc}]] 0]
                if {$r < $br} { set br $r; set bs [expr {$s0 * $f}]; set bc [expr {$tc + $dc}] }
            }
        }
        set ds [expr {0.05 * $bs}]; set dc 15e-12
        for {set round 0} {$round < 6} {incr round} {
            foreach {ps pc} [list $ds 0 -$ds 0 0 $dc 0 -$dc] {
                set r [lindex [fit_residual $ts $xs $n [expr {$bs + $ps}] [expr {$bc + $pc}]] 0]
                if {$r < $br} { set br $r; set bs [expr {$bs + $ps}]; set bc [expr {$bc + $pc}] }
            }
            set ds [expr {$ds / 2}]; set dc [expr {$dc / 2}]
        }
        set a [lindex [fit_residual $ts $xs $n $bs $bc] 1]
        if {$best eq "" || $br < [dict get $best residual]} {
            set best [dict create order $n sigma_ps [expr {$bs * 1e12}] shift_ps [expr {($bc - $tc) * 1e12}] \
                          sign [expr {$a < 0 ? -1 : 1}] residual $br]
        }
    }
    return $best
}

# ---- Figures of a pulse -----------------------------------------------------------------------------------

# All figures of one pulse found in the search window [w0, w1] of a waveform {ts vs}: a dict in the architecture's
# units (GHz, dBm/MHz, mV, ns, dB), with rel2g_db = PSD(2 GHz) - PSD(peak).
# Where the spectrum does not cross the peak less 10 dB on the grid, the band figures are left out and the reason
# is kept under band_error; a caller that needs them must fail.
proc ::numir::meas::pulse {wave w0 w1 {with_order 0}} {
    set s [slot $wave $w0 $w1]
    set spec [spectrum $s]
    lassign [peak $spec] fpk ppk
    set p2 [psd_at $s 2e9]
    set out [dict create \
        peak_ghz [expr {$fpk / 1e9}] \
        psd_peak_dbm_mhz $ppk \
        vpp_mv [expr {1e3 * [vpp $s]}] \
        duration_ns [expr {1e9 * [duration $s]}] \
        rel2g_db [expr {$p2 - $ppk}] \
        rel2g_bound_db [expr {[step_bound_db $s 2e9] + [step_bound_db $s $fpk]}] \
        centroid_ns [expr {1e9 * [dict get $s centroid]}]]
    if {$with_order} {
        set fit [order_fit $s]
        foreach k {order sigma_ps shift_ps sign residual} { dict set out $k [dict get $fit $k] }
    }
    if {[catch {band10 $spec} edges]} {
        dict set out band_error $edges
    } else {
        lassign $edges flo fhi
        dict set out f_low_ghz [expr {$flo / 1e9}]
        dict set out f_high_ghz [expr {$fhi / 1e9}]
        dict set out bw10_ghz [expr {($fhi - $flo) / 1e9}]
    }
    return $out
}


# e2g_suppression_db: (PSD(2 GHz) - peak) at V_CON low minus the same at V_CON high, from two pulse dicts.
# A slot whose ends could move its 2 GHz reading by more than 0.5 dB is refused.
proc ::numir::meas::e2g_suppression {high low} {
    variable bound_2g_db
    foreach m [list $high $low] {
        if {[dict get $m rel2g_bound_db] > $bound_2g_db} {
            error [format "numir_meas: the slot ends could move the 2 GHz reading by %.2f dB (limit %.1f dB)" \
                       [dict get $m rel2g_bound_db] $bound_2g_db]
        }
    }
    return [expr {[dict get $low rel2g_db] - [dict get $high rel2g_db]}]
}

package provide numir_meas 1.0
