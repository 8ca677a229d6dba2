# ---------------------------------------------------------------------------------------------
# numir_shaper.tcl   drawn shaper core, Magic script
# ---------------------------------------------------------------------------------------------

# =============================================================================================
# Device table
# =============================================================================================

# MOS: w of one finger, l, fingers. rppd: w, l of one segment, segments. cap_cmim: side, units.
set table {
    {MA1 MA2 MA3}           nmos  2      0.13  8
    MA4                     nmos  2      0.13  10
    {MP1 MP2 MP3}           pmos  2      0.13  10
    MP4                     pmos  2      0.13  12
    MPD                     pmos  1      0.13  2
    MPXY                    pmos  2      0.13  10
    {MPXD1 MPXD2}           pmos  2      0.13  1
    MNDS                    nmos  2      1     30
    {MNDD1 MNDD2}           nmos  2      1     1
    {MT0a MT0b MTD1 MTD2}   nmos  1.15   0.13  1
    MT                      nmos  1.11   0.13  1
    {MV MR}                 nmos  2      0.13  1
    R1                      rppd  1      1.41  1
    R2                      rppd  1      1.33  1
    R3                      rppd  1      1.22  1
    R4                      rppd  1      1     1
    {R5 R5a}                rppd  1      6.5   1
    {RB1 RB2 RB3 RB4 RBT}   rppd  0.5    4.23  1
    {RPG1 RPG2 RPG3 RPG4}   rppd  0.5    4.23  1
    {RDA1 RDA2 RDA3 RDA4}   rppd  0.5    5.56  1
    {RDB1 RDB2 RDB3 RDB4}   rppd  0.5    2.6   1
    RND                     rppd  0.5    1.54  1
    RV1                     rppd  0.5    6.01  8
    RV2                     rppd  0.5    4.81  6
    C1                      cmim  3.94   1     1
    C2                      cmim  4.27   1     1
    C3                      cmim  4.66   1     1
    C4                      cmim  6.29   1     1
    C5                      cmim  6.83   1     1
    {CB1_a CB1_b CB2_a CB2_b CB3_a CB3_b CB4_a CB4_b}  cmim  25.82  1  1
    {CPG1 CPG2 CPG3 CPG4}   cmim  25.82  1     1
    CBT                     cmim  18.26  1     1
    {CVR CNX}               cmim  14.14  1     1
}
foreach {names kind w l n} $table {
    foreach name $names {set dev($name) [list $kind $w $l $n]}
}

# MPXY holds MPX and MPY, MNDS holds MND and MNS, with their drain columns interleaved.
# MT0 is split in two around MT. Each group has a dummy at both ends.

# =============================================================================================
# Floorplan (um)
# =============================================================================================

set tile  30.0
set xtile 88.0
set xend  [expr {$xtile + 4 * $tile + 12.5}]
set yP    17.4
set yV    20.6
set yA    -3.4
set ycap  -5.5
set rail(VSS) -1.3
set rail(VDD) [expr {$yV + 0.8}]
proc track {i} {return [expr {9.0 + 1.3 * $i}]}

# straps between the rows: index, then nets in x order
foreach {i nets} {0 {VREF NX} 1 {ST NXD IMP} 2 PX 3 BT 4 NBIAS 5 {PBIAS VCON PG}} {
    foreach net $nets {set ytrack($net) [track $i]}
}
foreach k {1 2 3 4} {
    set ytrack(G$k) [track 0]
    set ytrack(D$k) [track 1]
    set ytrack(P$k) [track 2]
    set ytrack(B$k) $yA
}
set ytrack(SH) [track 0]
set xs(PBIAS) {1.0 3.0}

# =============================================================================================
# Helpers
# =============================================================================================

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# via stack from metal level a up to b (6 is TopMetal1)
proc stack {x y a b} {
    set cuts {
        1 {via1 0.1  metal1 0.15 metal2 0.2}
        2 {via2 0.1  metal2 0.15 metal3 0.2}
        3 {via3 0.15 metal3 0.2  metal4 0.2}
        4 {via4 0.15 metal4 0.2  metal5 0.3}
        5 {via5 0.31 metal5 0.7  metal6 1.0}
    }
    for {set m $a} {$m < $b} {incr m} {
        foreach {layer h} [dict get $cuts $m] {
            rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

proc place {name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell {*}$args
    set ::at($name) [list $x $y]
}

proc mos {name x y {flip 0} {via 100}} {
    lassign $::dev($name) kind w l nf
    place $name $x $y sg13g2::sg13_lv_$kind $name w $w l $l nf $nf guard 0 botc 0 \
        conn_gates [expr {$nf > 1}] viasrc $via viadrn $via
    if {$flip} {
        select cell $name
        upsidedown
        select clear
    }
}
proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}
# a dummy with drain, source and gate on the rail; its gate goes out on the side away from the group
proc dummy {name x y side {flip 0} {via 100}} {
    mos $name $x $y $flip $via
    set net [expr {$flip ? "VDD" : "VSS"}]
    foreach i {0 1} {drop $net [col $name $i] [ymos $name src]}
    lassign [bbox $name] x1 y1 x2 y2
    set xo [expr {$side < 0 ? $x1 - 0.35 : $x2 + 0.35}]
    set yg [ymos $name gate]
    foreach layer {metal1 metal2} {
        rect $layer [gatex $name 0] [expr {$yg - 0.105}] [expr {$xo + 0.1 * $side}] [expr {$yg + 0.105}]
    }
    rect metal1 [expr {$xo - 0.1}] $yg [expr {$xo + 0.1}] $::rail($net)
}
proc col {name i} {
    lassign $::dev($name) kind w l
    return [expr {[lindex $::at($name) 0] + ($kind eq "pmos" ? 0.46 : 0.15) + $i * ($l + 0.38)}]
}
proc gatex {name i} {
    return [expr {[col $name $i] + ([lindex $::dev($name) 2] + 0.38) / 2}]
}
# y of: diffusion middle, gate bar, end of the source column toward the rail
proc ymos {name what} {
    lassign $::dev($name) kind w
    set y [lindex $::at($name) 1]
    set n [dict create mid [expr {$y + 0.18 + $w / 2}] gate [expr {$y + $w + 0.4}] src [expr {$y + 0.3}]]
    set p [dict create mid [expr {$y + 0.37 + $w / 2}] gate [expr {$y + 0.15}] src [expr {$y + $w + 0.25}]]
    return [dict get [expr {$kind eq "nmos" ? $n : $p}] $what]
}

# sources (odd columns) to a rail, drains (even columns) on one strap
proc common {name x y flip rail dnet dcol gnet gcol} {
    mos $name $x $y $flip
    for {set i 0} {$i <= [lindex $::dev($name) 3]} {incr i} {
        if {$i % 2} {drop $rail [col $name $i] [ymos $name src]} else {lappend drains $i}
    }
    strap $name $drains [ymos $name mid]
    stub $dnet [col $name $dcol] [ymos $name mid] 3
    gate $gnet [gatex $name $gcol] [ymos $name gate]
}

# two devices sharing gate and sources: columns A and B on straps at ya and yb, V on the rail
proc interleave {name rail cols ya anet acol yb bnet bcol gnet gcol} {
    foreach c $cols i [lsearch -all $cols *] {lappend idx($c) $i}
    foreach i $idx(V) {drop $rail [col $name $i] [ymos $name src]}
    strap $name $idx(A) $ya
    strap $name $idx(B) $yb
    stub $anet [col $name $acol] $ya 3
    stub $bnet [col $name $bcol] $yb 3
    gate $gnet [gatex $name $gcol] [ymos $name gate]
}

proc res {name x y {turn 0}} {
    lassign $::dev($name) kind w l
    place $name $x $y sg13g2::rppd $name w $w l $l bar 0 guard 0
    if {$turn} {
        select cell $name
        clockwise 90
        select clear
        select cell $name
        move to ${x}um ${y}um
        select clear
        set ::at($name,turn) 1
    }
    # the PCell's head pads are under the Metal2 minimum area
    foreach i {1 2} {
        lassign [head $name $i] hx hy
        rect metal2 [expr {$hx - 0.2}] [expr {$hy - 0.2}] [expr {$hx + 0.2}] [expr {$hy + 0.2}]
    }
}
# head 1 is the bottom (turned: left) one
proc head {name i} {
    lassign $::dev($name) kind w l
    lassign $::at($name) x y
    set h [expr {$l + 0.86}]
    set d [expr {$i == 1 ? 0.19 : $h - 0.19}]
    if {[info exists ::at($name,turn)]} {return [list [expr {$x + $d}] [expr {$y + $w / 2}]]}
    return [list [expr {$x + $w / 2}] [expr {$y + $d}]]
}

# segments in series, joined at alternate ends; both free heads at the bottom
proc serpentine {name x y} {
    lassign $::dev($name) kind w l n
    for {set i 0} {$i < $n} {incr i} {
        set seg ${name}_$i
        set ::dev($seg) $::dev($name)
        res $seg [expr {$x + 1.5 * $i}] $y
        if {$i > 0} {
            lassign [head ${name}_[expr {$i - 1}] [expr {$i % 2 ? 2 : 1}]] x1 y1
            lassign [head $seg [expr {$i % 2 ? 2 : 1}]] x2
            rect metal1 [expr {$x1 - 0.18}] [expr {$y1 - 0.14}] [expr {$x2 + 0.18}] [expr {$y1 + 0.14}]
        }
    }
}

proc cap {name x y} {
    lassign $::dev($name) kind s
    place $name $x $y sg13g2::cap_cmim $name w $s l $s
}
proc capx {name} {
    return [expr {[lindex $::at($name) 0] + [lindex $::dev($name) 1] / 2 + 0.6}]
}

# Metal1 from a source column or a resistor head to its rail
proc drop {net x y} {
    rect metal1 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $::rail($net)
}
proc target {net} {
    if {[info exists ::rail($net)]} {return [list $::rail($net) 1]}
    return [list $::ytrack($net) 3]
}
# Metal4 from a pad on metal level a at (x, y) to the net's strap or rail
proc stub {net x y {a 2}} {
    lassign [target $net] yt b
    stack $x $y $a 4
    rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
    stack $x $yt $b 4
    lappend ::xs($net) $x
}
# Metal2 from a gate bar to the net's strap
proc gate {net x y} {
    rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $::ytrack($net)
    stack $x $::ytrack($net) 2 3
    lappend ::xs($net) $x
}
# Metal3 strap over MOS columns at height y
proc strap {name cols y} {
    set x1 [col $name [lindex $cols 0]]
    set x2 [col $name [lindex $cols end]]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    foreach i $cols {stack [col $name $i] $y 2 3}
}
# cap plates: TopMetal1 from the top plate, Metal5 from the bottom plate at x
proc plate {net name which x} {
    lassign [target $net] yt b
    lassign $::at($name) x0 y0
    set s [expr {[lindex $::dev($name) 1] + 1.2}]
    set yc [expr {$y0 + $s / 2}]
    if {$which eq "top"} {
        rect metal6 [expr {$x - 1.0}] $yc [expr {$x + 1.0}] $yt
        stack $x $yt $b 6
    } else {
        set edge [expr {$yt > $yc ? $y0 + $s - 0.3 : $y0 + 0.3}]
        rect metal5 [expr {$x - 0.5}] $edge [expr {$x + 0.5}] $yt
        stack $x $yt $b 5
    }
    lappend ::xs($net) $x
}

drc off
load numir_shaper

# =============================================================================================
# Bias and steering block
# =============================================================================================

serpentine RV2 0.5 0
drop VSS {*}[head RV2_0 1]
stub VREF {*}[head RV2_5 1]
serpentine RV1 10.0 0
stub VREF {*}[head RV1_0 1]
stub VDD {*}[head RV1_7 1]

# MR and MV: drains up, sources on one Metal3 strap to ST
mos MR 23.0 0
mos MV 26.0 0
stub VDD [col MR 0] 1.4
gate VREF [gatex MR 0] [ymos MR gate]
stub PX [col MV 0] 1.4
gate VCON [gatex MV 0] [ymos MV gate]
rect metal3 [col MR 1] 0.45 [col MV 1] 0.75
foreach name {MR MV} {stack [col $name 1] 0.6 2 3}
stub ST 25.0 0.6 3

# MT between the halves of MT0; MT raised so that the three gates line up
dummy MTD1 28.5 0 -1
foreach name {MT0a MT MT0b} x {30.0 31.5 33.0} {
    mos $name $x [expr {$name eq "MT" ? 0.04 : 0}]
    drop VSS [col $name 1] [ymos $name src]
}
dummy MTD2 34.5 0 1
rect metal2 [gatex MT0a 0] 1.405 [gatex MT0b 0] 1.695
gate BT [gatex MT 0] 1.55
stub PX [col MT0a 0] 0.75
stub ST [col MT 0] 0.8
stub PX [col MT0b 0] 0.75

# MND (A) and MNS (B), fifteen fingers each, drains interleaved
dummy MNDD1 37.0 0 -1 0 80
mos MNDS 39.3 0 0 80
dummy MNDD2 81.6 0 1 0 80
interleave MNDS VSS [concat [string repeat "A V B V " 7] A V B] 1.6 NXD 8 0.8 PG 6 NX 15
res RND 84.5 1.0 1
stub NX {*}[head RND 1]
stub NXD {*}[head RND 2]

# MPX (A) and MPY (B), five fingers each, upside down under VDD
dummy MPXD1 38.0 $yP -1 1
mos MPXY 40.03 $yP 1
dummy MPXD2 46.65 $yP 1 1
interleave MPXY VDD {A V B V A V B V A V B} [expr {$yP + 1.9}] PX 8 [expr {$yP + 0.9}] NX 10 PX 2

mos MPD 49.2 $yP 1
drop VDD [col MPD 1] [ymos MPD src]
strap MPD {0 2} [expr {$yP + 0.95}]
stub PG [col MPD 0] [expr {$yP + 0.95}] 3
gate PG [gatex MPD 1] [ymos MPD gate]

res RBT 12.0 [expr {$yP + 1.0}] 1
stub NBIAS {*}[head RBT 1]
stub BT {*}[head RBT 2]

# bias caps below the VSS rail: Metal4 up through the row at a free column
foreach {name net x x0} {CVR VREF 9.25 1.58 CBT BT 36.1 26.37 CNX NX 83.9 72.0} {
    lassign $dev($name) kind s
    cap $name $x0 [expr {$ycap - $s - 1.2}]
    rect metal6 [expr {$x - 1.0}] [expr {$ycap - $s / 2}] [expr {$x + 1.0}] $yA
    stack $x $yA 4 6
    stub $net $x $yA 4
}

# =============================================================================================
# Amplifier tiles
# =============================================================================================

foreach k {1 2 3 4} {
    set X [expr {$xtile + ($k - 1) * $tile}]
    set prev [expr {$k == 1 ? "IMP" : "D[expr {$k - 1}]"}]

    # row above VSS: coupling cap, bias resistors, MA, drain divider
    cap C$k [expr {$X + 0.5}] 0
    plate G$k C$k top [capx C$k]
    plate $prev C$k bottom [expr {$X + [lindex $dev(C$k) 1] + 1.2}]
    res R$k [expr {$X + 9.0}] 0
    stub G$k {*}[head R$k 2]
    stub B$k {*}[head R$k 1]
    res RB$k [expr {$X + 10.8}] 0
    stub NBIAS {*}[head RB$k 2]
    stub B$k {*}[head RB$k 1]

    common MA$k [expr {$X + 12.5}] 0 0 VSS D$k 2 G$k 4

    res RDB$k [expr {$X + 19.0}] 0
    stub D$k {*}[head RDB$k 2]
    drop VSS {*}[head RDB$k 1]

    # RDA: its lower head jogs right on Metal3 to leave the column to VDD free
    res RDA$k [expr {$X + 20.8}] 0
    stub VDD {*}[head RDA$k 2]
    lassign [head RDA$k 1] x y
    stack $x $y 2 3
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 1.15}] [expr {$y + 0.15}]
    stub D$k [expr {$x + 1.0}] $y 3

    # row under VDD: MP upside down, gate resistor
    common MP$k [expr {$X + 12.0}] $yP 1 VDD D$k 4 P$k 3
    res RPG$k [expr {$X + 23.0}] [expr {$yP + 1.0}] 1
    stub PG {*}[head RPG$k 1]
    stub P$k {*}[head RPG$k 2]

    # caps: CPG above VDD, CB below the VSS rail as two units
    cap CPG$k [expr {$X + 1.5}] [expr {$yV + 2.6}]
    plate VDD CPG$k top [expr {$X + 15.0}]
    plate P$k CPG$k bottom [expr {$X + 26.0}]
    cap CB${k}_b [expr {$X + 1.5}] [expr {$ycap - 55.54}]
    cap CB${k}_a [expr {$X + 1.5}] [expr {$ycap - 27.02}]
    rect metal6 [expr {$X + 14.0}] [expr {$ycap - 41.0}] [expr {$X + 16.0}] [expr {$ycap - 13.0}]
    rect metal5 [expr {$X + 1.5}] [expr {$ycap - 28.52}] [expr {$X + 2.5}] [expr {$ycap - 27.02}]
    plate B$k CB${k}_a top [expr {$X + 15.0}]
}

# tail: output coupling cap and load
set X [expr {$xtile + 4 * $tile}]
cap C5 [expr {$X + 0.5}] 0
plate SH C5 top [capx C5]
plate D4 C5 bottom [expr {$X + [lindex $dev(C5) 1] + 1.2}]
foreach name {R5 R5a} x {9.0 10.8} {
    res $name [expr {$X + $x}] 0
    stub SH {*}[head $name 2]
    drop VSS {*}[head $name 1]
}

# =============================================================================================
# Rails, wells, straps and ports
# =============================================================================================

rect metal1 0 -2.1 $xend -0.5
rect psubdiff 0.1 -1.45 [expr {$xend - 0.1}] -1.15
rect psc 0.17 -1.38 [expr {$xend - 0.17}] -1.22
rect metal1 0 $yV $xend [expr {$yV + 1.6}]
foreach {first last} {MPXD1 MPD MP1 MP1 MP2 MP2 MP3 MP3 MP4 MP4} {
    set x1 [lindex [bbox $first] 0]
    lassign [bbox $last] - y1 x2
    rect nwell $x1 $y1 $x2 [expr {$yV + 2.0}]
    rect nsubdiff [expr {$x1 + 0.4}] [expr {$rail(VDD) - 0.15}] [expr {$x2 - 0.4}] [expr {$rail(VDD) + 0.15}]
    rect nsc [expr {$x1 + 0.47}] [expr {$rail(VDD) - 0.08}] [expr {$x2 - 0.47}] [expr {$rail(VDD) + 0.08}]
}

# bottom plates of the lower caps on one Metal5 strap, tied to the VSS rail
rect metal5 1.58 [expr {$ycap - 0.6}] [expr {$xtile + 3 * $tile + 28.52}] $ycap
foreach x {4.0 50.0 65.0 93.0 113.0 123.0 143.0 153.0 173.0 183.0 203.0} {
    rect metal5 [expr {$x - 0.5}] [expr {$ycap - 0.3}] [expr {$x + 0.5}] $rail(VSS)
    stack $x $rail(VSS) 1 5
}

# ports first, in the schematic's order, then the probed nets
set ports {IMP VCON SH VDD VSS NBIAS PBIAS}
foreach net [concat $ports [lsort [array names ytrack]]] {
    if {[info exists rail($net)]} {
        box 1.0um [expr {$rail($net) - 0.2}]um 1.4um [expr {$rail($net) + 0.2}]um
        label $net c metal1
        port make
        continue
    }
    if {[info exists done($net)]} continue
    set done($net) 1
    set x1 [expr {[tcl::mathfunc::min {*}$xs($net)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs($net)] + 0.3}]
    set y $ytrack($net)
    rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    box ${x1}um [expr {$y - 0.2}]um [expr {$x1 + 0.4}]um [expr {$y + 0.2}]um
    label $net c metal3
    if {$net in $ports} {port make}
}

# =============================================================================================
# Save and check
# =============================================================================================

select top cell
writeall force
drc on
drc catchup
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "DRC: $why [llength $boxes] [lindex $boxes 0]"
    incr count [llength $boxes]
}
puts "DRC count $count"
gds write numir_shaper.magic.gds
quit -noprompt
