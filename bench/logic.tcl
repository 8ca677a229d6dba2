# ----------------------------------------------------------------------------------------------------------
# logic.tcl   logic testbench and reset test in Icarus
# ----------------------------------------------------------------------------------------------------------

namespace eval ::numir::logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::numir::logic::fail {message} {
    puts stderr "bench logic: $message"
    exit 1
}

proc ::numir::logic::run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[lindex $args 0] failed ([file tail $log]): [tail $log]"
    }
}

proc ::numir::logic::tail {log} {
    if {![file readable $log]} {
        return ""
    }
    set channel [open $log]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    return [join [lrange $lines end-4 end] " | "]
}

# One summary line "name = N" in a run's log
proc ::numir::logic::figure {log name} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp {\m(FATAL|ERROR)\M} $text]} {
        fail "[file tail $log] reports an error: [tail $log]"
    }
    set found [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
    if {[llength $found] != 2} {
        fail "[file tail $log] has no single line '$name = N'"
    }
    return [lindex $found 1]
}

namespace eval ::numir::logic {
    set work [file join $root build logic]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work $::env(SIGNOFF_DIR)
    }
    file mkdir $work
    cd $work
    set start [clock milliseconds]

    # Sources
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set cells_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set rtl      [file join $root rtl numir_ctrl.sv]
    set model    [file join $root model numir_tx.sv]
    set params   [file join $root model numir_tx_tt.params]
    set netlist  [file join $root build ctrl numir_ctrl.gl.v]
    set bench    [file join $root tb numir_ctrl_tb.sv]
    set reset    [file join $root tb numir_ctrl_reset_tb.sv]
    set cells    [file join $cells_dir sg13g2_stdcell.v]
    set udp      [file join $cells_dir sg13g2_udp.v]
    foreach path [list $rtl $model $params $netlist $bench $reset $cells $udp] {
        if {![file readable $path]} {
            fail "$path is missing"
        }
    }

    # A netlist older than the RTL is not the RTL under test.
    if {[file mtime $netlist] < [file mtime $rtl]} {
        fail "$netlist is older than $rtl: run make ctrl"
    }

    # Testbench around the model
    run compile_tb.log iverilog -g2012 -o numir_ctrl_tb.vvp $bench $rtl $model
    run numir_ctrl_tb.log vvp -n numir_ctrl_tb.vvp +numir_params=$params
    set tb_failures [figure numir_ctrl_tb.log failures]

    # Reset test, RTL and gate level
    run compile_reset_rtl.log iverilog -g2012 -o reset_rtl.vvp $reset $rtl
    run reset_rtl.log vvp -n reset_rtl.vvp
    run compile_reset_gl.log iverilog -g2012 -gspecify -o reset_gl.vvp $reset $netlist $cells $udp
    run reset_gl.log vvp -n reset_gl.vvp
    set rtl_unknown  [figure reset_rtl.log unknown_outputs]
    set rtl_wrong    [figure reset_rtl.log reset_failures]
    set gl_unknown   [figure reset_gl.log unknown_outputs]
    set gl_wrong     [figure reset_gl.log reset_failures]

    # Figures
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "bench logic: testbench $tb_failures failed checks; reset test RTL $rtl_unknown unknown and\
          $rtl_wrong wrong DQ samples, gate level $gl_unknown unknown and $gl_wrong wrong; [format %.1f $seconds] s"
    puts "failures = [expr {$tb_failures + $rtl_wrong + $gl_wrong}]"
    puts "unknown_outputs = [expr {$rtl_unknown + $gl_unknown}]"
}
