# Bench tx: the whole NUMIR transmitter on transistors (architecture, "Trim (VN, VP)" and "Benches").
#
# Run by the sign-off command as a command bench (cell numir_tx's leaves): it includes $SIGNOFF_HEADER (models,
# corner, seed, vdd) and $SIGNOFF_NETLIST (the leaves) in its own decks, works in $SIGNOFF_DIR, and exits non-zero
# when a simulation or a measurement fails. Steps:
#   1. Trim: the burst 0111 at V_CON high for each trial code VN (VP = VDD - VN); the third one's slot is measured
#      by the same procedure as the rows. Both ends of [VN_MIN, VDD] first, which must bracket 6.3 GHz; then at most
#      five bracketing steps (seven runs in all) toward 6.3 GHz within 1%. A peak above 1/W (W the impulse FWHM) is
#      refused. A range that does not bracket prints trim_at_limit = 1 and the rows are judged at the nearer end.
#   2. The 10-bit record 1111101001 at V_CON high (five ones for the power and the judged pulse, then 01001), and
#      the same at V_CON low, with the trimmed code.
# CLK, DATA, TEST and RST_N come through 50 ohm with 80 ps edges; ANT drives 50 ohm parallel 200 fF (the pad).

namespace eval ::numir::tx {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $::numir::tx::root meas numir_meas.tcl]

namespace eval ::numir::tx {
    variable vcon_high 0.0     ;# set from bench/levels.tcl
    variable vcon_low  0.0
    variable vn_min    0.0
    variable f_target  6.3e9   ;# design centre of the peak (architecture, "Signal and spectrum budget")
    variable f_tol     0.01    ;# the trim's tolerance
    variable max_bisect 5      ;# bracketing steps
    variable max_runs  7       ;# trim runs in all (design review R10)
    variable t_first   16e-9   ;# the rising CLK edge that fires bit 0 (reset released at 2 ns, DQ valid from 13.5 ns)
    variable t_bit     5e-9    ;# 200 MHz
    variable tstep_max 4e-12   ;# content to 15 GHz
    variable one_min_v  0.200  ;# a one whose slot is under 200 mVpp counts as missing (the amplitude row)
    variable zero_max_v 0.100  ;# a zero whose slot reaches 100 mVpp counts as spurious
    # Nodes whose swing the records report around the judged pulse (design review R1: each amplifier gate and
    # drain, SH and ANT against its bias window), as NAME NET pairs.
    variable swing_nodes {
        g1 @.xshaper.g1  d1 @.xshaper.d1  g2 @.xshaper.g2  d2 @.xshaper.d2
        g3 @.xshaper.g3  d3 @.xshaper.d3  g4 @.xshaper.g4  d4 @.xshaper.d4
        sh @.sh  imp @.imp  ant ant
    }
}
source [file join $::numir::tx::here levels.tcl]

proc ::numir::tx::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "tx: $name is not set (run through signoff)" }
    return $::env($name)
}

# The PWL of a bit pattern with 80 ps edges: bit j's level is set lead seconds before its firing edge. DATA is
# launched 0.2 ns (the SoC's clock-to-out) after the rising edge one period before; DQ, as numir_ctrl drives it,
# changes on the falling edge half a period before.
proc ::numir::tx::bits_pwl {bits vdd lead} {
    variable t_first; variable t_bit
    set pts [list 0 0]
    set level 0
    set j 0
    foreach b [split $bits ""] {
        set t [expr {$t_first + $j * $t_bit - $lead}]
        set v [expr {$b ? $vdd : 0.0}]
        if {$v != $level} {
            lappend pts [format %.4e $t] $level [format %.4e [expr {$t + 80e-12}]] $v
            set level $v
        }
        incr j
    }
    return "pwl([join $pts { }])"
}

proc ::numir::tx::data_pwl {bits vdd} {
    variable t_bit
    return [bits_pwl $bits $vdd [expr {$t_bit - 0.2e-9}]]
}

proc ::numir::tx::dq_pwl {bits vdd} {
    variable t_bit
    return [bits_pwl $bits $vdd [expr {0.5 * $t_bit}]]
}

# A deck's title, the models, leaves and levels above, and the supply through the package (chip rails vdd, vss)
proc ::numir::tx::deck_head {f title} {
    variable root
    puts $f $title
    puts $f ".include [env SIGNOFF_HEADER]"
    puts $f ".include [env SIGNOFF_NETLIST]"
    puts $f ".include $root/cells/numir_tx.spice"
    puts $f ".include $root/bench/package.spice"
    # The operating point starts from gmin stepping: the direct Newton step met a singular pivot on nets of the
    # extracted shaper at some corners and samples, which gmin stepping then resolved.
    puts $f ".option noopiter"
    puts $f "Vdd vdd_board 0 [env SIGNOFF_VDD]"
    puts $f "Xpkg vdd_board 0 vdd vss numir_package"
}

# The deck of one transient: bits at V_CON = vcon with trim code vn. A record carries the logic; a trim trial
# (logic 0) drives DQ through 50 ohm in its place. The chip is powered through the package model. It writes
# TAG.ant.txt, TAG.imp.txt and TAG.nodes.txt and prints the mean supply current over the first five bits.
proc ::numir::tx::deck {tag bits vcon vn {logic 1}} {
    variable t_first; variable t_bit; variable tstep_max
    set dir [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    set nb [string length $bits]
    # the last pulse's centroid lies up to about 1 ns after its edge, and its slot reaches 2.5 ns beyond
    set tstop [expr {$t_first + ($nb - 1) * $t_bit + 4.0e-9}]
    set i_from [expr {$t_first - 0.5e-9}]
    set i_to [expr {$t_first + 5 * $t_bit - 0.5e-9}]
    set deck [file join $dir $tag.sp]
    set f [open $deck w]
    deck_head $f "* NUMIR tx bench: $tag, bits $bits, VCON $vcon V, VN $vn V"
    puts $f "Vclk clk_s 0 pulse(0 $vdd 1n 80p 80p 2.42n 5n)"
    puts $f "Rclk clk_s clk 50"
    puts $f "Vvcon vcon 0 $vcon"
    puts $f "Vvn vn 0 $vn"
    puts $f "Vvp vp 0 [expr {$vdd - $vn}]"
    if {$logic} {
        puts $f "Vdata data_s 0 [data_pwl $bits $vdd]"
        puts $f "Rdata data_s data 50"
        puts $f "Vtest test_s 0 0"
        puts $f "Rtest test_s test 50"
        puts $f "Vrst rst_s 0 pwl(0 0 2n 0 2.08n $vdd)"
        puts $f "Rrst rst_s rst_n 50"
        puts $f "Xtx vdd vss clk data test rst_n vcon vn vp ant numir_tx"
        set pre xtx.xanalog
    } else {
        puts $f "Vdq dq_s 0 [dq_pwl $bits $vdd]"
        puts $f "Rdq dq_s dq 50"
        puts $f "Xtx vdd vss clk dq vcon vn vp ant numir_analog"
        set pre xtx
    }
    puts $f "Rant ant 0 50"
    puts $f "Cpad ant 0 200f"
    puts $f ".tran 1p [format %.4e $tstop] 0 [format %.4e $tstep_max]"
    puts $f ".control"
    puts $f "set num_threads=1"
    variable swing_nodes
    set probes {}
    foreach {name net} $swing_nodes { lappend probes "v([string map [list @ $pre] $net])" }
    puts $f "save v(ant) v($pre.imp) i(vdd) [join $probes { }]"
    puts $f "run"
    puts $f "meas tran iavg avg i(vdd) from=[format %.4e $i_from] to=[format %.4e $i_to]"
    puts $f "print iavg"
    puts $f "wrdata [file join $dir $tag.ant.txt] v(ant)"
    puts $f "wrdata [file join $dir $tag.imp.txt] v($pre.imp)"
    puts $f "wrdata [file join $dir $tag.nodes.txt] [join $probes { }]"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $tag
}

# Runs the decks of the given tags side by side (one ngspice process and one thread each) and returns, for each,
# {wave_ant wave_imp supply_current_avg_A}. Any ngspice error, or a missing figure or waveform, is an error.
proc ::numir::tx::simulate {tags} {
    set dir [env SIGNOFF_DIR]
    set t0 [clock milliseconds]
    set chans {}
    foreach tag $tags {
        lappend chans [open "|ngspice -b [file join $dir $tag.sp] 2>@1" r]
    }
    set out {}
    foreach tag $tags ch $chans {
        set text [read $ch]
        catch {close $ch}   ;# ngspice may exit non-zero on a warning; its log decides
        set lf [open [file join $dir $tag.log] w]; puts -nonewline $lf $text; close $lf
        if {[regexp -nocase {(^|\n)\s*error|singular matrix|timestep too small|simulation interrupted} $text m]} {
            error "tx: ngspice failed in $tag (see $dir/$tag.log): [string trim $m]"
        }
        if {![regexp {iavg\s*=\s*(\S+)} $text -> iavg] || ![string is double -strict $iavg]} {
            error "tx: no supply current in $tag (see $dir/$tag.log)"
        }
        lappend out [list [::numir::meas::read_wave [file join $dir $tag.ant.txt]] \
                          [::numir::meas::read_wave [file join $dir $tag.imp.txt]] $iavg]
    }
    puts "# [join $tags {, }]: ngspice [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    return $out
}

# The pulse fired by bit j, measured by the rows' procedure: search window from 0.5 ns before its firing edge to
# 2.5 ns after it; the slot is then centred on the pulse's energy centroid.
proc ::numir::tx::judge {wave j {with_order 0}} {
    variable t_first; variable t_bit
    set te [expr {$t_first + $j * $t_bit}]
    return [::numir::meas::pulse $wave [expr {$te - 0.5e-9}] [expr {$te + 2.5e-9}] $with_order]
}

# The clock-aligned background of a record: the mean of its zero-bit periods, each from half a period before
# its firing edge. Returns {background corrected_wave}.
proc ::numir::tx::clean {wave bits} {
    variable t_first; variable t_bit
    set starts {}
    set j 0
    foreach b [split $bits ""] {
        if {!$b} { lappend starts [expr {$t_first + ($j - 0.5) * $t_bit}] }
        incr j
    }
    set bg [::numir::meas::background $wave $starts]
    return [list $bg [::numir::meas::subtract $wave $bg [expr {$t_first - 0.5 * $t_bit}]]]
}

# Peak to peak of the raw waveform in bit j's period (from 1 ns before its firing edge to 4 ns after).
proc ::numir::tx::slot_vpp {wave j} {
    variable t_first; variable t_bit
    lassign $wave ts vs
    set te [expr {$t_first + $j * $t_bit}]
    set lo Inf; set hi -Inf; set n 0
    foreach t $ts v $vs {
        if {$t < $te - 1e-9} continue
        if {$t > $te + 4e-9} break
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
        incr n
    }
    if {$n < 10} { error "tx: bit $j's period is not in the waveform" }
    return [expr {$hi - $lo}]
}

# Bits whose pulse is missing (a one under 200 mVpp) or spurious (a zero at 100 mVpp or more).
proc ::numir::tx::bit_errors {wave bits} {
    variable one_min_v; variable zero_max_v
    set errs 0
    set j 0
    foreach b [split $bits ""] {
        set v [slot_vpp $wave $j]
        if {($b && $v < $one_min_v) || (!$b && $v >= $zero_max_v)} { incr errs }
        incr j
    }
    return $errs
}

# The impulse fired by bit j at IMP, seen from 0.3 ns before its firing edge to 1.5 ns after: a dict with base (the
# level before), amp (peak above base) and, for each fraction in levels, the times {up down} at which it crosses
# base + fraction x amp before and after its peak ("" where it does not).
proc ::numir::tx::impulse_crossings {wave j levels} {
    variable t_first; variable t_bit
    lassign $wave ts vs
    set te [expr {$t_first + $j * $t_bit}]
    set base ""; set pk -Inf; set tp 0
    foreach t $ts v $vs {
        if {$t < $te - 0.3e-9} { set base $v; continue }
        if {$t > $te + 1.5e-9} break
        if {$v > $pk} { set pk $v; set tp $t }
    }
    if {$base eq ""} { error "tx: no level before bit $j's edge at IMP" }
    set amp [expr {$pk - $base}]
    set out [dict create base $base amp $amp]
    foreach level $levels {
        set x [expr {$base + $level * $amp}]
        set up ""; set down ""; set pt ""; set pv ""
        foreach t $ts v $vs {
            if {$t < $te - 0.3e-9} { set pt $t; set pv $v; continue }
            if {$t > $te + 1.5e-9} break
            if {$up eq "" && $pv ne "" && $pv < $x && $v >= $x && $t <= $tp} {
                set up [expr {$pt + ($x - $pv) * ($t - $pt) / ($v - $pv)}]
            }
            if {$up ne "" && $down eq "" && $t > $tp && $pv >= $x && $v < $x} {
                set down [expr {$pt + ($pv - $x) * ($t - $pt) / ($pv - $v)}]
            }
            set pt $t; set pv $v
        }
        dict set out crossings $level [list $up $down]
    }
    return $out
}

# FWHM of the impulse fired by bit j at IMP (above its pre-edge level), in s.
proc ::numir::tx::fwhm {wave j} {
    lassign [dict get [impulse_crossings $wave $j 0.5] crossings 0.5] t1 t2
    if {$t1 eq "" || $t2 eq ""} { error "tx: no impulse at IMP for bit $j" }
    return [expr {$t2 - $t1}]
}

# The DC level (mean from 1 ns to 0.5 ns before bit j's firing edge) and the lowest and highest value in bit j's period
# (1 ns before its firing edge to 4 ns after) of each swing node, from TAG.nodes.txt: a dict NAME -> {dc lo hi}.
proc ::numir::tx::swings {tag j} {
    variable swing_nodes; variable t_first; variable t_bit
    set file [file join [env SIGNOFF_DIR] $tag.nodes.txt]
    set te [expr {$t_first + $j * $t_bit}]
    set out {}
    set col 1
    foreach {name net} $swing_nodes {
        lassign [::numir::meas::read_wave $file $col] ts vs
        set lo Inf; set hi -Inf; set sum 0.0; set n 0
        foreach t $ts v $vs {
            if {$t < $te - 1e-9} continue
            if {$t > $te + 4e-9} break
            if {$t < $te - 0.5e-9} { set sum [expr {$sum + $v}]; incr n }
            if {$v < $lo} { set lo $v }
            if {$v > $hi} { set hi $v }
        }
        if {$n == 0} { error "tx: no samples of $net before bit $j's edge" }
        dict set out $name [list [expr {$sum / $n}] $lo $hi]
        incr col
    }
    return $out
}

# The 2-4 GHz slope of each swing node's spectrum over the judged pulse's slot, in dB per octave:
# each node less the line through its end windows, as the slot's baseline. A drain pole or a divider in the
# band shows as a slope lost between a gate and the next drain.
proc ::numir::tx::node_slopes {tag pulse} {
    variable swing_nodes
    set file [file join [env SIGNOFF_DIR] $tag.nodes.txt]
    set dt $::numir::meas::step_s
    set t0 [expr {1e-9 * [dict get $pulse centroid_ns] - $::numir::meas::slot_s / 2}]
    set n [expr {int(round($::numir::meas::slot_s / $dt)) + 1}]
    set ne [expr {int(round($::numir::meas::edge_s / $dt))}]
    set out {}
    set col 1
    foreach {name net} $swing_nodes {
        lassign [::numir::meas::read_wave $file $col] ts vs
        set x [::numir::meas::resample $ts $vs $t0 $dt $n]
        set y [dict get [::numir::meas::detrend $x $ne] y]
        set m2 [::numir::meas::dft_mag2 $y $dt 2e9]
        set m4 [::numir::meas::dft_mag2 $y $dt 4e9]
        if {$m2 <= 0.0 || $m4 <= 0.0} { error "tx: no 2 or 4 GHz content at $net in $tag" }
        dict set out $name [expr {10.0 * log10($m4 / $m2)}]
        incr col
    }
    return $out
}

# Trim trials: the burst 0111 at V_CON high for each code in vns, side by side; returns {peak_hz fwhm_s} for each.
# A peak above 1/W (a second spectral lobe) is refused.
proc ::numir::tx::trials {first vns} {
    variable vcon_high
    set tags {}
    set k $first
    foreach vn $vns { lappend tags [deck trim$k 0111 $vcon_high $vn 0]; incr k }
    set out {}
    set k $first
    foreach res [simulate $tags] vn $vns {
        lassign $res ant imp
        lassign [clean $ant 0111] bg ant
        set m [judge $ant 3]
        set w [fwhm $imp 3]
        set f [expr {[dict get $m peak_ghz] * 1e9}]
        puts [format "# trim %d: VN %.4f V, peak %.3f GHz, impulse FWHM %.1f ps" $k $vn [expr {$f / 1e9}] [expr {$w * 1e12}]]
        if {$f > 1.0 / $w} {
            error [format "tx: trim %d: peak %.2f GHz lies above 1/W = %.2f GHz (a second spectral lobe)" \
                       $k [expr {$f / 1e9}] [expr {1e-9 / $w}]]
        }
        lappend out [list $f $w]
        incr k
    }
    return $out
}

# The trim search. Both ends first (side by side), which must bracket the target; then at most five bracketing
# steps and seven runs in all. Each step runs two codes side by side: the code that a straight line through the
# bracket's ends gives (false position) and the bracket's middle (bisection), or the first alone where one run is
# left; it keeps the smallest bracket that still holds the target, so each step at least halves the bracket and a
# good line closes it at once. Returns {vn at_limit runs}.
proc ::numir::tx::trim {} {
    variable vn_min; variable f_target; variable f_tol; variable max_bisect; variable max_runs
    set vdd [env SIGNOFF_VDD]
    # VN = VDD: the transmission gate fully on, the narrowest impulse, the highest peak.
    set a $vdd; set b $vn_min
    lassign [trials 0 [list $a $b]] ra rb
    set fa [expr {[lindex $ra 0] - $f_target}]; set fb [expr {[lindex $rb 0] - $f_target}]
    set n 2
    if {!($fa >= 0 && $fb <= 0)} {
        return [list [expr {abs($fa) <= abs($fb) ? $a : $b}] 1 $n]
    }
    set best [expr {abs($fa) <= abs($fb) ? $a : $b}]
    set best_err [expr {min(abs($fa), abs($fb))}]
    for {set s 0} {$s < $max_bisect && $n < $max_runs && $best_err > $f_tol * $f_target} {incr s} {
        set span [expr {abs($b - $a)}]
        set lo [expr {min($a, $b)}]; set hi [expr {max($a, $b)}]
        set c [expr {$fa == $fb ? ($a + $b) / 2.0 : $a - $fa * ($b - $a) / ($fb - $fa)}]
        set c [expr {max($lo + 0.02 * $span, min($hi - 0.02 * $span, $c))}]
        set m [expr {($a + $b) / 2.0}]
        if {abs($c - $m) < 0.02 * $span} { set m [expr {$c > $m ? ($lo + $c) / 2.0 : ($c + $hi) / 2.0}] }
        set codes [expr {$n + 2 <= $max_runs ? [list $c $m] : [list $c]}]
        set res [trials $n $codes]
        incr n [llength $codes]
        # The codes in order of VN with their errors; the bracket is the neighbouring pair around the sign change
        # (the peak falls as VN falls: the error is >= 0 at the high-VN end).
        set pts [list [list $a $fa] [list $b $fb]]
        foreach code $codes r $res { lappend pts [list $code [expr {[lindex $r 0] - $f_target}]] }
        set pts [lsort -real -index 0 $pts]
        foreach p $pts {
            lassign $p v e
            if {abs($e) < $best_err} { set best $v; set best_err [expr {abs($e)}] }
        }
        for {set i 0} {$i < [llength $pts] - 1} {incr i} {
            lassign [lindex $pts $i] vl el
            lassign [lindex $pts [expr {$i + 1}]] vh eh
            if {$el <= 0 && $eh >= 0} { set a $vh; set fa $eh; set b $vl; set fb $el; break }
        }
    }
    return [list $best 0 $n]
}

proc ::numir::tx::run {} {
    variable vcon_high; variable vcon_low
    set t0 [clock milliseconds]
    set vdd [env SIGNOFF_VDD]
    lassign [trim] vn at_limit ntrials
    set bits 1111101001
    lassign [simulate [list [deck rec_high $bits $vcon_high $vn] [deck rec_low $bits $vcon_low $vn]]] rh rl
    lassign $rh ant_h imp_h iavg_h
    lassign $rl ant_l imp_l iavg_l
    set errs [expr {[bit_errors $ant_h $bits] + [bit_errors $ant_l $bits]}]

    # judged pulse: the third of the five ones, background removed
    lassign [clean $ant_h $bits] bg_h ant_h
    lassign [clean $ant_l $bits] bg_l ant_l
    set mh [judge $ant_h 2 1]
    set ml [judge $ant_l 2 1]
    set out [dict create bit_errors $errs]
    # The V_CON-high pulse carries the rows: a band edge that cannot be found fails the run, after the other
    # figures are printed. The V_CON-low band figures are information only and are left out with a note.
    set missing {}
    foreach k {peak_ghz f_low_ghz f_high_ghz bw10_ghz psd_peak_dbm_mhz vpp_mv duration_ns} {
        if {[dict exists $mh $k]} {
            dict set out $k [dict get $mh $k]
        } else {
            lappend missing "$k: [dict get $mh band_error]"
        }
    }
    # A 2 GHz reading that the slot's ends could move by more than 0.5 dB is refused. Its row then has no value
    # and fails, and the figures that do not rest on it still count.
    if {[catch {::numir::meas::e2g_suppression $mh $ml} e2g]} {
        puts "# e2g_suppression_db not printed: $e2g"
    } else {
        dict set out e2g_suppression_db $e2g
    }
    dict set out rel2g_bound_db [dict get $mh rel2g_bound_db]
    dict set out rel2g_bound_low_db [dict get $ml rel2g_bound_db]
    dict set out feedthrough_mv [expr {1e3 * [::numir::meas::background_pp $bg_h]}]
    dict set out feedthrough_low_mv [expr {1e3 * [::numir::meas::background_pp $bg_l]}]
    dict set out order_high [dict get $mh order]
    dict set out order_low [dict get $ml order]
    dict set out order_high_sigma_ps [dict get $mh sigma_ps]
    dict set out order_low_sigma_ps [dict get $ml sigma_ps]
    dict set out order_high_residual [dict get $mh residual]
    dict set out order_low_residual [dict get $ml residual]
    dict set out order_step [expr {[dict get $mh order] - [dict get $ml order]}]
    # Mean supply power over the all-ones span; the source's current flows into its + node, hence the sign.
    dict set out power_mw [expr {-1e3 * $iavg_h * $vdd}]
    dict set out vn_trim_v $vn
    dict set out trim_at_limit $at_limit
    dict set out trim_runs $ntrials
    foreach k {peak_ghz f_low_ghz f_high_ghz bw10_ghz psd_peak_dbm_mhz vpp_mv duration_ns} {
        if {[dict exists $ml $k]} {
            dict set out ${k}_low [dict get $ml $k]
        } else {
            puts "# ${k}_low not printed: [dict get $ml band_error]"
        }
    }
    dict set out power_low_mw [expr {-1e3 * $iavg_l * $vdd}]
    dict set out impulse_fwhm_ps [expr {1e12 * [fwhm $imp_h 2]}]
    foreach {tag sfx} {rec_high "" rec_low _low} {
        dict for {name v} [swings $tag 2] {
            lassign $v dc lo hi
            dict set out dc_${name}_v$sfx $dc
            dict set out min_${name}_v$sfx $lo
            dict set out max_${name}_v$sfx $hi
        }
    }
    foreach {tag m sfx} [list rec_high $mh "" rec_low $ml _low] {
        dict for {name v} [node_slopes $tag $m] { dict set out slope_${name}_db_oct$sfx $v }
    }
    dict set out tx_seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict for {k v} $out { puts [format "%s = %.6g" $k $v] }
    if {[llength $missing]} { error "tx: [join $missing {; }]" }
}

# The trim sweep (design review R5): the burst 0111 at V_CON high for n codes evenly over [VN_MIN, VDD], two at a
# time, printing each code's VN, impulse FWHM and peak, and whether the peak lies above 1/W (a second lobe).
proc ::numir::tx::sweep {n} {
    variable vn_min; variable vcon_high
    set vdd [env SIGNOFF_VDD]
    for {set k 0} {$k < $n} {incr k 2} {
        set tags {}; set vns {}
        foreach i [list $k [expr {$k + 1}]] {
            if {$i >= $n} break
            set vn [expr {$vn_min + $i * ($vdd - $vn_min) / ($n - 1)}]
            lappend vns $vn
            lappend tags [deck sweep$i 0111 $vcon_high $vn 0]
        }
        set i $k
        foreach res [simulate $tags] vn $vns {
            lassign $res ant imp
            lassign [clean $ant 0111] bg ant
            set m [judge $ant 3]
            set w [fwhm $imp 3]
            puts [format "vn_code_%d_v = %.4f" $i $vn]
            puts [format "fwhm_code_%d_ps = %.2f" $i [expr {$w * 1e12}]]
            puts [format "peak_code_%d_ghz = %.4f" $i [dict get $m peak_ghz]]
            if {[dict exists $m f_low_ghz]} {
                puts [format "f_low_code_%d_ghz = %.4f" $i [dict get $m f_low_ghz]]
            } else {
                puts "# code $i: [dict get $m band_error]"
            }
            puts [format "second_lobe_code_%d = %d" $i [expr {[dict get $m peak_ghz] * 1e9 > 1.0 / $w}]]
            incr i
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set mode [lindex $::argv 0]
    if {$mode eq "--sweep"} {
        if {[catch {::numir::tx::sweep [lindex $::argv 1]} err]} {
            puts stderr $err
            exit 1
        }
        exit 0
    }
    if {[catch {::numir::tx::run} err]} {
        puts stderr $err
        exit 1
    }
}
