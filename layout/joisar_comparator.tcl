drc off
snap internal
load joisar_comparator
box values 0 0 0 0

source layout/wiring.tcl

# The left half carries the Di+ side and the right half mirrors it about x = 0.

proc mirror {net} {
    foreach {a b} {lp ln lpb lnb setp setn sb sa outn outp} {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    if {[regsub {_p(\d?)$} $net {_n\1} other]} {return $other}
    if {[regsub {_n(\d?)$} $net {_p\1} other]} {return $other}
    return $net
}

# A device at -x and its mirror image at +x.
proc pair {left right model w l nf x y gate sdch gch nets gatenet} {
    fet $left $model $w $l $nf [expr {-$x}] $y $gate $sdch $gch $nets $gatenet
    set flipped {}
    foreach net [lreverse $nets] {lappend flipped [mirror $net]}
    fet $right $model $w $l $nf $x $y $gate $sdch $gch $flipped [mirror $gatenet] 1
}

# FLOORPLAN
# Levels are listed from the top of each channel. In C2 a vssa shield lies on
# each side of the lp and ln pair, away from the clock tracks. In C3 the tail
# track is the lowest, so the input-row stubs to it cross no Di track, and in
# C4 a short shield keeps the input gate tracks off the Di tracks.
set c1 {vdda {ctl_p3 ctl_n3 ctl_half_p ctl_half_n} {ctl_p2 ctl_n2} {ctl_p1 ctl_n1} {ctl_p0 ctl_n0}
    {outn outp} {sb sa} {setp setn} {lpb lnb} {lp ln} vt2 clkb clki {di_p di_n}}
set c2 {{trim_p3 trim_n3 half_p half_n} {trim_p2 trim_n2} {trim_p1 trim_n1} {trim_p0 trim_n0}
    clk {} clkb {} clki vssa lp ln vssa.2 {lpb lnb} {setp setn} outp outn}
set c3 {clkb clki {lpb lnb} {setp setn} {outn outp} {ctl_p3 ctl_n3 ctl_half_p ctl_half_n}
    {ctl_p2 ctl_n2} {ctl_p1 ctl_n1} {ctl_p0 ctl_n0} vssa {} {lp ln} {} {di_p di_n.r} {di_n di_p.r} {} tail}
set c4 {vssa inp inn vssa.2 {di_p di_n}}
set c5 {{ctl_p3 ctl_n3} {} {di_p di_n}}
set c6 {{ctl_p2 ctl_n2} {ctl_p1 ctl_n1} {ctl_p0 ctl_n0} {ctl_half_p ctl_half_n}}

set bottom [channel C1 0 $c1]
set yp [expr {$bottom - 0.25 - 2.0}]
set bottom [channel C2 [expr {$yp - 2.435 - 0.25}] $c2]
set yn [expr {$bottom - 0.25 - 0.89}]
set bottom [channel C3 [expr {$yn - 0.5 - 0.25}] $c3]
set yi [expr {$bottom - 0.25 - 1.75}]
set bottom [channel C4 [expr {$yi - 1.75 - 0.39 - 0.25}] $c4]
set ya [expr {$bottom - 0.25 - 0.6}]
set bottom [channel C5 [expr {$ya - 0.21 - 0.25}] $c5]
set yb [expr {$bottom - 0.25 - 0.6}]
set bottom [channel C6 [expr {$yb - 0.21 - 0.25}] $c6]

# LATCH ROWS
# Columns from the axis outwards: PMOS above, NMOS below, gates facing C2.
# An eighth field moves the NMOS device along the row. M9 moves in by half
# the finger pitch of M7, so that their gate stubs meet and its source stub
# meets the dummy's in C3. M13 and M17 have their sources outwards for the
# same reason, to meet the stubs of M11 and of the input-row tap.
set columns {
    {M7 M8 3 0.4 2 {vt2 lp vt2} ln}    {M9 M10 1 0.15 1 {lp vssa} ln -0.345}
    {M4 M5 0.42 0.15 1 {vdda di_p} clki} {}
    {M14 M16 0.84 0.25 1 {vdda lpb} lp} {M13 M15 1 0.15 1 {lpb vssa} lp}
    {M18 M24 2 0.25 1 {vdda setp} lpb}  {M17 M19 0.84 0.15 1 {setp vssa} lpb}
    {M34 M30 2.5 0.25 1 {sb vdda} setp} {M36 M32 1 0.15 1 {vssa outn} setp}
    {M35 M31 2.5 0.25 1 {outn sb} outp} {M37 M33 1 0.15 1 {outn vssa} outp}
    {M40 M48 0.42 0.25 1 {ctl_p3 vdda} trim_p3} {M41 M49 0.42 0.15 1 {ctl_p3 vssa} trim_p3}
    {M42 M50 0.42 0.25 1 {ctl_p2 vdda} trim_p2} {M43 M51 0.42 0.15 1 {ctl_p2 vssa} trim_p2}
    {M44 M52 0.42 0.25 1 {ctl_p1 vdda} trim_p1} {M45 M53 0.42 0.15 1 {ctl_p1 vssa} trim_p1}
    {M46 M54 0.42 0.25 1 {ctl_p0 vdda} trim_p0} {M47 M55 0.42 0.15 1 {ctl_p0 vssa} trim_p0}
    {M56 M58 0.42 0.25 1 {ctl_half_p vdda} half_p} {M57 M59 0.42 0.15 1 {ctl_half_p vssa} half_p}
}
set gap 0.45

# Axis and clock buffer. The latch tail M6, the tail switch M3 and the clock
# buffer are split in mirrored halves, so that every clock net reaches both
# halves of the latch alike. M20 is too narrow to split and sits on the axis
# of the NMOS row, whose taps move out to the third column. The generator
# staggers the gate contacts of short multi-finger devices, hence halves
# rather than fingers.
set column [width 1.5 0.25 1]
set x [expr {$column / 2.0 + 0.6}]
tap n 0 $yp C1 vdda
fet M20 nfet 1 0.15 1 0 $yn top C3 C2 {clkb vssa} clk
pair M6a M6b pfet 3 0.25 1 $x $yp bottom C1 C2 {vt2 vdda} clkb
pair M3a M3b nfet 0.8 0.15 1 $x $yn top C3 C2 {vssa tail} clki
set x [expr {$x + $column + $gap}]
pair M21a M21b pfet 0.42 0.25 1 $x $yp bottom C1 C2 {vdda clkb} clk
pair M22a M22b nfet 0.5 0.15 1 $x $yn top C3 C2 {vssa clki} clkb
set x [expr {$x + $column + $gap}]
pair M23a M23b pfet 1 0.25 1 $x $yp bottom C1 C2 {vdda clki} clkb
foreach side {-1 1} {tap p [expr {$side * $x}] $yn C3 vssa}
set edge [expr {$x + $column / 2.0}]

foreach {up down} $columns {
    set span [width {*}[lrange $up 2 4]]
    if {$down ne ""} {set span [expr {max($span, [width {*}[lrange $down 2 4]])}]}
    set x [expr {$edge + $gap + $span / 2.0}]
    pair {*}[lrange $up 0 1] pfet {*}[lrange $up 2 4] $x $yp bottom C1 C2 {*}[lrange $up 5 6]
    if {$down ne ""} {
        set shift [lindex $down 7]
        if {$shift eq ""} {set shift 0}
        pair {*}[lrange $down 0 1] nfet {*}[lrange $down 2 4] [expr {$x + $shift}] $yn top C3 C2 \
            {*}[lrange $down 5 6]
    }
    set edge [expr {$x + $span / 2.0}]
}
set rowedge [expr {$edge + 0.8}]
foreach side {-1 1} {
    tap n [expr {$side * $rowedge}] $yp C1 vdda
    tap p [expr {$side * $rowedge}] $yn C3 vssa
}
rect nwell [expr {-$rowedge - 0.5}] [expr {$yp - 2.75}] [expr {$rowedge + 0.5}] [expr {$yp + 2.3}]

# INPUT ROW
# Common-centroid pair M1 M2 M2 M1 with a dummy at each end, then the
# second-stage inputs M11 and M12.
set step [expr {[width 3.5 1.2 1] + 0.4}]
fet M2a nfet 3.5 1.2 1 [expr {-0.5 * $step}] $yi bottom C3 C4 {di_n tail} inn
fet M2b nfet 3.5 1.2 1 [expr {0.5 * $step}] $yi bottom C3 C4 {tail di_n.r} inn
fet M1a nfet 3.5 1.2 1 [expr {-1.5 * $step}] $yi bottom C3 C4 {tail di_p} inp
fet M1b nfet 3.5 1.2 1 [expr {1.5 * $step}] $yi bottom C3 C4 {di_p.r tail} inp
pair MDa MDb nfet 3.5 1.2 1 [expr {2.5 * $step}] $yi bottom C3 C4 {vssa vssa} vssa
# The gap puts the gate stubs of M11 between those of the trim units below.
set x [expr {2.5 * $step + [width 3.5 1.2 1] / 2.0 + 0.5 + [width 3 0.75 2] / 2.0}]
pair M11 M12 nfet 3 0.75 2 $x $yi bottom C3 C4 {lp vssa lp} di_p
set x [expr {$x + [width 3 0.75 2] / 2.0 + 0.8}]
foreach side {-1 1} {tap p [expr {$side * $x}] $yi C3 vssa}

# TRIM BANKS
# Identical units of W = 0.42 um, L = 0.3 um with source and drain on one
# control node: eight for bit 3 in the first row, then 4, 2 and 1.
set unit 1.15
set bits {3 3 3 3 3 3 3 3 2 2 2 2 1 1 0}
for {set k 0} {$k < 15} {incr k} {
    set bit [lindex $bits $k]
    set row [expr {$k < 8 ? $k : $k - 8}]
    set x [expr {1.2 + $row * $unit}]
    set y [expr {$k < 8 ? $ya : $yb}]
    set ch [expr {$k < 8 ? "C5" : "C6"}]
    set gch [expr {$k < 8 ? "C4" : "C5"}]
    pair M[expr {100 + $k}] M[expr {115 + $k}] nfet 0.42 0.3 1 $x $y top $ch $gch \
        [list ctl_p$bit ctl_p$bit] di_p
}
set x [expr {1.2 + 8 * $unit}]
foreach side {-1 1} {tap p [expr {$side * $x}] $ya C4 vssa}

# HALF UNITS
# The trim search's half units take the free place at the end of the second
# row, beside the bank units and turned as they are. L = 0.16 um gives half a
# unit's step, because the effective channel length is shorter than drawn.
pair M130 M131 nfet 0.42 0.16 1 [expr {1.2 + 7 * $unit}] $yb top C6 C5 {ctl_half_p ctl_half_p} di_p

# RISERS
riser clkb 0 {C1 C2 C3}
# Metal3 columns on the left, mirrored on the right. The Di risers stand over
# M4 and M5 and the dummies, clear of the clock buffer and at least a micron
# from any other riser, because every femtofarad on Di cuts the trim step.
# The vssa risers tie the shields in C2 and C4.
foreach side {-1 1} {
    foreach {net x stops} {
        clki 0.9 {C1 C2 C3}  vssa 3.575 {C2 C3 C4}  vssa.2 3.575 {C2 C4}  lp 4.6 {C1 C2 C3}
        di_p 6.79 {C1 C4 C5}  lpb 8.69 {C1 C2 C3}  setp 9.79 {C1 C2 C3}
        outn 11.52 {C1 C2 C3}  ctl_p3 12.37 {C1 C3 C5}  ctl_p2 13.07 {C1 C3 C6}
        ctl_p1 13.77 {C1 C3 C6}  ctl_p0 14.47 {C1 C3 C6}  ctl_half_p 15.17 {C1 C3 C6}
    } {
        if {$side > 0} {set net [mirror $net]}
        riser $net [expr {$side * $x}] $stops
    }
}
# Both Di risers land on the upper Di level of C3.
riser di_p -6.79 {C3}
riser di_n.r 6.79 {C3}

# DI CROSSOVER
# The Di tracks in C3 swap levels on the axis, so each sees the same
# neighbours over the same length. di_p steps down in metal1, di_n steps up
# in metal3.
set upper $level(C3,di_p)
set lower $level(C3,di_n)
rect m1 -0.13 [expr {$lower - 0.18}] 0.13 [expr {$upper + 0.18}]
foreach y [list $upper $lower] {rect via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]}
claim m1 di_p -0.13 [expr {$lower - 0.18}] 0.13 [expr {$upper + 0.18}]
lappend pins(C3,di_p) 0
lappend pins(C3,di_p.r) 0
set d 0.6
foreach {x1 y1 x2 y2} [list -$d $lower -$d $upper -$d $upper $d $upper] {
    rect m3 [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    claim m3 di_n [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
}
rect via2 [expr {-$d - 0.14}] [expr {$lower - 0.14}] [expr {-$d + 0.14}] [expr {$lower + 0.14}]
rect via2 [expr {$d - 0.14}] [expr {$upper - 0.14}] [expr {$d + 0.14}] [expr {$upper + 0.14}]
lappend pins(C3,di_n) -$d
lappend pins(C3,di_n.r) $d

# Mirrored spans for the Di pieces, and shields as long as the tracks they
# guard.
set outer [expr {abs($tx(M1a,1))}]
lappend pins(C3,di_n) -$outer
lappend pins(C3,di_p.r) $outer
foreach net {vssa vssa.2} {lappend pins(C2,$net) -8.39 8.39}
tracks

# LABELS
set ports {inp inn clk outp outn trim_p3 trim_p2 trim_p1 trim_p0 trim_n3 trim_n2
    trim_n1 trim_n0 half_p half_n vdda vssa}
set probes {C3 di_p C3 di_n C2 lp C2 ln C3 tail C2 clki C2 clkb}
set index 0
foreach net $ports {
    foreach ch {C4 C2 C1 C3} {
        if {[info exists pins($ch,$net)]} break
    }
    set x [lindex $pins($ch,$net) 0]
    set y $level($ch,$net)
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c metal2
    port make [incr index]
}
foreach {ch net} $probes {
    set x [lindex $pins($ch,$net) 0]
    box values [grid $x]um [grid $level($ch,$net)]um [grid $x]um [grid $level($ch,$net)]um
    label $net c metal2
}

write_gds joisar_comparator
