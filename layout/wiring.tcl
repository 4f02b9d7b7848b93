# Devices come from the kit's generators with their terminals on metal1. Every
# terminal drops a metal1 stub to a metal2 track in the channel beside its row,
# and metal3 risers join the channels.

set pitch 0.44 ;# track pitch
set space(m1) 0.14
set space(m2) 0.14
set space(m3) 0.30
set claims {}
set clashes 0

# GEOMETRY HELPERS
proc grid {v} {expr {round($v * 200.0) / 200.0}}

# A suffix after a dot names a second track of the same net.
proc base {net} {lindex [split $net .] 0}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Record metal and stop at the end on a short or a spacing error.
proc claim {layer net x1 y1 x2 y2} {
    global claims space clashes
    set net [base $net]
    set s $space($layer)
    foreach c $claims {
        lassign $c l n a b c2 d
        if {$l ne $layer} continue
        if {$x1 >= $c2 + $s || $a >= $x2 + $s || $y1 >= $d + $s || $b >= $y2 + $s} continue
        if {$n eq $net && $x1 <= $c2 && $a <= $x2 && $y1 <= $d && $b <= $y2} continue
        puts stderr "clash on $layer: $net and $n at ([grid $x1], [grid $y1])"
        incr clashes
    }
    lappend claims [list $layer $net $x1 $y1 $x2 $y2]
}

# CHANNELS
# Each level holds one track, shared by nets whose spans do not overlap.
proc channel {name ytop levels} {
    global level pitch
    set y [expr {$ytop - $pitch / 2.0}]
    foreach nets $levels {
        foreach net $nets {set level($name,$net) $y}
        set y [expr {$y - $pitch}]
    }
    return [expr {$y + $pitch / 2.0}]
}

proc stub {ch net x y0} {
    global level pins
    set y $level($ch,$net)
    set top [expr {max($y0, $y + 0.18)}]
    set bottom [expr {min($y0, $y - 0.18)}]
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    claim m1 $net [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    lappend pins($ch,$net) $x
}

proc riser {net x stops} {
    global level pins
    set ys {}
    foreach ch $stops {
        set y $level($ch,$net)
        lappend ys $y
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        lappend pins($ch,$net) $x
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.165}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
    rect m3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
    claim m3 $net [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2
}

proc tracks {} {
    global level pins
    foreach key [lsort [array names pins]] {
        set xs $pins($key)
        set y $level($key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
        claim m2 [lindex [split $key ,] 1] $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    }
}

# DEVICES
# One transistor from the kit's generator, its gate centre at (x, y). Terminal
# nets run west to east, and gate is "top" or "bottom". A net of "-" gets no
# stub, and the gate pads' level is kept in pad(name).
proc fet {name model w l nf x y gate sdch gch nets gatenet {flip 0}} {
    global cells tx pad
    set key "$model $w $l $nf $gate"
    if {![info exists cells($key)]} {
        set top [expr {$gate eq "top"}]
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__${model}_01v8 \
            w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]]
    }
    set p [expr {$l + 0.29}]
    set side [expr {$gate eq "top" ? 1 : -1}]
    set padoffset [expr {$model eq "pfet" ? 0.32 : 0.275}]

    # The generator centres the bounding box, so a device with one gate
    # contact sits off its origin by half the contact's overhang.
    set shift [expr {$side * ($padoffset + 0.035) / 2.0}]
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent [grid $x]um [grid [expr {$y + $shift}]]um
    if {$flip} {sideways}
    identify $name
    for {set k 0} {$k <= $nf} {incr k} {
        set tx($name,$k) [expr {$x + ($k - $nf / 2.0) * $p}]
        if {[lindex $nets $k] ne "-"} {
            stub $sdch [lindex $nets $k] $tx($name,$k) [expr {$y - $side * ($w / 2.0 - 0.1)}]
        }
    }
    set pad($name) [expr {$y + $side * ($w / 2.0 + $padoffset)}]
    if {$gatenet eq "-"} return
    for {set k 0} {$k < $nf} {incr k} {
        stub $gch $gatenet [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}] $pad($name)
    }
}

proc width {w l nf} {expr {$nf * ($l + 0.29) + 0.29}}
# Substrate or well tap with one contact, tied by a stub.
proc tap {kind x y ch net} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    stub $ch $net $x $y
}


# OUTPUT
# No GDS is written while any metal clashes.
proc write_gds {cell} {
    global clashes
    if {$clashes > 0} {
        puts stderr "$clashes clashes, no GDS written"
        exit 1
    }
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    puts "written build/layout/$cell.gds"
    quit -noprompt
}
