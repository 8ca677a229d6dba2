# ----------------------------------------------------------------------------------------------------------
# spectra.tcl   judged pulses and spectra of a sign-off run, as CSV
# ----------------------------------------------------------------------------------------------------------
#
# tclsh doc/spectra.tcl RUN OUT: for each corner folder of bench tx under RUN, the judged V_CON-high and V_CON-low
# pulses of the 10-bit records (background removed, as the rows take them) and their PSD, written to OUT as
# pulse_CORNER_LEVEL.csv (t_ns, v_mv) and psd_CORNER_LEVEL.csv (f_ghz, dbm_mhz). A corner without records is
# listed in OUT/missing.txt with the reason.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench tx.tcl]

lassign $argv run out
if {$run eq "" || $out eq ""} { puts stderr "usage: tclsh doc/spectra.tcl RUN OUT"; exit 2 }
file mkdir $out
set bits 1111101001
set missing {}
set found 0

foreach corner {tt slow_hot slow_cold fast_cold fast_hot} {
    set dir [file join $run $corner]
    foreach level {high low} {
        set path [file join $dir rec_$level.ant.txt]
        if {![file readable $path]} {
            lappend missing "$corner $level: no record (bench tx stopped before it)"
            continue
        }
        lassign [::numir::tx::clean [::numir::meas::read_wave $path] $bits] bg wave
        set te [expr {$::numir::tx::t_first + 2 * $::numir::tx::t_bit}]
        set slot [::numir::meas::slot $wave [expr {$te - 0.5e-9}] [expr {$te + 2.5e-9}]]
        set f [open [file join $out pulse_${corner}_$level.csv] w]
        puts $f "t_ns,v_mv"
        set t0 [dict get $slot t0]; set dt [dict get $slot dt]
        set k 0
        foreach v [dict get $slot x] {
            puts $f [format "%.4f,%.4f" [expr {($t0 + $k * $dt - [dict get $slot centroid]) * 1e9}] [expr {$v * 1e3}]]
            incr k
        }
        close $f
        set spec [::numir::meas::spectrum $slot]
        set f [open [file join $out psd_${corner}_$level.csv] w]
        puts $f "f_ghz,dbm_mhz"
        foreach fr [dict get $spec fs] p [dict get $spec psd] { puts $f [format "%.3f,%.3f" [expr {$fr / 1e9}] $p] }
        close $f
        incr found
    }
}

set f [open [file join $out missing.txt] w]
foreach m $missing { puts $f $m }
close $f
if {!$found} { puts stderr "spectra: no record of bench tx under $run"; exit 1 }
