drc off
snap internal
load joisar_bootstrap
box values 0 0 0 0

source layout/wiring.tcl

# Metal1 between facing terminals of neighbouring devices.
proc jumper {net x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    claim m1 $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Layers and half heights that join two gate pads on one level.
proc bridge {x1 x2 y layers} {
    foreach {layer half} $layers {
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
}

# Via2 from a channel track to metal3 above it.
proc drop {ch net x} {
    global level pins
    set y $level($ch,$net)
    lappend pins($ch,$net) $x
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {net x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    claim m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# MIM capacitor from the kit's generator with the top left corner of its
# metal3 plate at (x, y), the plate claimed on net.
proc mim {name w l x y net} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {$y - $l / 2.0 - 0.2}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $cx]um [grid $cy]um
    identify $name
    claim m3 $net $x [expr {$y - $l - 0.4}] [expr {$x + $w + 1.86}] $y
    return [list $cx $cy]
}

# FLOORPLAN
# The timing logic (M1 to M8) is on the left, the boost devices on the
# right, and the two MIM capacitors in a column beside them. The boot well
# devices sit low in the PMOS row, level with the gate pad of M1, so that
# their gate and boot wiring is short, and boot has a channel of its own
# above them. The gate node stays in C2, because M11 and M14 are turned
# over so that their drains face it.
set c1 {vdda {sample_b sample_delayed discharge control}}
set c2 {sample_b {sample_delayed gate} sample discharge}
set c3 {{sample_delayed discharge vdda vin control} {vtop bottom} vssa sample_b}

set bottom [channel C1 0 $c1]
set yp [expr {$bottom - 0.25 - 1.4}]
set yb [expr {$yp - 1.19}]
channel CB [expr {$yb + 0.21 + 0.25 + 0.44}] {boot}
set bottom [channel C2 [expr {$yp - 1.4 - 0.435 - 0.25}] $c2]
set yn [expr {$bottom - 0.25 - 1.35}]
set bottom [channel C3 [expr {$yn - 0.75 - 0.25}] $c3]

# TIMING LOGIC
# Each PMOS stands over the NMOS of its inverter or gate, so the risers of
# sample_b, sample_delayed and discharge run straight. M5 and M6 share the
# stack diffusion.
tap n 0.45 $yp C1 vdda
fet M1 pfet 2.8 0.25 1 1.4 $yp bottom C1 C2 {sample_b vdda} sample
fet M3 pfet 0.42 0.5 1 2.705 $yp bottom C1 C2 {vdda sample_delayed} sample_b
fet M5 pfet 0.84 0.5 1 4.135 $yp bottom C1 C2 {vdda -} sample
fet M6 pfet 0.84 0.5 1 4.925 $yp bottom C1 C2 {- discharge} sample_delayed
rect nwell 0 [expr {$yp - 1.9}] 5.645 [expr {$yp + 1.71}]

tap p 0.45 $yn C3 vssa
fet M2 nfet 0.84 0.15 1 1.4 $yn top C3 C2 {sample_b vssa} sample
fet M4 nfet 0.42 0.15 1 2.45 $yn top C3 C2 {vssa sample_delayed} sample_b
fet M7 nfet 0.42 0.15 1 3.5 $yn top C3 C2 {vssa discharge} sample
fet M8 nfet 0.42 0.15 1 4.925 $yn top C3 C2 {discharge vssa} sample_delayed
tap p 6.1 $yn C3 vssa

# BOOT WELL
# M9, M11 and M12 have their body on boot, in a well of their own 1.27 um
# from the vdda well. M11 reaches the well tap in metal1. M9 and M12 share
# the boot diffusion, and their gate pads are joined in metal1.
tap n 7.3 $yb CB boot
fet M11 pfet 0.42 0.5 1 8.395 $yb top C2 C1 {- gate} control
jumper boot 7.3 $tx(M11,0) $yb
fet M9 pfet 0.42 0.5 1 9.825 $yb bottom CB C2 {- -} -
fet M12 pfet 0.42 0.5 1 10.615 $yb bottom CB C2 {boot -} -
stub C1 vdda $tx(M9,0) [expr {$yb + 0.11}]
stub C1 control $tx(M12,1) [expr {$yb + 0.11}]
bridge 9.825 10.615 $pad(M9) {m1 0.115}
stub C2 gate 9.84 $pad(M9)
rect nwell 6.915 [expr {$yb - 0.72}] 11.335 [expr {$yb + 0.72}]

# SWITCH
# M14 is raised to the top of the row, so its pad clears C3. M16 and M17
# share the vin diffusion, so vin carries one junction as vtop does, and
# their gate pads overlap and are joined in poly and local interconnect.
# They sit at the foot of the row to keep the parallel vin and vtop stubs
# short.
fet M15 nfet 1.5 0.15 1 7.52 $yn top C3 C2 {vssa -} sample_b
fet M14 nfet 1.5 0.15 1 8.57 [expr {$yn + 0.6}] bottom C2 C3 {- gate} vdda
jumper cascode $tx(M15,1) $tx(M14,0) [expr {$yn + 0.3}]
set y [expr {$yn - 0.54}]
fet M16 nfet 0.42 0.15 1 9.62 $y top C3 C2 {vtop vin} -
fet M17 nfet 0.42 0.15 1 10.06 $y top C3 C2 {- bottom} -
bridge 9.62 10.06 $pad(M16) {poly 0.165 li 0.085 m1 0.115}
stub C2 gate 9.84 $pad(M16)
fet M13 nfet 0.84 0.15 1 11.39 $yn top C3 C2 {bottom control} sample
fet M10 nfet 0.42 0.15 1 12.44 $yn top C3 C2 {bottom vssa} discharge
tap p 13.36 $yn C3 vssa

# CAPACITORS
# C1 takes the top of the column, its top plate on boot. C2 sits 1.2 um
# below C1 and 1.5 um in from the column's edge, because capm.11 keeps
# unrelated metal3, here the C1 plate and the bottom riser, 1.34 um from
# its capm.
set edge 13.6
lassign [mim C1 7.0 7.0 $edge 0 bottom] c1x c1y
lassign [mim C2 3.2 3.2 [expr {$edge + 1.5}] [expr {-7.4 - 1.2}] sample_b] c2x c2y

# Boot reaches the top plate by a metal4 strap from an island left of the
# plate.
set x 12.1
set y $level(CB,boot)
drop CB boot $x
via3 boot $x $y
rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$c1x - 3.7}] [expr {$y + 0.2}]

# The bottom riser joins C3 to the lower left corner of the C1 plate.
set x [expr {$edge + 0.165}]
set y $level(C3,bottom)
drop C3 bottom $x
rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] -7.1
claim m3 bottom [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] -7.1

# sample_b lands on the right margin of the C2 plate, clear of its capm.
drop C3 sample_b [expr {$c2x + 1.4}]

# RISERS
foreach {net x stops} {
    sample_b 0.75 {C1 C2 C3}  sample_delayed 2.3 {C1 C2 C3}  discharge 5.0 {C1 C2 C3}
    vdda 5.9 {C1 C3}  control 11.3 {C1 C3}
} {
    riser $net $x $stops
}

# The control riser continues down to a strap on the C2 top plate.
set x 11.3
set y [expr {$c2y + 1.0}]
rect m3 [expr {$x - 0.165}] $y [expr {$x + 0.165}] $level(C3,control)
claim m3 control [expr {$x - 0.165}] $y [expr {$x + 0.165}] $level(C3,control)
via3 control $x $y
rect m4 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$c2x - 1.8}] [expr {$y + 0.2}]

tracks

# LABELS
set index 0
foreach {net ch} {vin C3 vtop C3 sample C2 vdda C1 vssa C3} {
    set x [lindex $pins($ch,$net) 0]
    set y $level($ch,$net)
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c metal2
    port make [incr index]
}
foreach {net ch} {gate C2 boot CB bottom C3 control C1} {
    set x [lindex $pins($ch,$net) 0]
    box values [grid $x]um [grid $level($ch,$net)]um [grid $x]um [grid $level($ch,$net)]um
    label $net c metal2
}

write_gds joisar_bootstrap
