# ----------------------------------------------------------------------------------------------------------
# model.tcl   bench model: fit the real-number model, compare its peak
# ----------------------------------------------------------------------------------------------------------
#
# The model is fitted at the corner it is compared at, from a trim of its own (benches share no results).

namespace eval ::numir::model {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}
source [file join $::numir::model::here tx.tcl]
source [file join $::numir::model::root model fit.tcl]

namespace eval ::numir::model {
    variable f_fit_hi   30e9      ;# fitted bands of the AC runs
    variable f_shaper_lo 0.3e9
    # SH is 60 dB under IMP below 1 GHz, where ANT/SH reads the supply's coupling rather than the driver
    variable f_driver_lo 1e9
    variable shaper_order {9 10}  ;# numerator and denominator degree of IMP -> SH
    variable driver_order {4 5}   ;# SH -> ANT
    variable clk_mid    0.04e-9   ;# 50% point of an 80 ps CLK edge after its start
    variable prbs_pulses 1024     ;# the PRBS10 record for the line power
    variable line_bw    1e6
}

proc ::numir::model::env {name} { return [::numir::tx::env $name] }

proc ::numir::model::run_log {cmd log} {
    set status [catch {exec {*}$cmd >& $log} err]
    set f [open $log r]; set text [read $f]; close $f
    return [list $status $text $err]
}

# ---- Small-signal chain ------------------------------------------------------------------------------------

proc ::numir::model::ac_deck {} {
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir model_ac.sp]
    set f [open $deck w]
    ::numir::tx::deck_head $f "* NUMIR model bench: IMP -> SH -> ANT small-signal chain at both V_CON levels"
    puts $f "Xdecap vdd vss numir_decap"
    puts $f "Vvcon vcon 0 $::numir::tx::vcon_high"
    # IMP through 40 ohm, the impulse generator's idle output resistance, on the chip's VSS as the impulse is;
    # the fit reads V(SH)/V(IMP) against VSS and V(ANT) against the board, as the port is
    puts $f "Vin src vss dc 0 ac 1"
    puts $f "Rin src imp 40"
    # each block on its own ammeter, for the current by block at the operating point
    puts $f "Vi_bias vdd vdd_bias 0"
    puts $f "Vi_shaper vdd vdd_shaper 0"
    puts $f "Vi_driver vdd vdd_driver 0"
    puts $f "Xbias vdd_bias vss nbias pbias numir_bias"
    puts $f "Xshaper imp vcon sh vdd_shaper vss nbias pbias numir_shaper"
    puts $f "Xdriver sh ant vdd_driver vss nbias pbias numir_driver"
    foreach line [wire_loads] { puts $f $line }
    puts $f "Rant ant 0 50"
    puts $f "Cpad ant 0 200f"
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f "save imp sh ant vss i(vi_bias) i(vi_shaper) i(vi_driver)"
    foreach level {high low} {
        if {$level eq "low"} { puts $f "alter vvcon dc=$::numir::tx::vcon_low" }
        puts $f "op"
        foreach block {bias shaper driver} {
            puts $f "let ${block}_ma = i(vi_$block) * 1000"
            puts $f "echo \"${block}_current_${level}_ma = \$&${block}_ma\""
        }
        puts $f "ac dec 100 1e8 1e11"
        puts $f "wrdata [file join $dir ac_$level.txt] v(imp,vss) v(sh,vss) v(ant)"
    }
    puts $f ".endc"
    puts $f ".end"
    close $f
    return $deck
}

# The wire loads of numir_analog (cells/numir_tx.spice), as lines of this deck's top level
proc ::numir::model::wire_loads {} {
    variable root
    set f [open [file join $root cells numir_tx.spice] r]; set text [read $f]; close $f
    set start [string first "\n.subckt numir_analog " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} { error "model: no numir_analog in cells/numir_tx.spice" }
    set body [string range $text $start $end]
    set out {}
    foreach line [split $body \n] {
        if {[regexp {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+cparasitic\s+(.*)$} $line -> name a b value]} {
            lappend out "$name [string tolower $a] [string tolower $b] cparasitic $value"
        }
    }
    if {[llength $out] == 0} { error "model: numir_analog has no wire loads" }
    return $out
}

# {fs h_sh h_dr}: complex transfers {re im} of SH/IMP and ANT/SH over the fitted band
proc ::numir::model::read_ac {path} {
    variable f_shaper_lo; variable f_fit_hi
    if {![file readable $path]} { error "model: no AC data in $path" }
    set f [open $path r]; set text [read $f]; close $f
    set fs {}; set hsh {}; set hdr {}
    foreach line [split $text \n] {
        set v [regexp -all -inline {\S+} $line]
        if {![llength $v]} continue
        if {[llength $v] != 9} { error "model: $path: unexpected line '$line'" }
        lassign $v fr ir ii - sr si - ar ai
        foreach x $v { if {![string is double -strict $x]} { error "model: $path: not numbers: '$line'" } }
        if {$fr < $f_shaper_lo || $fr > $f_fit_hi} continue
        lappend fs $fr
        lappend hsh [::numir::fit::cdiv [list $sr $si] [list $ir $ii]]
        lappend hdr [::numir::fit::cdiv [list $ar $ai] [list $sr $si]]
    }
    if {[llength $fs] < 50} { error "model: $path: too few points in the fitted band" }
    return [list $fs $hsh $hdr]
}

# ---- Impulse ----------------------------------------------------------------------------------------------

# The impulse fired by bit j at IMP as a trapezoid: its 50% points, and the 10-90% rise and fall scaled to full
# ramps. A ramp pair longer than the FWHM leaves a triangle of the same FWHM.
proc ::numir::model::impulse {wave j} {
    set te [expr {$::numir::tx::t_first + $j * $::numir::tx::t_bit}]
    set c [::numir::tx::impulse_crossings $wave $j {0.1 0.5 0.9}]
    foreach level {0.1 0.5 0.9} {
        lassign [dict get $c crossings $level] up down
        if {$up eq "" || $down eq ""} { error "model: the impulse of bit $j does not cross [expr {100 * $level}]%" }
        set cross($level) [list $up $down]
    }
    set t50r [lindex $cross(0.5) 0]; set t50f [lindex $cross(0.5) 1]
    set rise [expr {([lindex $cross(0.9) 0] - [lindex $cross(0.1) 0]) / 0.8}]
    set fall [expr {([lindex $cross(0.1) 1] - [lindex $cross(0.9) 1]) / 0.8}]
    set fwhm [expr {$t50f - $t50r}]
    if {$rise + $fall > 2 * $fwhm} {
        set k [expr {2 * $fwhm / ($rise + $fall)}]
        set rise [expr {$rise * $k}]; set fall [expr {$fall * $k}]
    }
    set top [expr {$fwhm - ($rise + $fall) / 2}]
    set delay [expr {$t50r - $rise / 2 - $te - $::numir::model::clk_mid}]
    return [dict create amp [dict get $c amp] delay $delay rise $rise top $top fall $fall fwhm $fwhm]
}

# ---- Parameters -------------------------------------------------------------------------------------------

proc ::numir::model::write_params {path corner vn imp fits} {
    set f [open $path w]
    puts $f "# numir_tx model parameters, corner $corner, VN $vn V"
    puts $f "# Generated by bench/model.tcl (bench model, make model) from transistor runs; do not edit."
    puts $f "# Impulse: amplitude V, delay from the CLK edge's 50% point, rise, top and fall (s)."
    puts $f "# Sections: numerator n2 n1 n0 over denominator d2 d1 d0, in s (Grad/s)."
    puts $f [format "vcon_threshold %.4f" [expr {($::numir::tx::vcon_high + $::numir::tx::vcon_low) / 2}]]
    puts $f [format "impulse %.6g %.6g %.6g %.6g %.6g" {*}[lmap k {amp delay rise top fall} {dict get $imp $k}]]
    foreach chain {high low driver} {
        set fit [dict get $fits $chain]
        puts $f [format "# %s: fit error %.3f dB rms, %.3f dB worst over %.1f-%.1f GHz" $chain \
                     [dict get $fit rms_db] [dict get $fit max_db] {*}[dict get $fit band_ghz]]
        foreach kind {poles zeros} {
            foreach r [dict get $fit $kind] {
                lassign $r re im
                if {$im < 0} continue
                puts $f [format "# %s %s %.4f %+.4f j GHz" $chain [string range $kind 0 end-1] \
                             [expr {$re * 10}] [expr {$im * 10}]]
            }
        }
        foreach s [::numir::fit::sections $fit] {
            lassign $s num den
            set num [lrange [concat $num 0.0 0.0] 0 2]
            set den [lrange [concat $den 0.0 0.0] 0 2]
            puts $f [format "section %-6s %.9g %.9g %.9g %.9g %.9g %.9g" $chain \
                         [lindex $num 2] [lindex $num 1] [lindex $num 0] [lindex $den 2] [lindex $den 1] [lindex $den 0]]
        }
    }
    close $f
}

# ---- The model in Icarus ----------------------------------------------------------------------------------

proc ::numir::model::icarus {params args} {
    variable root
    set dir [env SIGNOFF_DIR]
    set vvp [file join $dir record.vvp]
    if {![file exists $vvp]} {
        lassign [run_log [list iverilog -g2012 -o $vvp [file join $root rtl numir_ctrl.sv] \
                              [file join $root model numir_tx.sv] [file join $root tb numir_tx_record_tb.sv]] \
                     [file join $dir iverilog.log]] status text
        if {$status} { error "model: iverilog failed: $text" }
    }
    set log [file join $dir vvp_[llength [glob -nocomplain -directory $dir vvp_*.log]].log]
    lassign [run_log [list vvp -n $vvp +numir_params=$params {*}$args] $log] status text
    if {$status || [regexp -nocase {fatal|error} $text]} { error "model: the Icarus run failed (see $log): $text" }
    return $text
}

# ---- Line power -------------------------------------------------------------------------------------------

# In-place radix-2 FFT of interleaved {re im ...}, length a power of two
proc ::numir::model::fft {data} {
    set n [expr {[llength $data] / 2}]
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set a [lrange $data [expr {2 * $i}] [expr {2 * $i + 1}]]
            lset data [expr {2 * $i}] [lindex $data [expr {2 * $j}]]
            lset data [expr {2 * $i + 1}] [lindex $data [expr {2 * $j + 1}]]
            lset data [expr {2 * $j}] [lindex $a 0]
            lset data [expr {2 * $j + 1}] [lindex $a 1]
        }
        set m [expr {$n >> 1}]
        while {$m >= 1 && $j >= $m} { set j [expr {$j - $m}]; set m [expr {$m >> 1}] }
        set j [expr {$j + $m}]
    }
    for {set len 2} {$len <= $n} {set len [expr {$len * 2}]} {
        set ang [expr {-2 * acos(-1) / $len}]
        set half [expr {$len / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($ang * $k)}]; set wi [expr {sin($ang * $k)}]
            for {set s $k} {$s < $n} {incr s $len} {
                set p [expr {2 * $s}]; set q [expr {2 * ($s + $half)}]
                set xr [lindex $data $q]; set xi [lindex $data [expr {$q + 1}]]
                set tr [expr {$wr * $xr - $wi * $xi}]; set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $data $p]; set ui [lindex $data [expr {$p + 1}]]
                lset data $p [expr {$ur + $tr}]; lset data [expr {$p + 1}] [expr {$ui + $ti}]
                lset data $q [expr {$ur - $tr}]; lset data [expr {$q + 1}] [expr {$ui - $ti}]
            }
        }
    }
    return $data
}

# The strongest power in any 1 MHz window of the record, in dBm, and its frequency. With every pulse the same, the
# record's spectrum is V1(f) B(f): V1 the single pulse's spectrum (slot, on the meas grid) and B(f) = sum over fired
# slots n of exp(-j 2 pi f n T), which repeats every 1/T; B is the slot pattern's FFT, zero-padded.
proc ::numir::model::line_power {slot fired} {
    variable line_bw
    set t_bit $::numir::tx::t_bit
    set nslots [llength $fired]
    set nfft 1
    while {$nfft < 4 * $nslots} { set nfft [expr {$nfft * 2}] }
    set data [lrepeat [expr {2 * $nfft}] 0.0]
    set i 0
    foreach b $fired { if {$b} { lset data [expr {2 * $i}] 1.0 }; incr i }
    set data [fft $data]
    set b2 {}
    for {set k 0} {$k < $nfft} {incr k} {
        lappend b2 [expr {[lindex $data [expr {2 * $k}]] ** 2 + [lindex $data [expr {2 * $k + 1}]] ** 2}]
    }
    set df [expr {1.0 / ($nfft * $t_bit)}]
    set t_rec [expr {$nslots * $t_bit}]

    # |V1|^2 on the 10 MHz grid, interpolated
    set x [dict get $slot x]; set dt [dict get $slot dt]
    set f0 $::numir::meas::f_lo_hz; set fstep $::numir::meas::f_step_hz
    set nv [expr {int(round(($::numir::meas::f_hi_hz - $f0) / $fstep)) + 1}]
    set v2 {}
    for {set k 0} {$k < $nv} {incr k} { lappend v2 [::numir::meas::dft_mag2 $x $dt [expr {$f0 + $k * $fstep}]] }

    # one-sided power density 2 |V1 B|^2 / (R T_rec) on the fine grid, summed over a sliding window
    set kmin [expr {int(ceil($f0 / $df))}]
    set kmax [expr {int(floor(($f0 + ($nv - 1) * $fstep) / $df))}]
    set half [expr {int(round(0.5 * $line_bw / $df))}]
    set scale [expr {2.0 / ($::numir::meas::rload * $t_rec) * $df}]
    set p {}
    for {set k $kmin} {$k <= $kmax} {incr k} {
        set u [expr {($k * $df - $f0) / $fstep}]
        set i [expr {min($nv - 2, int($u))}]
        set w [expr {$u - $i}]
        set m2 [expr {(1 - $w) * [lindex $v2 $i] + $w * [lindex $v2 [expr {$i + 1}]]}]
        lappend p [expr {$scale * $m2 * [lindex $b2 [expr {$k % $nfft}]]}]
    }
    set sum 0.0
    for {set k 0} {$k < 2 * $half + 1} {incr k} { set sum [expr {$sum + [lindex $p $k]}] }
    set best $sum; set at $half
    set n [llength $p]
    for {set k [expr {$half + 1}]} {$k < $n - $half} {incr k} {
        set sum [expr {$sum + [lindex $p [expr {$k + $half}]] - [lindex $p [expr {$k - $half - 1}]]}]
        if {$sum > $best} { set best $sum; set at $k }
    }
    if {$best <= 0} { error "model: the PRBS record has no line" }
    return [list [expr {10 * log10($best / 1e-3)}] [expr {($kmin + $at) * $df}]]
}

# ---- The bench --------------------------------------------------------------------------------------------

proc ::numir::model::run {} {
    variable shaper_order; variable driver_order; variable prbs_pulses
    set t0 [clock milliseconds]
    set dir [env SIGNOFF_DIR]
    set corner [env SIGNOFF_CORNER]

    # trim, then the AC runs beside one transistor record at the trimmed code
    lassign [::numir::tx::trim] vn at_limit ntrials
    set deck [ac_deck]
    set ac [open "|ngspice -b $deck 2>@1" r]
    lassign [lindex [::numir::tx::simulate [list [::numir::tx::deck rec 0111 $::numir::tx::vcon_high $vn 0]]] 0] ant imp
    set text [read $ac]
    catch {close $ac}
    set lf [open [file join $dir model_ac.log] w]; puts -nonewline $lf $text; close $lf
    if {[regexp -nocase {(^|\n)\s*error|singular matrix} $text m]} { error "model: ngspice failed in the AC runs: $m" }
    set currents {}
    foreach level {high low} {
        foreach block {bias shaper driver} {
            set name ${block}_current_${level}_ma
            if {![regexp "(?n)^$name = (\\S+)" $text -> v] || ![string is double -strict $v]} {
                error "model: no $name in the AC runs"
            }
            dict set currents $name $v
        }
    }

    lassign [::numir::tx::clean $ant 0111] bg ant
    set tr [::numir::tx::judge $ant 3]
    set imp_fit [impulse $imp 3]

    # fits
    lassign [read_ac [file join $dir ac_high.txt]] fs hsh_high hdr
    lassign [read_ac [file join $dir ac_low.txt]] fs_low hsh_low
    set fd {}; set hd {}
    foreach f $fs h $hdr { if {$f >= $::numir::model::f_driver_lo} { lappend fd $f; lappend hd $h } }
    set fits [dict create \
        high   [::numir::fit::rational $fs $hsh_high {*}$shaper_order] \
        low    [::numir::fit::rational $fs_low $hsh_low {*}$shaper_order] \
        driver [::numir::fit::rational $fd $hd {*}$driver_order]]
    set params [file join $dir numir_tx.params]
    write_params $params $corner $vn $imp_fit $fits

    # the model on the same burst, and the PRBS record
    icarus $params +bits=0111 +vcon=$::numir::tx::vcon_high +out=[file join $dir model_high.txt]
    icarus $params +bits=0111 +vcon=$::numir::tx::vcon_low +out=[file join $dir model_low.txt]
    icarus $params +prbs=$prbs_pulses +out=[file join $dir model_prbs.txt]
    set mh [::numir::tx::judge [::numir::meas::read_wave [file join $dir model_high.txt]] 3]
    set ml [::numir::tx::judge [::numir::meas::read_wave [file join $dir model_low.txt]] 3]
    set f [open [file join $dir model_prbs.txt] r]; set fired [regexp -all -inline {\S+} [read $f]]; close $f
    foreach b $fired { if {$b ni {0 1}} { error "model: the PRBS record holds '$b'" } }
    if {[llength [lsearch -all $fired 1]] != $prbs_pulses} { error "model: the PRBS record does not hold $prbs_pulses pulses" }
    set slot [::numir::meas::slot [::numir::meas::read_wave [file join $dir model_high.txt]] \
                  [expr {$::numir::tx::t_first + 3 * $::numir::tx::t_bit - 0.5e-9}] \
                  [expr {$::numir::tx::t_first + 3 * $::numir::tx::t_bit + 2.5e-9}]]
    lassign [line_power $slot $fired] line_dbm line_hz

    set out [dict create]
    dict set out peak_error_pct [expr {100.0 * abs([dict get $mh peak_ghz] - [dict get $tr peak_ghz]) / [dict get $tr peak_ghz]}]
    dict set out model_peak_ghz [dict get $mh peak_ghz]
    dict set out transistor_peak_ghz [dict get $tr peak_ghz]
    dict set out model_peak_low_ghz [dict get $ml peak_ghz]
    dict set out model_vpp_mv [dict get $mh vpp_mv]
    dict set out transistor_vpp_mv [dict get $tr vpp_mv]
    dict set out model_vpp_low_mv [dict get $ml vpp_mv]
    foreach k {f_low_ghz bw10_ghz psd_peak_dbm_mhz} {
        if {[dict exists $mh $k]} { dict set out model_$k [dict get $mh $k] }
    }
    dict set out line_power_dbm $line_dbm
    dict set out line_freq_ghz [expr {$line_hz / 1e9}]
    dict set out impulse_amp_v [dict get $imp_fit amp]
    dict set out impulse_fwhm_ps [expr {1e12 * [dict get $imp_fit fwhm]}]
    dict set out impulse_rise_ps [expr {1e12 * [dict get $imp_fit rise]}]
    dict set out impulse_fall_ps [expr {1e12 * [dict get $imp_fit fall]}]
    dict set out impulse_delay_ps [expr {1e12 * [dict get $imp_fit delay]}]
    foreach chain {high low driver} {
        dict set out fit_${chain}_rms_db [dict get $fits $chain rms_db]
        dict set out fit_${chain}_max_db [dict get $fits $chain max_db]
    }
    set g [::numir::fit::response [dict get $fits driver] 6.3e9]
    dict set out driver_gain_6g3_db [expr {20 * log10([::numir::fit::cabs $g])}]
    set g [::numir::fit::response [dict get $fits high] 6.3e9]
    dict set out shaper_gain_6g3_db [expr {20 * log10([::numir::fit::cabs $g])}]
    dict for {k v} $currents { dict set out $k $v }
    dict set out vn_trim_v $vn
    dict set out trim_at_limit $at_limit
    dict set out model_seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict for {k v} $out { puts [format "%s = %.6g" $k $v] }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::numir::model::run} err]} {
        puts stderr $err
        exit 1
    }
}
