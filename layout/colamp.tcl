# hespix column amplifier with its capacitors, drawn from the sky130A device generators
# Run from the build folder; writes colamp.mag, the device cells and colamp.gds there.

source [file join [file dirname [info script]] draw.tcl]

# via stack from metal1 (or the lowest metal named) up to the highest one named
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via$level $x $y
    }
}

load colamp -force
cellname delete (UNNAMED)
units microns
snap internal
box values 0 0 0 0

# ---------------------------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------------------------
# Nine columns by five rows of 100 fF units: a ring of dummies around a 7 x 3 core that holds the
# sixteen input units (c) and the feedback unit (f) at its centre, with four inner dummies (d)
# placed symmetrically. The dummies directly above and below the feedback unit let its bottom plate
# (FB) leave the array beside dummies rather than beside the summing node. Both centroids sit at the
# centre of the array.
#
# Each unit carries its bottom plate (metal3) up to a metal4 strip on its right; its top plate is
# metal4. Input units join top plates (CIN) and bottom strips (INN) down their columns in metal4;
# metal5 buses across rows 1 and 3 join the columns, INN over the row and CIN in the gap below it,
# since a via4 can't sit on the top plate's contact. Every dummy has both plates on VSS and joins
# its ring neighbours in metal4.
set pitch_x 10.0
set pitch_y 9.0
set core {
    {c c c d c c c}
    {d c c f c c d}
    {c c c d c c c}
}

proc kind {row column} {
    global core
    if {$row == 0 || $row == 4 || $column == 0 || $column == 8} {
        return d
    }
    return [lindex $core [expr {3 - $row}] [expr {$column - 1}]]
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 9} {incr column} {
        set name [string map {c input f feedback d dummy} [kind $row $column]]_${row}_${column}
        device $name cap_mim_m3_1 [expr {$column * $pitch_x}] [expr {$row * $pitch_y}] w 6.92 l 6.92
    }
}

# shapes relative to a unit's lower-left corner
proc unit_rect {layer row column u1 v1 u2 v2} {
    global pitch_x pitch_y
    set x [expr {$column * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    rect $layer [expr {$x + $u1}] [expr {$y + $v1}] [expr {$x + $u2}] [expr {$y + $v2}]
}

for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 9} {incr column} {
        set here [kind $row $column]
        # dummy: top plate to its own bottom strip
        if {$here == "d"} {
            unit_rect metal4 $row $column 6.8 2.8 8.4 4.3
        }
        # same kind above: join top plates and bottom strips up the column
        if {$row < 4 && $here != "f" && [kind [expr {$row + 1}] $column] == $here} {
            unit_rect metal4 $row $column 2.5 6.8 4.8 9.5
            unit_rect metal4 $row $column 8.28 7.2 8.76 9.1
        }
        # dummy to the right: its bottom strip to the neighbour's top plate, except where FB leaves
        if {$column < 8 && $here == "d" && [kind $row [expr {$column + 1}]] == "d"
                && !($row == 4 && $column == 4)} {
            unit_rect metal4 $row $column 8.7 2.8 10.5 4.3
        }
        # input units in rows 1 and 3: vias up to the metal5 buses
        if {$here == "c" && ($row == 1 || $row == 3)} {
            unit_rect metal4 $row $column 2.9 -1.6 4.4 0.5
            unit_rect via4 $row $column 3.07 -1.48 4.25 -0.30
            unit_rect metal4 $row $column 7.58 4.41 8.76 5.59
            unit_rect via4 $row $column 7.58 4.41 8.76 5.59
        }
    }
}

# metal5 buses: CIN runs out to the left, INN spans the input columns
foreach row {1 3} {
    set y [expr {$row * $pitch_y}]
    rect metal5 -4.0 [expr {$y - 1.7}] 74.6 [expr {$y - 0.1}]
    rect metal5 17.3 [expr {$y + 4.2}] 79.0 [expr {$y + 5.8}]
}

# feedback unit: top plate to the summing node through its left neighbour's bottom strip
unit_rect metal4 2 3 8.28 2.8 10.6 4.3

# FB leaves up the gap right of the feedback column, beside the dummies above it
rect metal4 48.28 24.5 49.5 25.2
rect metal4 49.1 24.5 49.5 46.4

# INN leaves up over the dummies of the centre column
rect metal5 43.6 31.2 45.2 46.4

# CIN spine left of the array
rect metal5 -4.0 7.3 -2.4 50.5

# ---------------------------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------------------------
# Above the array: the input pair over its centre with the tail on its left and the AZ and VREF
# switches on its right, then the hold and load capacitors. Above them the folding sinks, the NMOS
# cascodes and, on the right, the PMOS load. Every MOS device keeps the tap ring of its generator
# (n-tap on VDD18, p-tap on VSS), with metal on its top and bottom sides only: metal on all four
# sides gives mcon errors at the corners. Separately drawn wells stay 1.75 um apart or more.
#
# Strip k of a device at x0 sits at x0 + 0.57 + (l + 0.29) k; metal2 runs up the strips, metal1
# joins the gate pads, metal3 runs across in the channels between device rows.
proc strip {x0 l k} {
    expr {$x0 + 0.57 + ($l + 0.29) * $k}
}

# TRACK switch, thick oxide, kept 10 um from the thin-oxide devices
device track nfet_g5v0d10v5 3.0 48.0 w 1 l 0.5 nf 1 viagt 100 viagb 100
# tail, twelve fingers in three rows
device tail pfet_01v8_lvt 15.8 47.5 w 2 l 4 nf 4 m 3 viagt 100 viagb 100
# input pair: one eight-finger device, wired A A B B B B A A
device pair pfet_01v8_lvt 36.66 47.5 w 20 l 1.5 nf 8 viagt 100 viagb 100
# auto-zero and reference switches
device az nfet_01v8 54.6 47.5 w 1 l 0.15 nf 1 viagt 100 viagb 100
device ref nfet_01v8 54.6 51.8 w 0.42 l 0.15 nf 1 viagt 100 viagb 100
# VREF hold and load capacitors
device chold cap_mim_m3_1 58.5 47.5 w 11.03 l 11.03
device cl cap_mim_m3_1 73.5 47.5 w 15.6 l 15.6
# folding sinks: one device of two rows of eight fingers, each row wired A B B A
device sinks nfet_01v8_lvt 26.66 72.5 w 1 l 4 nf 8 m 2 viagt 100 viagb 100
# NMOS cascodes, side by side in the same orientation
device cascode1 nfet_01v8 26.66 79.5 w 4 l 4 nf 4 viagt 100 viagb 100
device cascode2 nfet_01v8 46.96 79.5 w 4 l 4 nf 4 viagt 100 viagb 100
# PMOS load: the mirror pair as one four-finger device (fingers 0 and 1 xmtop1, 2 and 3 xmtop2),
# the cascode pair side by side above it
device top pfet_01v8_lvt 68.0 67.0 w 6 l 2 nf 4 viagt 100 viagb 100
device cascode_p1 pfet_01v8_lvt 67.5 78.0 w 6 l 1.5 nf 2 viagt 100 viagb 100
device cascode_p2 pfet_01v8_lvt 74.5 78.0 w 6 l 1.5 nf 2 viagt 100 viagb 100

# ---------------------------------------------------------------------------------------------
# TRACK switch: CIN from the spine on the left, COL below, gate above
# ---------------------------------------------------------------------------------------------
stack 3.67 49.465 1 4
hwire metal4 49.465 -3.2 3.92 0.5
via4 -3.2 49.465
via1 4.46 49.465
vwire metal2 4.46 46.3 49.465
via1 4.065 50.24 h
vwire metal2 4.065 50.24 52.5
# ring to the dummy ring of the array
stack 3.3 48.0 1 4
vwire metal4 3.3 42.8 48.25 0.4

# ---------------------------------------------------------------------------------------------
# Tail: VDD18 on strips 0, 2 and 4, TAIL on 1 and 3, VBP on the gate bars between the rows
# ---------------------------------------------------------------------------------------------
rect metal1 16.535 50.535 33.365 51.305
rect metal1 16.535 53.715 33.365 54.485
foreach k {0 1 2 3 4} {
    set x [strip 15.8 4 $k]
    foreach y {49.33 52.51 55.69} {
        via1 $x $y
    }
    if {$k % 2 == 0} {
        via1 $x 47.5
        vwire metal2 $x 46.67 55.85
    } else {
        vwire metal2 $x 49.17 59.13
    }
}
# VDD18 rail below, on to the pair's ring
hwire metal2 46.8 16.24 37.63
vwire metal2 37.5 46.67 47.5
via1 37.5 47.5
# TAIL across the pair
hwire metal2 59.0 20.53 51.68
# VBP out to the left
via1 18.5 50.92
via2 18.5 50.92
hwire metal3 50.92 12.5 18.75 0.33

# ---------------------------------------------------------------------------------------------
# Input pair: TAIL on strips 0, 2, 4, 6, 8; FOLDL (xmin1) on 1 and 7; FOLDR (xmin2) on 3 and 5
# ---------------------------------------------------------------------------------------------
foreach k {0 2 4 6 8} {
    via1 [strip 36.66 1.5 $k] 59.0
}
foreach k {1 3 5 7} {
    set x [strip 36.66 1.5 $k]
    via1 $x 61.5
    via1 $x 66.0
    if {$k == 1 || $k == 7} {
        vwire metal2 $x 61.34 69.9
        via2 $x 69.9
    } else {
        vwire metal2 $x 61.34 70.9
        via2 $x 70.9
    }
}
# INN on the bottom gate pads of fingers 2 to 5, straight down to the summing node's spine
rect metal1 40.975 47.895 47.805 48.125
via1 44.39 48.01
vwire metal2 44.39 45.19 48.01
stack 44.39 45.19 2 5
# and across to the AZ switch
hwire metal2 48.01 44.26 54.3
vwire metal2 54.17 47.88 48.73
hwire metal2 48.6 54.04 55.3
# INP on the top gate pads of fingers 0, 1, 6 and 7, joined in metal4 over the pair
rect metal1 37.395 68.535 40.645 68.765
rect metal1 48.135 68.535 51.385 68.765
stack 38.125 68.65 1 4
stack 50.655 68.65 1 4
hwire metal4 68.65 37.875 55.37 0.4

# ---------------------------------------------------------------------------------------------
# AZ and VREF switches
# ---------------------------------------------------------------------------------------------
# AZ switch: INN on strip 0, FB on strip 1; FB comes up from the array on the right
via1 55.17 48.6
via1 55.61 49.0 v h
hwire metal2 49.0 55.48 56.73
vwire metal2 56.6 46.07 49.13
hwire metal2 46.2 49.17 56.73
stack 49.3 46.2 2 4
# AZ gate, from the AZ switch's top pad to the VREF switch's bottom pad
via1 55.39 49.56 h v
via1 55.39 52.31 h v
# pads left without a via, widened to the metal1 minimum area
rect metal1 55.2 47.895 55.58 48.125
rect metal1 55.2 53.165 55.58 53.395
vwire metal2 55.39 49.56 52.31
# VREF switch: INP on strip 0 up to metal4, VREF on strip 1
stack 55.17 52.795 1 4
vwire metal4 55.17 52.6 68.85 0.4
# INP to the hold capacitor's top plate
hwire metal4 55.1 55.17 59.5 0.6
via1 55.61 52.795
hwire metal2 52.795 55.48 57.9
# both rings to VSS, below the hold capacitor
rect metal1 55.8 50.0 56.0 51.9
rect metal1 55.87 46.8 56.13 47.5
stack 56.0 46.95 1 4
# VSS rail in metal4 under both capacitors, to their bottom strips and the dummy ring
rect metal4 55.75 46.6 90.94 47.1
rect metal4 70.89 46.6 71.37 47.7
rect metal4 90.46 46.6 90.94 47.7
rect metal4 85.5 40.0 86.5 47.1

# ---------------------------------------------------------------------------------------------
# Folding sinks: VSS on even strips, FOLDL on 1 and 7 in both rows, FOLDR on 3 and 5
# ---------------------------------------------------------------------------------------------
rect metal1 27.395 74.445 61.385 75.215
foreach k {0 1 2 3 4 5 6 7 8} {
    set x [strip 26.66 4 $k]
    via1 $x 73.785
    via1 $x 75.875
    if {$k % 2 == 0} {
        via1 $x 72.5
        vwire metal2 $x 72.34 76.035
    } elseif {$k == 1 || $k == 7} {
        vwire metal2 $x 69.9 77.9
        via2 $x 69.9
        via2 $x 77.9
    } else {
        vwire metal2 $x 70.9 78.75
        via2 $x 70.9
        via2 $x 78.75
    }
}
# VBN out to the left
via1 29.375 74.83
via2 29.375 74.83
hwire metal3 74.83 23.0 29.625 0.33
# fold nodes between the input pair and the sinks
hwire metal3 69.9 31.27 57.51 0.33
hwire metal3 70.9 39.85 48.93 0.33
# ring to the VSS rail that comes up from the array
stack 29.4 72.5 1 4
rect metal4 28.7 40.0 29.5 72.75

# ---------------------------------------------------------------------------------------------
# NMOS cascodes: sources (FOLDL, FOLDR) on even strips down to the sinks, drains (MIRL, OUT_A)
# on odd strips up to the load
# ---------------------------------------------------------------------------------------------
hwire metal3 77.9 26.98 57.51 0.33
hwire metal3 78.75 39.85 64.94 0.33
foreach {x0 drain} {26.66 87.5 46.96 86.5} {
    rect metal1 [expr {$x0 + 0.735}] 79.895 [expr {$x0 + 17.565}] 80.125
    foreach k {0 1 2 3 4} {
        set x [strip $x0 4 $k]
        via1 $x 81.0
        via1 $x 83.5
        if {$k % 2 == 0} {
            if {$x0 < 40} {set y 77.9} else {set y 78.75}
            vwire metal2 $x $y 83.66
            via2 $x $y
        } else {
            vwire metal2 $x 80.84 $drain
            via2 $x $drain
        }
    }
    # VBNC on the bottom gate pads
    via1 [expr {$x0 + 2.715}] 80.01
    via2 [expr {$x0 + 2.715}] 80.01
}
hwire metal3 80.01 23.0 49.925 0.33
# p-tap rings of both cascodes to the sinks' ring
rect metal1 28.5 77.2 28.8 79.45
rect metal1 48.5 77.2 48.8 79.45

# ---------------------------------------------------------------------------------------------
# PMOS load
# ---------------------------------------------------------------------------------------------
# mirror pair: VDD18 on strips 0, 2, 4; TOPL on 1, TOPR on 3; MIRL on the top gate pads
foreach k {0 1 2 3 4} {
    set x [strip 68.0 2 $k]
    via1 $x 69.5
    via1 $x 72.5
    if {$k % 2 == 0} {
        via1 $x 67.0
        vwire metal2 $x 66.2 72.66
        via2 $x 66.2
    } else {
        vwire metal2 $x 69.34 76.43
    }
}
rect metal1 68.735 74.035 77.565 74.265
# VDD18 rail from the input pair's ring
hwire metal3 66.2 51.435 77.98 0.33
vwire metal3 51.6 66.2 69.16 0.33
via1 51.6 69.16 h
via2 51.6 69.16
# cascode pair: MIRL (left) and OUT_A (right) on strips 0 and 2, TOPL and TOPR on strip 1
foreach {x0 top_strip} {67.5 70.86 74.5 75.44} {
    foreach k {0 1 2} {
        set x [strip $x0 1.5 $k]
        via1 $x 80.0
        via1 $x 83.5
    }
    set x [strip $x0 1.5 1]
    vwire metal2 $x 76.17 83.66
    hwire metal2 76.3 [expr {min($x, $top_strip) - 0.13}] [expr {max($x, $top_strip) + 0.13}]
    # VBPC on the bottom gate pads
    rect metal1 [expr {$x0 + 0.735}] 78.395 [expr {$x0 + 3.985}] 78.625
    via1 [expr {$x0 + 3.26}] 78.51
    via2 [expr {$x0 + 3.26}] 78.51
}
hwire metal3 78.51 70.51 85.0 0.33
# MIRL: the left cascode's drains up to the channel, its right drain also down to the mirror gates
vwire metal2 68.07 79.84 87.5
vwire metal2 71.65 74.15 87.5
via2 68.07 87.5
via2 71.65 87.5
via1 71.65 74.15
# OUT_A: the right cascode's drains up to the channel
vwire metal2 75.07 79.84 86.5
vwire metal2 78.65 79.84 86.5
via2 75.07 86.5
via2 78.65 86.5
# n-tap rings of the cascode pair to the mirror pair's ring
rect metal1 69.0 74.6 69.3 78.0
rect metal1 77.2 74.6 77.5 78.0

# channel above the cascodes
hwire metal3 86.5 51.57 82.25 0.33
hwire metal3 87.5 31.27 71.9 0.33
# OUT_A down to the load capacitor's top plate
via3 82.0 86.5
rect metal4 81.5 62.9 82.5 86.75

# ---------------------------------------------------------------------------------------------
# Ports, in the schematic's order
# ---------------------------------------------------------------------------------------------
pin COL metal2 4.33 46.3 4.59 46.9
pin OUT_A metal4 81.5 64.0 82.5 65.0
pin FB metal2 56.47 47.3 56.73 47.9
pin AZ metal2 55.26 50.5 55.52 51.3
pin TRACK metal2 3.935 52.0 4.195 52.5
pin VREF metal2 57.3 52.665 57.9 52.925
pin VBP metal3 12.5 50.755 13.3 51.085
pin VBPC metal3 84.2 78.345 85.0 78.675
pin VBN metal3 23.0 74.665 23.8 74.995
pin VBNC metal3 23.0 79.845 23.8 80.175
pin VDD18 metal2 18.0 46.67 19.0 46.93
pin VSS metal4 28.7 60.0 29.5 61.0

select clear
writeall force
gds write colamp.gds
quit -noprompt
