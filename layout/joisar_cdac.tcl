drc off
snap internal
load joisar_cdac
box values 0 0 0 0

source layout/wiring.tcl
set space(m4) 0.30

# UNIT ARRAY
# Core units from west to east, north row first, with a ring of dummies
# around them. Groups 3 and 2 are point symmetric about the array centre,
# group 1 is a diagonal pair in the middle, and the LSB unit and the fixed
# vcm unit make the other diagonal pair.
set core {
    {3 2 3 3}
    {3 1 0 2}
    {2 F 1 3}
    {3 3 2 3}
}
set bottom {3 bottom3 2 bottom2 1 bottom1 0 bottom0 F vcm}
set names {3 {C1 C2 C3 C4 C5 C6 C7 C8} 2 {C9 C10 C11 C12} 1 {C13 C14} 0 C15 F C16}

# Generated unit about its MIM centre
set plate 2.865 ;# metal3 plate edge
set reach 4.325 ;# far end of the bottom-plate contact's metal3
set strip 4.305 ;# far end of its metal4
set spine 0.25 ;# half width of the top-plate contact's metal4
set gap 1.2 ;# between plates
set lanegap 3.4 ;# between the contacts of a column pair

# Columns pair up with their bottom-plate contacts facing a shared lane, so
# a top plate faces another top plate or a dummy. Columns 1 and 3 and the
# west dummies are flipped.
set rowpitch [expr {2 * $plate + $gap}]
set inner [expr {$rowpitch / 2.0}]
set outer [expr {$inner + 2 * $reach + $lanegap}]
set edge [expr {$outer + $rowpitch}]
set xc [list -1 -$edge 0 -$outer 1 -$inner 2 $inner 3 $outer 4 $edge]
set flipped {-1 1 0 0 1 1 2 0 3 1 4 0}
set lanecentre [expr {($outer + $inner) / 2.0}]
proc yc {row} {global rowpitch; expr {($row - 1.5) * $rowpitch}}

# The top-plate contact is a tenth of the plate wide, so little metal4 lies
# over the bottom plate. The north dummies have theirs beside their
# bottom-plate contact, so a spine can pass over them.
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 5.33 l 5.33 nx 1 ny 1 ccov 10]
set sideunit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 5.33 l 5.33 nx 1 ny 1 ccov -10]
set sidecontact [expr {$plate - 0.4 - $spine}]

# The generator centres the bounding box, which puts the MIM off the
# cell's origin by half the contact's reach.
proc mim {name column row {cell ""}} {
    global unit xc flipped plate reach
    if {$cell eq ""} {set cell $unit}
    set x [dict get $xc $column]
    set shift [expr {([dict get $flipped $column] ? -0.5 : 0.5) * ($reach - $plate)}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid [expr {$x + $shift}]]um [grid [yc $row]]um
    if {[dict get $flipped $column]} {sideways}
    identify $name
}

# Extent of a unit's metal3 from west to east.
proc span {column} {
    global xc flipped plate reach
    set x [dict get $xc $column]
    if {[dict get $flipped $column]} {
        return [list [expr {$x - $reach}] [expr {$x + $plate}]]
    }
    return [list [expr {$x - $plate}] [expr {$x + $reach}]]
}

set taken {}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set group [lindex $core [expr {3 - $row}] $column]
        set members [dict get $names $group]
        set index [llength [lsearch -all $taken $group]]
        mim [lindex $members $index] $column $row
        lappend taken $group
    }
}
set ring {}
for {set column -1} {$column <= 4} {incr column} {
    lappend ring [list $column -1] [list $column 4]
}
for {set row 0} {$row < 4} {incr row} {
    lappend ring [list -1 $row] [list 4 $row]
}
set index 0
foreach place $ring {
    if {[lindex $place 1] == 4} {
        mim CD[incr index] {*}$place $sideunit
    } else {
        mim CD[incr index] {*}$place
    }
}

# BOTTOM-PLATE LANES
# Each lane carries metal2 tracks down to the switches. Every core unit
# reaches its own track with a metal3 finger from its contact side, above
# the centre for units that face east and below it for those that face west.
# Metal3 that is no plate keeps 1.34 um from every MIM (capm.11), so the
# tracks change to metal3 well below the ring.
set ringfoot [expr {[yc -1] - $plate}]
set lanefoot [expr {$ringfoot - 1.45}]
set lanes [list -$lanecentre {bottom3 bottom2 bottom1 vcm} $lanecentre {bottom0 bottom1 bottom2 bottom3}]
foreach {centre nets} $lanes {
    set index 0
    foreach net $nets {
        set lane($net,$centre) [expr {$centre + ($index - 1.5) * 0.7}]
        incr index
    }
}
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        set net [dict get $bottom [lindex $core [expr {3 - $row}] $column]]
        set x [dict get $xc $column]
        set centre [expr {$column < 2 ? -$lanecentre : $lanecentre}]
        set track $lane($net,$centre)
        if {[dict get $flipped $column]} {
            set x1 [expr {$x - $reach + 0.05}]
            set x2 [expr {$track - 0.2}]
            set y [expr {[yc $row] - 1.6}]
        } else {
            set x1 [expr {$x + $reach - 0.05}]
            set x2 [expr {$track + 0.2}]
            set y [expr {[yc $row] + 1.6}]
        }
        rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        claim m3 $net $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect via2 [expr {$track - 0.14}] [expr {$y - 0.14}] [expr {$track + 0.14}] [expr {$y + 0.14}]
        if {![info exists head($net,$centre)] || $y > $head($net,$centre)} {
            set head($net,$centre) $y
        }
    }
}
foreach key [array names head] {
    lassign [split $key ,] net centre
    set track $lane($key)
    set y1 [expr {$lanefoot - 0.3}]
    set y2 [expr {$head($key) + 0.3}]
    rect m2 [expr {$track - 0.15}] $y1 [expr {$track + 0.15}] $y2
    claim m2 $net [expr {$track - 0.15}] $y1 [expr {$track + 0.15}] $y2
}

# TOP PLATE
# A metal4 spine runs up each core column over the units' contacts. It stops
# half way across the gap below the first unit and crosses the north dummies
# at the minimum width to a bus outside the ring, so every unit sees the same
# crossings and only dummies lie beside the bus.
set ysouth [expr {[yc 0] - $rowpitch / 2.0 - 0.25}]
set ynorth [expr {[yc 4] - $plate}]
set ybus [expr {[yc 4] + $plate + 1.2}]
foreach column {0 1 2 3} {
    set x [dict get $xc $column]
    rect m4 [expr {$x - $spine}] $ysouth [expr {$x + $spine}] $ynorth
    claim m4 top [expr {$x - $spine}] $ysouth [expr {$x + $spine}] $ynorth
    rect m4 [expr {$x - 0.15}] $ynorth [expr {$x + 0.15}] $ybus
    claim m4 top [expr {$x - 0.15}] $ynorth [expr {$x + 0.15}] $ybus
}
set x [expr {[dict get $xc 3] + $spine}]
rect m4 -$x [expr {$ybus - 0.15}] $x [expr {$ybus + 0.15}]
claim m4 top -$x [expr {$ybus - 0.15}] $x [expr {$ybus + 0.15}]

# DUMMY RING
# Every dummy's top plate is tied to its own bottom-plate contact, and the
# dummies' metal3 joins into one ring on vssa, with a metal3 tie from its
# south side to the switches.
foreach place $ring {
    lassign $place column row
    set x [dict get $xc $column]
    set y [yc $row]
    set side [expr {[dict get $flipped $column] ? -1 : 1}]
    set start [expr {$row == 4 ? $x + $side * $sidecontact : $x}]
    rect m4 $start [expr {$y - 0.25}] [expr {$x + $side * $strip}] [expr {$y + 0.25}]
}
proc bridge {a b} {
    global plate
    lassign $a ca ra
    lassign $b cb rb
    lassign [span $ca] xa1 xa2
    lassign [span $cb] xb1 xb2
    if {$ra == $rb} {
        set y [yc $ra]
        rect m3 $xa2 [expr {$y - $plate}] $xb1 [expr {$y + $plate}]
    } else {
        rect m3 [expr {max($xa1, $xb1)}] [expr {[yc $ra] + $plate}] \
            [expr {min($xa2, $xb2)}] [expr {[yc $rb] - $plate}]
    }
}
for {set column -1} {$column < 4} {incr column} {
    bridge [list $column -1] [list [expr {$column + 1}] -1]
    bridge [list $column 4] [list [expr {$column + 1}] 4]
}
foreach column {-1 4} {
    for {set row -1} {$row < 4} {incr row} {
        bridge [list $column $row] [list $column [expr {$row + 1}]]
    }
}

# SWITCH AREA
# Channels from the array down: bottom plates and references, the switch
# row, switch gates, PMOS terminals, the PMOS row, logic inputs, the NMOS
# row and NMOS terminals. The switches hang from a common top edge, so every
# group reaches the reference tracks with stubs of the same length. The
# empty level at the top of CP keeps the switch gate stubs clear of the PMOS
# stubs that come up from below.
set ca {vssa bottom3 bottom2 bottom1 bottom0 vrefp vcm vrefn}
set cg {{on_refp3 on_cm3 on_refn3 on_refp2 on_cm2 on_refn2 on_refp1 on_cm1 on_refn1
    on_refp0 on_cm0 on_refn0}}
set cp {{} {stack3 stack2 stack1 stack0} {on_cm3 on_cm2 on_cm1 on_cm0}
    {on_refp3 on_refn3 on_refp2 on_refn2 on_refp1 on_refn1 on_refp0 on_refn0}
    {up_b3 dn_b3 up_b2 dn_b2 up_b1 dn_b1 up_b0 dn_b0} vdda}
set ci {{up3 dn3 up2 dn2 up1 dn1 up0 dn0} {up_b3 dn_b3 up_b2 dn_b2 up_b1 dn_b1 up_b0 dn_b0}}
set cn {{up_b3 dn_b3 up_b2 dn_b2 up_b1 dn_b1 up_b0 dn_b0}
    {on_refp3 on_cm3 on_refn3 on_refp2 on_cm2 on_refn2 on_refp1 on_cm1 on_refn1
        on_refp0 on_cm0 on_refn0} vssa}

set floor [channel CA [expr {$lanefoot - 0.5}] $ca]
set hang [expr {$floor - 0.25}]
set floor [channel CG [expr {$hang - 2.5 - 0.39 - 0.25}] $cg]
set floor [channel CP $floor $cp]
set yp [expr {$floor - 0.25 - 0.7}]
set floor [channel CI [expr {$yp - 1.135 - 0.25}] $ci]
set yn [expr {$floor - 0.25 - 0.6}]
set floor [channel CN [expr {$yn - 0.21 - 0.25}] $cn]

# Switch widths of each group for vrefp, vcm and vrefn.
set switches {3 {2.5 2.24 2.0} 2 {1.25 1.12 1.0} 1 {1.05 0.94 0.84} 0 {1.05 0.94 0.84}}
set blocks {3 -22.0 2 -11.0 1 0.0 0 11.0}

foreach {bit x0} $blocks {
    set base [expr {15 * (3 - $bit)}]
    set b bottom$bit

    # Bottom-plate switches
    foreach k {1 2 3} ref {vrefp vcm vrefn} gate {on_refp on_cm on_refn} offset {3.0 4.6 6.2} {
        set w [lindex [dict get $switches $bit] [expr {$k - 1}]]
        fet M[expr {$base + $k}] nfet $w 0.15 1 [expr {$x0 + $offset}] [expr {$hang - $w / 2.0}] bottom \
            CA CG [list $ref $b] $gate$bit
    }

    # Drivers, PMOS above NMOS
    foreach {column p n} {
        0.9 {M4 1.4 0.25 {vdda up_b} up} {M5 {vssa up_b} up}
        2.5 {M6 0.84 0.5 {vdda on_refp} up_b} {M7 {vssa on_refp} up_b}
        4.1 {M12 1.4 0.25 {vdda stack} up} {M14 {vssa on_cm} up}
        5.7 {M13 1.4 0.25 {stack on_cm} dn} {M15 {on_cm vssa} dn}
        7.3 {M10 0.84 0.5 {on_refn vdda} dn_b} {M11 {on_refn vssa} dn_b}
        8.9 {M8 1.4 0.25 {dn_b vdda} dn} {M9 {dn_b vssa} dn}
    } {
        set x [expr {$x0 + $column}]
        lassign $p name w l nets gate
        set nets [lmap net $nets {expr {$net in {vdda vssa} ? $net : "$net$bit"}}]
        fet M[expr {$base + [string range $name 1 end]}] pfet $w $l 1 $x $yp bottom CP CI $nets $gate$bit
        lassign $n name nets gate
        set nets [lmap net $nets {expr {$net in {vdda vssa} ? $net : "$net$bit"}}]
        fet M[expr {$base + [string range $name 1 end]}] nfet 0.42 0.15 1 $x $yn top CN CI $nets $gate$bit
    }

    # Local risers
    foreach {net offset stops} {
        up_b 1.7 {CP CI CN}  on_refp 3.3 {CG CP CN}  on_cm 4.9 {CG CP CN}
        on_refn 6.5 {CG CP CN}  dn_b 8.1 {CP CI CN}
    } {
        riser $net$bit [expr {$x0 + $offset}] $stops
    }

    # Taps at the west end of each block
    set x [expr {$x0 - 0.4}]
    tap p $x [expr {$hang - 1.0}] CA vssa
    tap n $x $yp CP vdda
    tap p $x $yn CN vssa
}
set x 21.2
tap p $x [expr {$hang - 1.0}] CA vssa
tap n $x $yp CP vdda
tap p $x $yn CN vssa

# The vssa risers keep clear of the lane risers in CA.
foreach x {-23.0 -12.0 -1.0 21.8} {riser vssa $x {CA CN}}
rect nwell -23.2 [expr {$yp - 1.95}] 22.4 [expr {$yp + 1.5}]

# Lane tracks step up to metal3 below the ring and drop to their own level.
foreach key [array names head] {
    lassign [split $key ,] net centre
    set track $lane($key)
    set y $level(CA,$net)
    foreach yvia [list $lanefoot $y] {
        rect via2 [expr {$track - 0.14}] [expr {$yvia - 0.14}] [expr {$track + 0.14}] [expr {$yvia + 0.14}]
    }
    rect m3 [expr {$track - 0.165}] [expr {$y - 0.165}] [expr {$track + 0.165}] [expr {$lanefoot + 0.25}]
    claim m3 $net [expr {$track - 0.165}] [expr {$y - 0.165}] [expr {$track + 0.165}] [expr {$lanefoot + 0.25}]
    lappend pins(CA,$net) $track
}

# Ring tie to vssa
set y $level(CA,vssa)
rect m3 -0.3 [expr {$y - 0.165}] 0.3 $ringfoot
claim m3 vssa -0.3 [expr {$y - 0.165}] 0.3 $ringfoot
rect via2 -0.14 [expr {$y - 0.14}] 0.14 [expr {$y + 0.14}]
lappend pins(CA,vssa) 0

tracks

# LABELS
box values [grid -0.15]um [grid [expr {$ybus - 0.15}]]um [grid 0.15]um [grid [expr {$ybus + 0.15}]]um
label top c metal4
port make 1
set index 1
foreach net {up3 up2 up1 up0 dn3 dn2 dn1 dn0 vrefp vrefn vcm vdda vssa} {
    foreach ch {CI CA CP CN} {
        if {[info exists pins($ch,$net)]} break
    }
    set x [lindex [lsort -real $pins($ch,$net)] 0]
    set y $level($ch,$net)
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c metal2
    port make [incr index]
}

write_gds joisar_cdac
