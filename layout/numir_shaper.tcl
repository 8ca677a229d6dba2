# ---------------------------------------------------------------------------------------------
# numir_shaper.tcl   drawn shaper core, Magic script
# ---------------------------------------------------------------------------------------------

# =============================================================================================
# Device table
# =============================================================================================

# MOS: w total, l, fingers. rppd: w, l, series segments. cap_cmim: w, l, parallel units.
set table {
    MA1   nmos   16     0.13  8
    MA2   nmos   16     0.13  8
    MA3   nmos   16     0.13  8
    MA4   nmos   20     0.13  10
    MP1   pmos   20     0.13  10
    MP2   pmos   20     0.13  10
    MP3   pmos   20     0.13  10
    MP4   pmos   24     0.13  12
    MPD   pmos   2      0.13  2
    MT0   nmos   2.3    0.13  2
    MT    nmos   1.107  0.13  1
    MV    nmos   2      0.13  1
    MR    nmos   2      0.13  1
    MPX   pmos   10     0.13  5
    MPY   pmos   10     0.13  5
    MND   nmos   30     1     15
    MNS   nmos   30     1     15
    R1    rppd   1      1.41  1
    R2    rppd   1      1.33  1
    R3    rppd   1      1.22  1
    R4    rppd   1      1     1
    R5    rppd   1      6.5   1
    R5a   rppd   1      6.5   1
    RB1   rppd   0.5    4.23  1
    RB2   rppd   0.5    4.23  1
    RB3   rppd   0.5    4.23  1
    RB4   rppd   0.5    4.23  1
    RBT   rppd   0.5    4.23  1
    RPG1  rppd   0.5    4.23  1
    RPG2  rppd   0.5    4.23  1
    RPG3  rppd   0.5    4.23  1
    RPG4  rppd   0.5    4.23  1
    RDA1  rppd   0.5    5.56  1
    RDA2  rppd   0.5    5.56  1
    RDA3  rppd   0.5    5.56  1
    RDA4  rppd   0.5    5.56  1
    RDB1  rppd   0.5    2.6   1
    RDB2  rppd   0.5    2.6   1
    RDB3  rppd   0.5    2.6   1
    RDB4  rppd   0.5    2.6   1
    RND   rppd   0.5    1.54  1
    RV1   rppd   0.5    48.08 8
    RV2   rppd   0.5    28.85 6
    C1    cmim   3.94   3.94  1
    C2    cmim   4.27   4.27  1
    C3    cmim   4.66   4.66  1
    C4    cmim   6.29   6.29  1
    C5    cmim   6.83   6.83  1
    CB1   cmim   36.51  36.51 2
    CB2   cmim   36.51  36.51 2
    CB3   cmim   36.51  36.51 2
    CB4   cmim   36.51  36.51 2
    CPG1  cmim   25.82  25.82 1
    CPG2  cmim   25.82  25.82 1
    CPG3  cmim   25.82  25.82 1
    CPG4  cmim   25.82  25.82 1
    CBT   cmim   18.26  18.26 1
    CVR   cmim   14.14  14.14 1
    CNX   cmim   14.14  14.14 1
}

# MT0 is drawn with two fingers (three in the schematic), close to the width of MT's one,
# so that the pair shares one gate bar between dummies.
foreach {name kind a b c} $table {
    set size($name) [list $kind $a $b $c]
}

# =============================================================================================
# Rules used (um)
# =============================================================================================

set pitch    1.3
set gap      0.6
set groupgap 2.6
set margin   2.2
set railh    1.6

# =============================================================================================
# Helpers
# =============================================================================================

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc r3 {v} {
    return [expr {round($v * 200) / 200.0}]
}
proc place {inst x y} {
    select cell $inst
    move to ${x}um ${y}um
    select clear
}
proc bbox {inst} {
    select cell $inst
    set b [box values]
    select clear
    return $b
}
# findlabel leaves the box alone when the label is missing
proc label_at {inst label} {
    box -5000um -5000um -5000um -5000um
    if {[catch {findlabel $inst/$label}]} {return {}}
    lassign [box values] x y
    if {$x == -5000} {return {}}
    return [list $x $y]
}

# via arrays from Metal3 up to Metal5 at a track of half height h
proc bigstack {x y h top} {
    set v [expr {max(0.15, $h - 0.15)}]
    rect via3 [expr {$x - 0.45}] [expr {$y - $v}] [expr {$x + 0.45}] [expr {$y + $v}]
    rect metal3 [expr {$x - 0.6}] [expr {$y - $v - 0.15}] [expr {$x + 0.6}] [expr {$y + $v + 0.15}]
    set m [expr {max(0.6, $v + 0.15)}]
    rect metal4 [expr {$x - 0.6}] [expr {$y - $m}] [expr {$x + 0.6}] [expr {$y + $m}]
    if {$top >= 5} {
        square via4 $x $y 0.45
        square metal5 $x $y 0.7
    }
}

# via stacks, from metal1 (1) up to metal4 (4)
proc stack {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        switch $m {
            1 { square via1 $x $y 0.1; square metal1 $x $y 0.15; square metal2 $x $y 0.2 }
            2 { square via2 $x $y 0.1; square metal2 $x $y 0.15; square metal3 $x $y 0.2 }
            3 { square via3 $x $y 0.15; square metal3 $x $y 0.2; square metal4 $x $y 0.2 }
            4 { square via4 $x $y 0.15; square metal4 $x $y 0.2; square metal5 $x $y 0.3 }
        }
    }
}

# =============================================================================================
# Generation of the cells and the devices row
# =============================================================================================

drc off
load numir_shaper
box 0 0 0 0

set cursor 0.0
set stubs {}

set parking 0
proc gen {inst kind w l nf {viasrc 100}} {
    global parking
    incr parking
    box [expr {$parking * 100}]um -1000um [expr {$parking * 100}]um -1000um
    switch $kind {
        nmos { magic::gencell sg13g2::sg13_lv_nmos $inst w $w l $l nf $nf guard 0 botc 0 viasrc $viasrc }
        pmos { magic::gencell sg13g2::sg13_lv_pmos $inst w $w l $l nf $nf guard 0 botc 0 viasrc $viasrc }
        rppd { magic::gencell sg13g2::rppd $inst w $w l $l bar 0 guard 0 }
        cmim { magic::gencell sg13g2::cap_cmim $inst w $w l $w }
    }
}

# a terminal to a channel: net, channel (A below the row, B above), x, y, layer of the stub
proc stub {net ch x y layer} {
    global stubs
    lappend stubs [list $net $ch $x $y $layer]
}

# MOS columns after placement: drains even, sources odd
proc columns {inst nf} {
    set d [label_at $inst D0]
    if {$d eq {}} {set d [label_at $inst D]}
    set s [label_at $inst S1]
    if {$s eq {}} {set s [label_at $inst S]}
    set step [expr {[lindex $s 0] - [lindex $d 0]}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {lappend xs [r3 [expr {[lindex $d 0] + $i * $step}]]}
    return [list $xs [lindex $d 1] $step]
}
proc gates {inst nf} {
    set g [label_at $inst G0]
    if {$g eq {}} {set g [label_at $inst G]}
    set d [label_at $inst D0]
    if {$d eq {}} {set d [label_at $inst D]}
    set s [label_at $inst S1]
    if {$s eq {}} {set s [label_at $inst S]}
    set step [expr {2 * ([lindex $s 0] - [lindex $d 0]) / 2.0}]
    set xs {}
    for {set i 0} {$i < $nf} {incr i} {lappend xs [r3 [expr {[lindex $g 0] + $i * $step}]]}
    return [list $xs [lindex $g 1]]
}

# Places a row of MOS units side by side from the cursor. Units are {inst kind w l nf role};
# roles: A and B are the two devices, X a dummy. Sources on the rail need no Metal2.
proc mosgroup {units {viasrc 0}} {
    global cursor gap
    set placed {}
    foreach u $units {
        lassign $u inst kind w l nf role
        gen $inst $kind $w $l $nf $viasrc
        if {$role eq "X" && $u eq [lindex $units 0]} {set cursor [expr {$cursor + 0.6}]}
        place $inst $cursor 0
        set b [bbox $inst]
        set cursor [r3 [expr {[lindex $b 2] + $gap}]]
        if {$role eq "X" && $u ne [lindex $units 0]} {set cursor [expr {$cursor + 0.6}]}
        lappend placed $u
    }
    # align the gate pads of units of different width
    set gy {}
    foreach u $placed {
        lassign [gates [lindex $u 0] [lindex $u 4]] xs y
        lappend gy $y
    }
    set top [tcl::mathfunc::max {*}$gy]
    foreach u $placed y $gy {
        if {$y != $top} {
            set inst [lindex $u 0]
            set b [bbox $inst]
            place $inst [lindex $b 0] [r3 [expr {[lindex $b 1] + $top - $y}]]
        }
    }
    return $placed
}

# Wires one MOS group: gate net and direction (up: metal2 stub, down: metal4 beyond the right end),
# drain net and direction per role, sources to the rail. Dummies go wholly to the rail.
proc moswire {placed gate gdir drains sources} {
    global cursor
    set gx {}
    set gyv 0
    set xr 0
    foreach u $placed {
        lassign $u inst kind w l nf role
        lassign [columns $inst $nf] cols yc step
        lassign [gates $inst $nf] gxs gyv
        set b [bbox $inst]
        set xr [lindex $b 2]
        set half [expr {$w / 2.0 - 0.135}]
        set off [expr {min(0.45, $half - 0.15)}]
        if {$role eq "X"} {
            foreach x $cols {rail_drop $x $yc}
            set gxx [lindex $gxs 0]
            if {$u eq [lindex $placed 0]} {
                set xo [expr {[lindex $b 0] - 0.35}]
            } else {
                set xo [expr {[lindex $b 2] + 0.35}]
            }
            rect metal1 $gxx [expr {$gyv - 0.1}] $xo [expr {$gyv + 0.1}]
            rect metal1 [expr {$xo - 0.1}] [expr {$gyv + 0.1}] [expr {$xo + 0.1}] $yc
            rect metal2 [expr {$gxx - 0.1}] [expr {$gyv - 0.03}] [expr {$gxx + 0.1}] [expr {$gyv + 0.6}]
            rail_drop $xo $yc
            continue
        }
        lappend gx {*}$gxs
        set dnet [dict get $drains $role]
        lassign $dnet net dir
        set i 0
        foreach x $cols {
            if {$i % 2 == 0} {
                set y [expr {$role eq "A" && $dir eq "up" ? $yc + $off : $yc - $off - 0.05}]
                lappend points($role) [list $x $y]
            } else {
                if {$sources eq "rail"} {
                    rail_drop $x $yc
                } else {
                    lassign $sources snet sdir
                    set y [expr {$yc - $off}]
                    stack $x $y 2 4
                    stub $snet A $x $y metal4
                }
            }
            incr i
        }
    }
    # drains of one device on a metal3 strap, one stub to the channel
    foreach role [array names points] {
        lassign [dict get $drains $role] net dir
        set xs {}
        foreach pt $points($role) {
            lassign $pt x y
            square via2 $x $y 0.1
            square metal2 $x $y 0.15
            square metal3 $x $y 0.15
            lappend xs $x
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
        set x [lindex $xs [expr {[llength $xs] / 2}]]
        stack $x $y 3 4
        stub $net [expr {$dir eq "up" ? "B" : "A"}] $x $y metal4
    }

    # gate bar over every active pad
    set g1 [tcl::mathfunc::min {*}$gx]
    set g2 [tcl::mathfunc::max {*}$gx]
    rect metal1 [expr {$g1 - 0.215}] [expr {$gyv - 0.105}] [expr {$g2 + 0.215}] [expr {$gyv + 0.105}]
    rect metal2 [expr {$g1 - 0.1}] [expr {$gyv - 0.03}] [expr {$g2 + 0.45}] [expr {$gyv + 0.25}]
    if {$gdir eq "up"} {
        set n [llength $gx]
        set x [lindex [lsort -real $gx] [expr {$n / 2}]]
        stub $gate B $x $gyv metal2
    } else {
        # on metal3 past the end, over the dummy's own gate pad
        set x [r3 [expr {$xr + 0.7}]]
        stack $g2 [expr {$gyv + 0.2}] 2 3
        rect metal3 $g2 $gyv [expr {$x + 0.2}] [expr {$gyv + 0.4}]
        stack $x [expr {$gyv + 0.2}] 3 4
        set gyv [expr {$gyv + 0.2}]
        stub $gate A $x $gyv metal4
        set cursor [expr {max($cursor, $x + 1.2)}]
    }
}

# metal1 from a source column down to the rail; drawn when the rail is known
set drops {}
proc rail_drop {x y} {
    global drops
    lappend drops [list $x $y]
}

# resistors: vertical unless turned; heads R1 (top) and R2 (bottom)
set resheads {}
proc resistor {name top bottom {turned 0}} {
    global size cursor gap resheads
    lassign $size($name) kind w l segs
    set segl [r3 [expr {$l / $segs}]]
    set insts {}
    for {set i 0} {$i < $segs} {incr i} {
        set inst [expr {$segs == 1 ? $name : "${name}_$i"}]
        gen $inst rppd $w $segl 1
        if {$turned} {
            select cell $inst
            clockwise 90
            select clear
        }
        place $inst $cursor 0
        set b [bbox $inst]
        set cursor [r3 [expr {[lindex $b 2] + 1.0}]]
        lappend insts $inst
    }
    # serpentine: joins at the top after even segments, at the bottom after odd ones
    for {set i 0} {$i < $segs - 1} {incr i} {
        set a [lindex $insts $i]
        set c [lindex $insts [expr {$i + 1}]]
        set h [expr {$i % 2 == 0 ? "R1" : "R2"}]
        lassign [label_at $a $h] x1 y1
        lassign [label_at $c $h] x2 y2
        rect metal1 [expr {$x1 - 0.18}] [expr {$y1 - 0.14}] [expr {$x2 + 0.18}] [expr {$y1 + 0.14}]
    }
    foreach inst $insts {
        foreach h {R1 R2} {
            lassign [label_at $inst $h] x y
            square metal2 $x $y 0.2
        }
    }
    set first [lindex $insts 0]
    set last [lindex $insts end]
    set lasthead [expr {$segs % 2 == 1 ? "R1" : "R2"}]
    if {$turned} {
        lappend resheads [list $first R1 $top] [list $first R2 $bottom]
    } else {
        lappend resheads [list $first R2 $bottom] [list $last $lasthead $top]
    }
}

# small caps in the row: both plates up
set rowcaps {}
proc rowcap {name top bottom} {
    global size cursor gap rowcaps
    lassign $size($name) kind side length units
    gen $name cmim $side 0 1
    place $name $cursor 0
    set b [bbox $name]
    set cursor [r3 [expr {[lindex $b 2] + 1.5}]]
    lappend rowcaps [list $name $top $bottom]
}

set groups {}
proc group_begin {type} {
    global cursor groupstart
    set groupstart [list $type $cursor]
}
proc group_end {} {
    global cursor groupstart groups gap groupgap
    lassign $groupstart type x1
    lappend groups [list $type $x1 [expr {$cursor - $gap}]]
    set cursor [expr {$cursor - $gap + $groupgap}]
}

proc unitlist {name role count {wfinger 0}} {
    global size
    lassign $size($name) kind w l nf
    set wf [expr {$wfinger > 0 ? $wfinger : [r3 [expr {$w / $nf}]]}]
    set out {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend out [list ${name}_$i $kind $wf $l 1 $role]
    }
    return $out
}
proc dummy {name kind w l} {
    return [list $name $kind $w $l 1 X]
}
proc interleave {a b} {
    set out {}
    foreach x $a y $b {
        if {$x ne {}} {lappend out $x}
        if {$y ne {}} {lappend out $y}
    }
    return $out
}
proc single {name role} {
    global size
    lassign $size($name) kind w l nf
    return [list [list $name $kind [r3 [expr {$w / $nf}]] $l $nf $role]]
}

# =============================================================================================
# Bias and steering block
# =============================================================================================

set cursor 2.0
group_begin vss
resistor RV1 VDD VREF
resistor RV2 VSS VREF
set p [mosgroup [single MR A] 100]
moswire $p VREF down {A {VDD up}} {ST A}
set p [mosgroup [single MV A] 100]
moswire $p VCON up {A {PX up}} {ST A}
set mt0 [unitlist MT0 A 2]
set wt [lindex $mt0 0 2]
set p [mosgroup [concat [list [dummy MTD1 nmos $wt 0.13]] \
    [lrange $mt0 0 0] [single MT B] [lrange $mt0 1 1] [list [dummy MTD2 nmos $wt 0.13]]]]
moswire $p BT down {A {PX up} B {ST down}} rail
resistor RBT NBIAS BT
group_end

group_begin vdd
set p [mosgroup [concat [list [dummy MXD1 pmos 2 0.13]] [interleave [unitlist MPX A 5] [unitlist MPY B 5]] \
    [list [dummy MXD2 pmos 2 0.13]]]]
moswire $p PX up {A {PX up} B {NX down}} rail
set p [mosgroup [single MPD A]]
moswire $p PG up {A {PG up}} rail
group_end

group_begin vss
set p [mosgroup [concat [list [dummy MNDD1 nmos 2 1.0]] [interleave [unitlist MND A 15] [unitlist MNS B 15]] \
    [list [dummy MNDD2 nmos 2 1.0]]]]
moswire $p NX down {A {NXD up} B {PG up}} rail
resistor RND NXD NX
group_end

# =============================================================================================
# Amplifier stages
# =============================================================================================

set stagex {}
foreach k {1 2 3 4} {
    set prev [expr {$k == 1 ? "IMP" : "D[expr {$k - 1}]"}]
    lappend stagex $cursor
    group_begin vss
    rowcap C$k G$k $prev
    resistor R$k G$k B$k
    resistor RB$k NBIAS B$k
    set p [mosgroup [single MA$k A]]
    moswire $p G$k up [list A [list D$k up]] rail
    resistor RDB$k D$k VSS
    resistor RDA$k D$k VDD
    resistor RPG$k PG P$k 1
    group_end
    group_begin vdd
    set p [mosgroup [single MP$k A]]
    moswire $p P$k up [list A [list D$k up]] rail
    group_end
}
lappend stagex $cursor
group_begin vss
rowcap C5 SH D4
resistor R5 SH VSS
resistor R5a SH VSS
group_end
set rowend $cursor

# =============================================================================================
# Rails and taps under the row
# =============================================================================================

set rowtop 0
set rowbottom 1e9
foreach inst [cellname list childinst numir_shaper] {
    set b [bbox $inst]
    set rowtop [expr {max($rowtop, [lindex $b 3])}]
    set rowbottom [expr {min($rowbottom, [lindex $b 1])}]
}
set railtop [r3 [expr {$rowbottom - 0.5}]]
set railbot [expr {$railtop - $railh}]
set railmid [expr {($railtop + $railbot) / 2.0}]

proc net_of_rail {type} {
    return [expr {$type eq "vss" ? "VSS" : "VDD"}]
}
foreach g $groups {
    lassign $g type x1 x2
    set a [expr {$x1 - 0.8}]
    set b [expr {$x2 + 0.8}]
    rect metal1 $a $railbot $b $railtop
    if {$type eq "vss"} {
        rect psubdiff [expr {$a + 0.1}] [expr {$railmid - 0.15}] [expr {$b - 0.1}] [expr {$railmid + 0.15}]
        rect psc [expr {$a + 0.17}] [expr {$railmid - 0.08}] [expr {$b - 0.17}] [expr {$railmid + 0.08}]
    } else {
        rect nwell [expr {$a - 0.4}] [expr {$railbot - 0.4}] [expr {$b + 0.4}] [expr {$rowtop}]
        rect nsubdiff [expr {$a + 0.1}] [expr {$railmid - 0.15}] [expr {$b - 0.1}] [expr {$railmid + 0.15}]
        rect nsc [expr {$a + 0.17}] [expr {$railmid - 0.08}] [expr {$b - 0.17}] [expr {$railmid + 0.08}]
    }
}
foreach d $drops {
    lassign $d x y
    rect metal1 [expr {$x - 0.1}] $railtop [expr {$x + 0.1}] $y
}

# resistor heads: top to channel B, bottom to channel A or to the rail
foreach h $resheads {
    lassign $h inst head net
    lassign [label_at $inst $head] x y
    set b [bbox $inst]
    set turned [expr {[lindex $b 2] - [lindex $b 0] > [lindex $b 3] - [lindex $b 1]}]
    set bottom [expr {!$turned && $y < ([lindex $b 1] + [lindex $b 3]) / 2.0}]
    if {$bottom && $net eq "VSS"} {
        rect metal1 [expr {$x - 0.18}] $railtop [expr {$x + 0.18}] $y
        continue
    }
    stack $x $y 2 4
    stub $net [expr {$bottom ? "A" : "B"}] $x $y metal4
}

# =============================================================================================
# Capacitors: row caps, then the rows above and below
# =============================================================================================

# caps are recorded as {inst-list net-top net-bottom channel}; landings chosen away from row stubs
set caps {}
foreach c $rowcaps {
    lassign $c name top bottom
    lappend caps [list [list $name] $top $bottom B]
}

proc capunits {name} {
    global size
    lassign $size($name) kind side length units
    set area [expr {$side * $side / $units}]
    set unit [r3 [expr {sqrt($area)}]]
    set insts {}
    for {set i 1} {$i <= $units} {incr i} {
        set inst [expr {$units == 1 ? $name : "${name}_$i"}]
        gen $inst cmim $unit 0 1
        lappend insts $inst
    }
    return $insts
}
# every unit below the row carries its plate to VSS, so they sit in one line from the left
set lowcaps {}
set x 2.0
foreach {name top} {CVR VREF CNX NX CBT BT CB1 B1 CB2 B2 CB3 B3 CB4 B4} {
    foreach inst [capunits $name] {
        place $inst $x -300
        set x [expr {[lindex [bbox $inst] 2] + 1.5}]
        lappend lowcaps [list [list $inst] $top VSS A]
    }
}
set highcaps {}
foreach k {1 2 3 4} {
    set insts [capunits CPG$k]
    foreach inst $insts {place $inst [lindex $stagex [expr {$k - 1}]] 0}
    lappend highcaps [list $insts VDD P$k B]
}

# landing x: the top plate strip anywhere over the plate, the bottom tongue on either side
proc freex {ch candidates} {
    global stubs
    foreach x $candidates {
        set ok 1
        foreach s $stubs {
            if {[lindex $s 1] ne $ch} continue
            if {abs([lindex $s 2] - $x) < 1.3} {set ok 0; break}
        }
        if {$ok} {return $x}
    }
    error "no free landing in channel $ch among $candidates"
}
# rail jumpers to the supply tracks, every few um where channel A is free
proc jumpers {} {
    global groups stubs railmid
    foreach g $groups {
        lassign $g type x1 x2
        set last -1e9
        for {set x [expr {$x1 - 0.1}]} {$x <= $x2 + 0.1} {set x [expr {$x + 0.5}]} {
            if {$x - $last < 3.0} continue
            set ok 1
            foreach s $stubs {
                if {[lindex $s 1] eq "A" && abs([lindex $s 2] - $x) < 1.8} {set ok 0; break}
            }
            if {!$ok} continue
            set new [list [net_of_rail $type] A [r3 $x] $railmid jumper]
            lappend added $new
            set last $x
        }
    }
    lappend stubs {*}$added
}

set caplandings {}
foreach c [concat $caps $lowcaps $highcaps] {
    lassign $c insts top bottom ch
    set b [bbox [lindex $insts 0]]
    lassign $b x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set half [expr {($x2 - $x1) / 2.0}]
    set cand {}
    for {set d 0} {$d < $half - 1.8} {set d [expr {$d + 0.2}]} {
        lappend cand [r3 [expr {$xc + $d}]] [r3 [expr {$xc - $d}]]
    }
    set xt [freex $ch $cand]
    stub $top $ch $xt cap metal6
    set xb [r3 [expr {$x2 - 0.5}]]
    set cand {}
    for {set x [expr {$x2 - 0.7}]} {$x > $x1 + 0.7} {set x [expr {$x - 0.2}]} {
        if {abs($x - $xt) > 1.6} {lappend cand [r3 $x]}
    }
    set xj [freex $ch $cand]
    stub $bottom $ch $xj cap metal5
    lappend caplandings [list $insts $xt $xb $xj $top $bottom $ch]
}

jumpers

# =============================================================================================
# Channel tracks
# =============================================================================================

set xmax $rowend
foreach c [concat $lowcaps $highcaps] {
    foreach inst [lindex $c 0] {set xmax [expr {max($xmax, [lindex [bbox $inst] 2])}]}
}
set xl -2.0
set xr [r3 [expr {$xmax + 2.0}]]
set spans [dict create A {VSS VDD} B {VDD}]

# supplies and the AC grounds behind R1-R4 get wide tracks and via arrays
set widenets {VSS VDD B1 B2 B3 B4 BT}

foreach ch {A B} {
    set ext [dict create]
    foreach net [dict get $spans $ch] {dict set ext $net [list $xl $xr]}
    if {$ch eq "B"} {dict set ext PBIAS {0.0 3.0}}
    foreach s $stubs {
        lassign $s net c x
        if {$c ne $ch} continue
        if {[dict exists $ext $net]} {
            lassign [dict get $ext $net] a b
            dict set ext $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set ext $net [list $x $x]
        }
    }
    # first fit, supplies first, then from the left
    set order [dict get $spans $ch]
    foreach net [lsort -command {apply {{a b} {
        upvar ext ext
        expr {[lindex [dict get $ext $a] 0] < [lindex [dict get $ext $b] 0] ? -1 : 1}
    }}} [dict keys $ext]] {
        if {$net ni $order} {lappend order $net}
    }
    set used {}
    foreach net $order {
        lassign [dict get $ext $net] a b
        set t 0
        while 1 {
            set ok 1
            foreach u $used {
                lassign $u tt ua ub
                if {$tt == $t && $a < $ub + 1.2 && $b > $ua - 1.2} {set ok 0; break}
            }
            if {$ok} break
            incr t
        }
        lappend used [list $t $a $b]
        set track($ch,$net) [list $t $a $b]
        set w [expr {$net in $widenets ? ($ch eq "A" && $net in {VDD VSS} ? 2.4 : 1.2) : 0.4}]
        if {![info exists tw($ch,$t)] || $tw($ch,$t) < $w} {set tw($ch,$t) $w}
    }
    set ntracks($ch) [expr {[tcl::mathfunc::max {*}[lmap u $used {lindex $u 0}]] + 1}]
}

set baseB [r3 [expr {$rowtop + 0.8}]]
set baseA [r3 [expr {$railbot - 0.8}]]
proc trackw {ch t} {
    global tw
    return $tw($ch,$t)
}
proc halfw {ch net} {
    global track
    return [expr {[trackw $ch [lindex $track($ch,$net) 0]] / 2.0}]
}
proc trackoff {ch t} {
    global pitch
    set d 0.0
    for {set i 0} {$i < $t} {incr i} {set d [expr {$d + [trackw $ch $i] + $pitch - 0.4}]}
    return [expr {$d + [trackw $ch $t] / 2.0}]
}
proc tracky {ch net} {
    global track baseA baseB
    set t [lindex $track($ch,$net) 0]
    if {$ch eq "B"} {
        return [r3 [expr {$baseB + [trackoff B $t]}]]
    }
    return [r3 [expr {$baseA - [trackoff A $t]}]]
}
set hightop [r3 [expr {$baseB + [trackoff B [expr {$ntracks(B) - 1}]] + 0.2 + $margin}]]
set lowtop [r3 [expr {$baseA - [trackoff A [expr {$ntracks(A) - 1}]] - 0.2 - $margin}]]

# cap rows: the units of one cap stack away from the channel
foreach c $lowcaps {
    set y $lowtop
    foreach inst [lindex $c 0] {
        set b [bbox $inst]
        set h [expr {[lindex $b 3] - [lindex $b 1]}]
        place $inst [lindex $b 0] [r3 [expr {$y - $h}]]
        set y [expr {$y - $h - 1.5}]
    }
}
foreach c $highcaps {
    set y $hightop
    foreach inst [lindex $c 0] {
        set b [bbox $inst]
        set h [expr {[lindex $b 3] - [lindex $b 1]}]
        place $inst [lindex $b 0] $y
        set y [expr {$y + $h + 1.5}]
    }
}

# =============================================================================================
# Wiring
# =============================================================================================

foreach key [array names track] {
    lassign [split $key ,] ch net
    lassign $track($key) t a b
    set y [tracky $ch $net]
    set h [expr {[trackw $ch $t] / 2.0}]
    rect metal3 [expr {$a - 0.3}] [expr {$y - $h}] [expr {$b + 0.3}] [expr {$y + $h}]

    # the supplies below the row also on Metal1 and Metal2, which no stub uses there
    if {$ch eq "A" && $net in {VDD VSS}} {
        foreach layer {metal1 metal2} {
            rect $layer [expr {$a - 0.3}] [expr {$y - $h}] [expr {$b + 0.3}] [expr {$y + $h}]
        }
        foreach cut {via1 via2} {
            rect $cut [expr {$a - 0.1}] [expr {$y - $h + 0.2}] [expr {$b + 0.1}] [expr {$y + $h - 0.2}]
        }
    }
}

foreach s $stubs {
    lassign $s net ch x y layer
    set yt [tracky $ch $net]
    switch $layer {
        metal4 {
            rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
            if {$net in $widenets} {
                set v [expr {[halfw $ch $net] - 0.15}]
                rect via3 [expr {$x - 0.1}] [expr {$yt - $v}] [expr {$x + 0.1}] [expr {$yt + $v}]
                rect metal4 [expr {$x - 0.2}] [expr {$yt - $v - 0.1}] [expr {$x + 0.2}] [expr {$yt + $v + 0.1}]
            } else {
                stack $x $yt 3 4
            }
        }
        metal2 {
            rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yt
            stack $x $yt 2 3
        }
        jumper {
            rect metal4 [expr {$x - 0.7}] $y [expr {$x + 0.7}] $yt
            rect metal1 [expr {$x - 0.7}] [expr {$y - 0.75}] [expr {$x + 0.7}] [expr {$y + 0.75}]
            foreach {cut metal} {via1 metal2 via2 metal3 via3 metal4} {
                rect $cut [expr {$x - 0.55}] [expr {$y - 0.55}] [expr {$x + 0.55}] [expr {$y + 0.55}]
                rect $metal [expr {$x - 0.7}] [expr {$y - 0.75}] [expr {$x + 0.7}] [expr {$y + 0.75}]
            }
            rect via3 [expr {$x - 0.55}] [expr {$yt - 0.55}] [expr {$x + 0.55}] [expr {$yt + 0.55}]
            rect metal4 [expr {$x - 0.7}] [expr {$yt - 0.75}] [expr {$x + 0.7}] [expr {$yt + 0.75}]
        }
    }
}

foreach c $caplandings {
    lassign $c insts xt xb xj top bottom ch
    set far [lindex $insts end]
    set b [bbox $far]
    set yc [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    set y [tracky $ch $top]
    set dy [expr {$y > $yc ? 1.0 : -1.0}]
    rect metal6 [expr {$xt - 1.0}] $yc [expr {$xt + 1.0}] [expr {$y + $dy}]
    square via5 $xt $y 0.31
    bigstack $xt $y [halfw $ch $top] 5
    set y [tracky $ch $bottom]
    set dy [expr {$y > $yc ? 0.7 : -0.7}]
    rect metal5 [expr {$xb - 0.5}] $yc [expr {$xb + 0.5}] [expr {$y + $dy}]
    rect metal5 [expr {$xj - 0.7}] [expr {$y - 0.7}] [expr {$xb + 0.5}] [expr {$y + 0.7}]
    bigstack $xj $y [halfw $ch $bottom] 5
}

# the two VDD tracks joined at both ends
foreach x [list [expr {$xl + 0.5}] [expr {$xr - 0.5}]] {
    set ya [tracky A VDD]
    set yb [tracky B VDD]
    rect metal4 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
    stack $x $ya 3 4
    stack $x $yb 3 4
}

# =============================================================================================
# Ports and probed nets
# =============================================================================================

set ports {IMP VCON SH VDD VSS NBIAS PBIAS}
set probes {G1 G2 G3 G4 D1 D2 D3 D4 PG PX NX ST BT}
foreach net [concat $ports $probes] {
    set ch [expr {[info exists track(B,$net)] ? "B" : "A"}]
    if {$net in {VDD VSS}} {set ch A}
    lassign $track($ch,$net) t a b
    set y [tracky $ch $net]

    # supply ports in the middle of their tracks, the others at the left end
    if {$net in {VDD VSS}} {set a [r3 [expr {($a + $b) / 2.0}]]}
    box [expr {$a - 0.3}]um [expr {$y - 0.2}]um [expr {$a + 0.1}]um [expr {$y + 0.2}]um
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
