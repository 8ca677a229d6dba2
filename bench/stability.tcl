# -----------------------------------------------------------------------------
# bench/stability.tcl   loop gain of each numir_driver loop
# -----------------------------------------------------------------------------
#
# Run by the sign-off command as a command bench (cells numir_driver and numir_bias). The broken-loop copy
# numir_driver_brk is written at run time from the numir_driver .subckt in $SIGNOFF_NETLIST, so it follows the
# schematic. Each feedback rppd named in `loops` is split at its first terminal, the stage's output, with a series
# voltage probe Vp (plus side on the resistor's end) and a shunt current probe Ip. With v_f the resistor's end in
# the run with Vp and i_f the current into the resistor in the run with Ip,
#     1/(1 + T) = v_f + i_f
# (Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability"). T > 0 at DC is negative
# feedback. The other loops stay closed while one is measured.
#
# The chip is powered through the package model (bench/package.spice) with numir_decap, numir_bias feeds NBIAS and PBIAS, SH is
# driven through the 300 ohm rppd of bench driver and ANT drives 50 ohm parallel 200 fF on the board's ground.
#
# The sweep stops at 30 GHz, the top of the range in which the kit's models are used here. Phase margin is read at
# every 0 dB crossing of |T|, the worst counting. Gain margin is -20 log10 |T| where the phase crosses 180 deg below
# 30 GHz. Where it never does, the gain margin is printed as minus the largest |T| in dB between the highest 0 dB
# crossing (or 100 kHz, if |T| stays under 1) and 30 GHz, and the log says so.
#
# Exits non-zero, printing no margin, when a sign-off variable, the .subckt or a named feedback resistor is missing,
# ngspice fails, a loop's data file is missing, short or unparsed, or a loop is not negative feedback at DC.

# Feedback resistors of numir_driver, by instance name in the netlist, and the loop names printed for them.
set loops {
    XRF1 stage1
    XRFO out
}
set fmax 3e10

proc fail {msg} {
    puts stderr "stability: $msg"
    exit 1
}

proc env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set (run through signoff)" }
    return $::env($name)
}

set header [env SIGNOFF_HEADER]
set netlist [env SIGNOFF_NETLIST]
set dir [env SIGNOFF_DIR]
env SIGNOFF_VDD
file mkdir $dir

# ---- the numir_driver .subckt, with continuation lines joined
if {[catch {set f [open $netlist r]} err]} { fail "cannot read $netlist: $err" }
set raw [split [read $f] "\n"]
close $f
set lines {}
foreach l $raw {
    set l [string trimright $l "\r"]
    if {[string index $l 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $l 1 end]"
    } else {
        lappend lines $l
    }
}
set body {}
set ports {}
set inside 0
set found 0
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    if {!$inside} {
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] numir_driver]} {
            if {$found} { fail "numir_driver is defined twice in $netlist" }
            set inside 1
            set found 1
            set ports [lrange $w 2 end]
        }
        continue
    }
    if {[string equal -nocase [lindex $w 0] .ends]} { set inside 0; continue }
    lappend body $l
}
if {!$found} { fail "no .subckt numir_driver in $netlist" }
if {$inside} { fail "the numir_driver .subckt in $netlist has no .ends" }
if {[llength $ports] != 6} { fail "numir_driver has ports {$ports}, expected SH ANT VDD VSS NBIAS PBIAS" }

# ---- split each feedback resistor at its first terminal
set extra {}
set split {}
foreach {inst name} $loops {
    set hits [lsearch -all -regexp $body "(?i)^\\s*$inst\\s"]
    if {[llength $hits] == 0} { fail "feedback resistor $inst (loop $name) is not in numir_driver ($netlist)" }
    if {[llength $hits] > 1} { fail "feedback resistor $inst (loop $name) appears [llength $hits] times in numir_driver" }
    set i [lindex $hits 0]
    set w [regexp -all -inline {\S+} [lindex $body $i]]
    if {[llength $w] < 4} { fail "cannot read the line of $inst: [lindex $body $i]" }
    set out [lindex $w 1]
    if {[string equal -nocase $out [lindex $w 2]]} { fail "$inst has both terminals on $out" }
    set fb brk_f_$name
    lset body $i [join [lreplace $w 1 1 $fb] " "]
    lappend extra brk_o_$name $fb
    lappend split $name $inst $out [lindex $w 2]
}

# ---- the deck
set deck [file join $dir stability.sp]
set f [open $deck w]
puts $f "stability: loop gain of each numir_driver feedback loop (written by bench/stability.tcl)"
puts $f ".include $header"
puts $f ".include $netlist"
puts $f "* numir_driver from $netlist, each feedback resistor's first terminal moved to brk_f_<loop>;"
puts $f "* brk_o_<loop> is that terminal's original node, the stage's output."
puts $f ".subckt numir_driver_brk [join $ports { }] [join $extra { }]"
foreach {name inst out other} $split {
    puts $f "* loop $name: $inst split from node $out (other end on $other)"
}
foreach l $body { puts $f $l }
# the port nodes inside are the stage outputs themselves: tie brk_o_<loop> to them
foreach {name inst out other} $split {
    puts $f "Vtie_$name brk_o_$name $out dc 0"
}
puts $f ".ends numir_driver_brk"
puts $f ""
set params {}
foreach {name inst out other} $split { lappend params v_$name=0 i_$name=0 }
puts $f ".param [join $params { }]"
puts $f "* package model and decoupling"
set root [file dirname [file dirname [file normalize [info script]]]]
puts $f ".include $root/bench/package.spice"
puts $f ".include $root/cells/numir_tx.spice"
puts $f "Vdd vdd_pkg 0 {vdd}"
puts $f "Xpkg vdd_pkg 0 vdd vss numir_package"
puts $f "Xdec vdd vss numir_decap"
puts $f "Xbias vdd vss nbias pbias numir_bias"
puts $f "* 300 ohm rppd for the shaper's output resistance, as in bench driver"
puts $f "Vsrc src vss dc {vdd/2}"
puts $f "XRs src sh vss rppd w=2e-6 l=2.05e-6 m=1 b=0"
set conns {}
foreach {name inst out other} $split { lappend conns o_$name f_$name }
puts $f "Xbrk sh ant vdd vss nbias pbias [join $conns { }] numir_driver_brk"
puts $f "Rport ant 0 50"
puts $f "Cpad ant 0 200f"
foreach {name inst out other} $split {
    puts $f "Vp_$name f_$name o_$name dc 0 ac {v_$name}"
    puts $f "Ip_$name vss o_$name dc 0 ac {i_$name}"
}
puts $f ".control"
puts $f "set num_threads=1"
puts $f "set wr_singlescale"
puts $f "set wr_vecnames"
puts $f "op"
foreach {name inst out other} $split {
    puts $f "let vop = v(o_$name)"
    puts $f "echo \"dc_$name = \$&vop\""
}
set k 0
foreach {name inst out other} $split {
    # plots: op1, then ac1 ac2 for the first loop's runs V and I, ac3 ac4 for the second, ...
    set pv ac[expr {2 * $k + 1}]
    incr k
    puts $f "alterparam v_$name=1"
    puts $f "reset"
    puts $f "ac dec 50 1e5 $fmax"
    puts $f "let vr = v(f_$name)"
    puts $f "alterparam v_$name=0"
    puts $f "alterparam i_$name=1"
    puts $f "reset"
    puts $f "ac dec 50 1e5 $fmax"
    puts $f "let tl = 1/($pv.vr - i(vp_$name)) - 1"
    puts $f "wrdata [file join $dir loop_$name.txt] tl"
    puts $f "alterparam i_$name=0"
}
puts $f "echo \"stability deck done\""
puts $f ".endc"
puts $f ".end"
close $f

# ---- run
foreach {name inst out other} $split { file delete -force [file join $dir loop_$name.txt] }
set log [file join $dir stability.log]
set rc [catch {exec ngspice -b $deck >& $log} err]
set lf [open $log r]; set text [read $lf]; close $lf
if {[regexp -nocase {(^|\n)\s*error[^\n]*|singular matrix|simulation interrupted|no such vector[^\n]*} $text m]} {
    fail "ngspice reported an error (see $log): [string trim $m]"
}
if {![string match "*stability deck done*" $text]} { fail "ngspice did not finish the deck (see $log)" }
foreach {name inst out other} $split {
    if {![regexp "dc_$name = (\\S+)" $text -> v] || ![string is double -strict $v]} {
        fail "no operating point for loop $name (see $log)"
    }
    set dc($name) $v
}

# ---- margins
proc wrap {deg} {
    while {$deg > 180.0} { set deg [expr {$deg - 360.0}] }
    while {$deg <= -180.0} { set deg [expr {$deg + 360.0}] }
    return $deg
}

proc margins {name file} {
    if {![file exists $file]} { fail "loop $name: no data file $file" }
    set f [open $file r]; set rows [split [string trim [read $f]] "\n"]; close $f
    set fr {}; set re {}; set im {}
    foreach r [lrange $rows 1 end] {
        set w [regexp -all -inline {\S+} $r]
        if {[llength $w] != 3} { fail "loop $name: cannot read the line '$r' of $file" }
        foreach x $w { if {![string is double -strict $x]} { fail "loop $name: '$x' is not a number in $file" } }
        lappend fr [lindex $w 0]; lappend re [lindex $w 1]; lappend im [lindex $w 2]
    }
    if {[llength $fr] < 200} { fail "loop $name: only [llength $fr] points in $file" }
    set t0 [lindex $re 0]
    if {!($t0 > 0.0) || abs([lindex $im 0]) > abs($t0)} {
        fail "loop $name: T(100 kHz) = $t0 + j[lindex $im 0] is not negative feedback at DC"
    }
    set mag {}; set ph {}
    foreach a $re b $im {
        set m [expr {hypot($a, $b)}]
        if {$m <= 0.0} { fail "loop $name: |T| = 0 in $file" }
        lappend mag [expr {20.0 * log10($m)}]
        lappend ph [expr {atan2($b, $a) * 180.0 / acos(-1)}]
    }
    set n [llength $fr]
    set pm {}; set gm {}
    for {set i 1} {$i < $n} {incr i} {
        set m0 [lindex $mag [expr {$i - 1}]]; set m1 [lindex $mag $i]
        if {($m0 >= 0.0) != ($m1 >= 0.0)} {
            set x [expr {$m0 / ($m0 - $m1)}]
            set p0 [lindex $ph [expr {$i - 1}]]
            set dp [wrap [expr {[lindex $ph $i] - $p0}]]
            set p [wrap [expr {$p0 + $x * $dp}]]
            set fc [expr {[lindex $fr [expr {$i - 1}]] * pow([lindex $fr $i] / [lindex $fr [expr {$i - 1}]], $x)}]
            lappend pm [list [expr {180.0 - abs($p)}] $fc]
        }
        # the negative real axis: imaginary part changes sign while the real part is negative
        set a0 [lindex $re [expr {$i - 1}]]; set a1 [lindex $re $i]
        set b0 [lindex $im [expr {$i - 1}]]; set b1 [lindex $im $i]
        if {($b0 >= 0.0) != ($b1 >= 0.0) && ($a0 < 0.0 || $a1 < 0.0)} {
            set x [expr {$b0 / ($b0 - $b1)}]
            set a [expr {$a0 + $x * ($a1 - $a0)}]
            if {$a < 0.0} {
                set fc [expr {[lindex $fr [expr {$i - 1}]] * pow([lindex $fr $i] / [lindex $fr [expr {$i - 1}]], $x)}]
                lappend gm [list [expr {-20.0 * log10(-$a)}] $fc]
            }
        }
    }
    if {[llength $pm] == 0} {
        if {[lindex $mag 0] >= 0.0} { fail "loop $name: |T| stays above 0 dB up to 30 GHz" }
        puts "# loop $name: |T| never reaches 0 dB (T(100 kHz) [format %.2f [lindex $mag 0]] dB): phase margin printed as 180"
        set pmw 180.0
        set fu [lindex $fr 0]
    } else {
        foreach c $pm { puts [format "# loop %s: 0 dB crossing at %.4g GHz, phase margin %.1f deg" $name [expr {[lindex $c 1] / 1e9}] [lindex $c 0]] }
        set pmw [lindex [lindex [lsort -real -index 0 $pm] 0] 0]
        set fu [lindex [lindex [lsort -real -index 1 $pm] end] 1]
    }
    if {[llength $gm] == 0} {
        # No 180 deg crossing below 30 GHz. |T| falls on from the unity-gain frequency; from the first point where
        # it stops falling (a local minimum, or 30 GHz) the largest |T| up to 30 GHz is taken, so that a later
        # peak of the loop gain counts and the crossing itself does not.
        set n [llength $fr]
        set i0 -1
        for {set i 1} {$i < $n} {incr i} {
            if {[lindex $fr $i] <= $fu} continue
            if {$i == $n - 1 || [lindex $mag [expr {$i + 1}]] >= [lindex $mag $i]} { set i0 $i; break }
        }
        if {$i0 < 0} { fail "loop $name: no point of T above the unity-gain frequency [format %.4g $fu] Hz" }
        set peak [lindex $mag $i0]; set fpeak [lindex $fr $i0]
        for {set i $i0} {$i < $n} {incr i} {
            if {[lindex $mag $i] > $peak} { set peak [lindex $mag $i]; set fpeak [lindex $fr $i] }
        }
        set gmw [expr {-$peak}]
        puts [format "# loop %s: the phase does not reach 180 deg up to 30 GHz: gain margin taken as minus the largest |T| from %.4g GHz (where |T| stops falling) to 30 GHz, %.1f dB at %.4g GHz" $name [expr {[lindex $fr $i0] / 1e9}] $peak [expr {$fpeak / 1e9}]]
    } else {
        foreach c $gm { puts [format "# loop %s: phase 180 deg at %.4g GHz, gain margin %.1f dB" $name [expr {[lindex $c 1] / 1e9}] [lindex $c 0]] }
        set gmw [lindex [lindex [lsort -real -index 0 $gm] 0] 0]
    }
    return [list $pmw $gmw [lindex $mag 0]]
}

set res {}
foreach {name inst out other} $split {
    puts "# loop $name: $inst split at $out, operating point [format %.4f $dc($name)] V"
    lappend res $name [margins $name [file join $dir loop_$name.txt]]
}
set pmw 1e9; set gmw 1e9
foreach {name r} $res {
    lassign $r pm gm t0
    puts [format "t0_%s_db = %.3f" $name $t0]
    puts [format "pm_%s_deg = %.3f" $name $pm]
    puts [format "gm_%s_db = %.3f" $name $gm]
    if {$pm < $pmw} { set pmw $pm }
    if {$gm < $gmw} { set gmw $gm }
}
puts [format "phase_margin_deg = %.3f" $pmw]
puts [format "gain_margin_db = %.3f" $gmw]
