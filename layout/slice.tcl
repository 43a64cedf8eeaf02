# ---------------------------------------------------------------------------
# slice.tcl  hand-drawn column slice layout for Magic
# ---------------------------------------------------------------------------
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl

# The slice is mirrored about x = 2.4 wherever side A (DL, XA, OUTN) and side
# B (DLB, XB, OUTP) meet, with side A on the left. VSS runs on a metal-3
# rail along the left edge and VDD along the right edge. Bands from the
# bottom: trim drivers and complements, the sense amplifier in its guard
# ring, the output latch, the write driver, the column mux and the
# precharge, whose bitlines leave at the top edge.

set width  4.8
set outdir build/layout

# device sizes (um), as in the leaf schematics
set w_input    2.0
set l_min      0.15
set w_unit     0.42
set l_unit     0.6
set w_tail     1.5
set w_latch_n  1.5
set w_latch_p  1.0
set w_reset    0.5
set w_hold     4.0
set l_hold     1.0
set w_drive_n  0.42
set w_inv_n    0.65
set w_inv_p    1.0

# band bases (um from the bottom edge)
set ring_base  20.145

# ---------------------------------------------------------------------------
# Drawing procedures
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# a rectangle, y from the current band's base
proc r {layer x1 y1 x2 y2} {
    global base
    box values [um [expr {min($x1, $x2)}]] [um [expr {$base + min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {$base + max($y1, $y2)}]]
    paint $layer
}

# one transistor: diffusion from x, y with w up, nf gates of length l, every
# source and drain contacted by a local-interconnect column
proc fet {kind x y w l nf} {
    set diff  [dict get {n ndiff p pdiff h pdiff} $kind]
    set gate  [dict get {n nfet p pfet h pfethvt} $kind]
    set cont  [dict get {n ndc p pdc h pdc} $kind]
    set pitch [expr {$l + 0.28}]
    set top   [expr {$y + $w}]
    r $diff $x $y [expr {$x + 0.25 + $nf * $pitch}] $top
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$x + 0.265 + $i * $pitch}]
        r poly $g [expr {$y - 0.13}] [expr {$g + $l}] [expr {$top + 0.13}]
        r $gate $g $y [expr {$g + $l}] $top
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set c [expr {$x + 0.04 + $i * $pitch}]
        r li $c [expr {$y - 0.02}] [expr {$c + 0.17}] [expr {$top + 0.02}]
        r $cont $c [expr {$y + 0.06}] [expr {$c + 0.17}] [expr {$top - 0.06}]
    }
}

# poly contact with its pad; the local interconnect runs along x or y
proc pc {x y {along y}} {
    r poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$along eq "x"} {
        r li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        r li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

# contacts and vias, each with its landing pads
proc mc {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc v1 {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc v2 {x y} {
    r metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    r metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc v3 {x y} {
    r metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    r metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc ct {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# local interconnect up to metal 1 and on to metal 2
proc up1 {x y} { mc $x $y; v1 $x $y }

# a substrate or well tap strip, y at its bottom, with its metal-1 strap
proc tap {kind x1 x2 y} {
    set diff [dict get {p psd n nsd} $kind]
    set cont [dict get {p psc n nsc} $kind]
    r $diff $x1 $y $x2 [expr {$y + 0.41}]
    r $cont [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y + 0.29}]
    r li [expr {$x1 + 0.04}] [expr {$y + 0.12}] [expr {$x2 - 0.04}] [expr {$y + 0.29}]
}

drc off
snap internal
load slice

# ---------------------------------------------------------------------------
# Trim drivers and complements
# ---------------------------------------------------------------------------
# Five tiers, one trim bit each, with N and P devices on shared vertical
# gates. In every tier side A's driver stands at the left edge and side B's
# mirrored at the right; the complement inverter of the bit sits beside
# side B's driver and shares its gate bar, and its output crosses to side
# A's gate on metal 1 along the tier's gate channel. Each driver output
# leaves on its own metal-2 track (bit 4 on metal 3) straight up into the
# ring, where the tracks land on the finger gates. Tiers alternate so that
# wells and taps are shared: bit 0 (with CAL's first inverter), bit 1 (with
# the inverter that drives the CAL finger), bit 3, bit 4, bit 2.

set base 0

# tap rows, their straps and ties to the rails, wells
tap n 0.18 4.62 0.18
tap p 0.14 1.0 3.43
tap p 2.35 4.66 3.43
tap n 0.18 4.62 6.68
tap p 0.14 4.66 10.93
tap n 0.18 4.62 15.845
foreach y {0.385 3.635 6.885 11.135 16.05} {
    r metal1 0.16 [expr {$y - 0.115}] 4.64 [expr {$y + 0.115}]
}
r mcon 0.35 0.30 4.45 0.47
r mcon 0.30 3.55 0.84 3.72
r mcon 2.55 3.55 4.50 3.72
r mcon 0.35 6.80 4.45 6.97
r mcon 0.30 11.05 4.50 11.22
r mcon 0.35 15.965 4.45 16.135
foreach y {0.385 6.885 16.05} { v1 4.50 $y; v2 4.50 $y }
foreach y {3.635 11.135} { v1 0.30 $y; v2 0.30 $y }
r nwell 0 0 4.8 2.06
r nwell 0 5.15 4.8 9.56
r nwell 0 12.65 4.8 18.72

# bit 0, with CAL's first inverter (P below, N above)
fet p 0.18 0.86 0.5 $l_min 1
fet n 0.18 2.74 $w_drive_n $l_min 1
fet p 1.13 0.86 0.42 $l_min 1
fet n 1.13 2.74 0.42 $l_min 1
fet h 2.99 0.86 $w_inv_p $l_min 1
fet n 2.99 2.51 $w_inv_n $l_min 1
fet p 3.94 0.86 0.5 $l_min 1
fet n 3.94 2.74 $w_drive_n $l_min 1
r poly 0.445 1.36 0.595 2.74
r poly 1.395 1.28 1.545 2.74
r poly 3.255 1.86 3.405 2.51
r poly 4.205 1.36 4.355 2.74
r poly 0.17 2.025 0.595 2.355
r poly 1.12 2.025 1.545 2.355
r poly 3.255 2.025 4.355 2.355
pc 0.305 2.19 x
pc 1.255 2.19 x
pc 3.545 2.19 x
r li 0.65 1.36 0.82 2.74
r li 1.60 1.28 1.77 2.74
r li 3.03 1.86 3.20 2.51
r li 3.98 1.36 4.15 2.74
foreach x {0.22 1.17 3.46 4.41} { r li $x 0.47 [expr {$x + 0.17}] 0.86 }
foreach x {0.22 3.46 4.41} { r li $x 3.16 [expr {$x + 0.17}] 3.55 }
r li 1.17 3.16 1.34 4.13
ct 1.255 3.635

# TB0 crosses on metal 2, over CAL's pad
foreach x {0.305 1.255 3.115 3.545} { mc $x 2.19 }
v1 0.305 2.19
v1 3.115 2.19
r metal2 0.305 2.12 3.115 2.26

# GA0, GB0 out
mc 0.735 2.95
mc 4.065 2.95
r metal1 0.59 2.79 2.09 3.11
r metal1 2.71 2.79 4.21 3.11
v1 1.96 2.95
v1 2.84 2.95

# bit 1, with the CAL finger's inverter (N below, P above); its gate pad
# sits in a gap of the tap row below, where CALB arrives
fet n 0.18 4.11 $w_drive_n $l_min 1
fet p 0.18 5.41 1.0 $l_min 1
fet n 1.13 4.11 0.42 $l_min 1
fet p 1.13 5.91 0.5 $l_min 1
fet n 2.99 4.11 $w_inv_n $l_min 1
fet h 2.99 5.41 $w_inv_p $l_min 1
fet n 3.94 4.11 $w_drive_n $l_min 1
fet p 3.94 5.41 1.0 $l_min 1
r poly 0.445 4.53 0.595 5.41
r poly 1.395 4.53 1.545 5.91
r poly 3.255 4.76 3.405 5.41
r poly 4.205 4.53 4.355 5.41
r poly 0.17 4.915 0.595 5.245
r poly 3.255 4.915 4.355 5.245
pc 0.305 5.08 x
pc 3.545 5.08 x
r poly 1.395 3.585 1.545 3.98
r poly 1.395 3.585 2.135 3.915
pc 2.0 3.75 x
r li 1.60 3.14 1.77 3.835
r li 1.60 3.665 2.165 3.835
r li 0.65 4.53 0.82 5.41
r li 1.60 4.53 1.77 5.91
r li 3.03 4.76 3.20 5.41
r li 3.98 4.53 4.15 5.41
foreach x {0.22 3.46 4.41} { r li $x 3.72 [expr {$x + 0.17}] 4.11 }
foreach x {0.22 1.17 3.46 4.41} { r li $x 6.41 [expr {$x + 0.17}] 6.80 }
foreach x {0.305 3.115 3.545} { mc $x 5.08 }
r metal1 0.16 4.965 3.26 5.195

# GA1, GB1, GC out
mc 0.735 5.9
v1 0.74 5.9
mc 4.065 5.9
v1 4.06 5.9
mc 1.685 6.16
r metal1 1.54 6.0 2.53 6.32
v1 2.40 6.16

# bit 3 (P below, N above)
fet p 0.18 7.36 2.0 $l_min 2
fet n 0.18 10.24 $w_drive_n $l_min 1
fet h 2.56 7.36 $w_inv_p $l_min 1
fet n 2.56 10.01 $w_inv_n $l_min 1
fet p 3.51 7.36 2.0 $l_min 2
fet n 3.94 10.24 $w_drive_n $l_min 1
r poly 0.445 9.36 0.595 10.24
r poly 0.875 9.36 1.025 9.855
r poly 2.825 8.36 2.975 10.01
r poly 3.775 9.36 3.925 9.855
r poly 4.205 9.36 4.355 10.24
r poly 0.17 9.525 1.025 9.855
r poly 2.825 9.525 4.355 9.855
pc 0.305 9.69 x
pc 3.115 9.69 x
r li 0.65 9.36 0.82 10.24
r li 2.60 8.36 2.77 10.01
r li 3.98 9.36 4.15 10.24
foreach x {0.22 1.08 3.03 3.55 4.41} { r li $x 6.97 [expr {$x + 0.17}] 7.36 }
foreach x {0.22 3.03 4.41} { r li $x 10.66 [expr {$x + 0.17}] 11.05 }
foreach x {0.305 2.685 3.115} { mc $x 9.69 }
r metal1 0.16 9.575 2.83 9.805

# GA3, GB3 out
mc 0.735 10.45
mc 4.065 10.45
r metal1 0.59 10.29 1.21 10.61
r metal1 3.59 10.29 4.21 10.61
v1 1.08 10.45
v1 3.72 10.45

# bit 4 (N below, P above), three fingers of 2.665 a side
fet n 0.18 11.61 $w_drive_n $l_min 1
fet p 0.18 12.91 2.665 $l_min 3
fet n 2.13 11.61 $w_inv_n $l_min 1
fet h 2.13 14.575 $w_inv_p $l_min 1
fet n 3.94 11.61 $w_drive_n $l_min 1
fet p 3.08 12.91 2.665 $l_min 3
r poly 0.445 12.03 0.595 12.91
r poly 0.875 12.415 1.025 12.91
r poly 1.305 12.415 1.455 12.91
r poly 2.395 12.26 2.545 14.575
r poly 3.345 12.415 3.495 12.91
r poly 3.775 12.415 3.925 12.91
r poly 4.205 12.03 4.355 12.91
r poly 0.17 12.415 1.455 12.745
r poly 2.395 12.415 4.355 12.745
pc 0.305 12.58 x
pc 2.685 12.58 x
r li 0.65 12.03 0.82 12.91
r li 2.17 12.26 2.34 14.575
r li 3.98 12.03 4.15 12.91
foreach x {0.22 2.60 4.41} { r li $x 11.22 [expr {$x + 0.17}] 11.61 }
foreach x {0.22 1.08 2.60 3.55 4.41} { r li $x 15.575 [expr {$x + 0.17}] 15.965 }
foreach x {0.305 2.255 2.685} { mc $x 12.58 }
r metal1 0.16 12.465 2.40 12.695

# GA4, GB4 out on metal 3
foreach x {0.735 1.595 3.205 4.065} { mc $x 14.2 }
r metal1 0.59 14.04 1.74 14.36
r metal1 3.06 14.04 4.21 14.36
foreach x {1.45 3.35} { v1 $x 14.2; v2 $x 14.2 }
r metal3 0.915 14.035 1.615 14.365
r metal3 3.185 14.035 3.885 14.365
r metal3 0.915 14.035 1.245 [expr {$ring_base - 0.5}]
r metal3 3.555 14.035 3.885 [expr {$ring_base - 0.5}]

# bit 2 (P below, N above)
fet p 0.18 16.525 2.0 $l_min 1
fet n 0.18 19.405 $w_drive_n $l_min 1
fet h 2.99 16.525 $w_inv_p $l_min 1
fet n 2.99 19.175 $w_inv_n $l_min 1
fet p 3.94 16.525 2.0 $l_min 1
fet n 3.94 19.405 $w_drive_n $l_min 1
r poly 0.445 18.525 0.595 19.405
r poly 3.255 17.525 3.405 19.175
r poly 4.205 18.525 4.355 19.405
r poly 0.17 18.69 0.595 19.02
r poly 3.255 18.69 4.355 19.02
pc 0.305 18.855 x
pc 3.545 18.855 x
r li 0.65 18.525 0.82 19.405
r li 3.03 17.525 3.20 19.175
r li 3.98 18.525 4.15 19.405
foreach x {0.22 3.46 4.41} { r li $x 16.135 [expr {$x + 0.17}] 16.525 }
foreach x {0.22 3.46 4.41} { r li $x 19.825 [expr {$x + 0.17}] [expr {$ring_base + 0.05}] }
foreach x {0.305 3.115 3.545} { mc $x 18.855 }
r metal1 0.16 18.74 3.26 18.97

# GA2, GB2 out
mc 0.735 19.615
mc 4.065 19.615
r metal1 0.27 19.455 0.88 19.775
r metal1 3.92 19.455 4.53 19.775
v1 0.40 19.615
v1 4.40 19.615

# output tracks up to the ring
set top [expr {$ring_base - 0.5}]
r metal2 0.33 19.615 0.47 $top
r metal2 0.67 5.9 0.81 $top
r metal2 1.01 10.45 1.15 $top
r metal2 1.89 2.95 2.03 $top
r metal2 2.33 6.16 2.47 $top
r metal2 2.77 2.95 2.91 $top
r metal2 3.65 10.45 3.79 $top
r metal2 3.99 5.9 4.13 $top
r metal2 4.33 19.615 4.47 $top

# ---------------------------------------------------------------------------
# Sense amplifier inside its guard ring
# ---------------------------------------------------------------------------
# From the bottom: trim fingers, tail, input pair, hold capacitors, latch.
# Everything is mirrored about x = 2.4 with side A on the left.

set base $ring_base

# guard ring
r psd 0 -0.05 4.8 0.24
r psd 0 34.0 4.8 34.29
r psd 0 -0.05 0.245 34.29
r psd 4.555 -0.05 4.8 34.29
r li 0.06 0.01 4.74 0.18
r li 0.06 34.06 4.74 34.23
r li 0.04 0.01 0.21 34.23
r li 4.59 0.01 4.76 34.23
r psc 0.5 0.01 4.3 0.18
r psc 0.5 34.06 4.3 34.23
r psc 0.04 0.5 0.21 33.8
r psc 4.59 0.5 4.76 33.8

# ---------------------------------------------------------------------------
# Trim fingers
# ---------------------------------------------------------------------------
# Sixteen rows of four 0.42/0.6 units, T XA T XB T from the left, so the
# units left of the centre are side A and the rest side B. The gates are
# vertical poly columns shared by the rows of one weight: g1 and g4 hold
# bit 4 in rows 1-8 and bit 3 in rows 9-16, g2 and g3 hold bit 4, then bit
# 2, bit 1, an empty slot (the calibration unit on side B) and bit 0.

set rows {13.04 12.35 11.66 10.97 10.28 9.59 8.90 8.21 7.32 6.63 5.94 5.25 4.03 3.34 2.12 0.90}
foreach y $rows {
    if {$y == 2.12} {
        r ndiff 0.515 $y 1.645 [expr {$y + $w_unit}]
        r ndiff 2.275 $y 4.285 [expr {$y + $w_unit}]
    } else {
        r ndiff 0.515 $y 4.285 [expr {$y + $w_unit}]
    }
    foreach c {0.555 1.435 2.315 3.195 4.075} {
        r li $c [expr {$y - 0.02}] [expr {$c + 0.17}] [expr {$y + $w_unit + 0.02}]
        r ndc $c [expr {$y + 0.06}] [expr {$c + 0.17}] [expr {$y + $w_unit - 0.06}]
        ct [expr {$c + 0.085}] [expr {$y + $w_unit / 2}]
    }
}

# gate columns, one segment per weight
foreach {x1 x2 segments} {
    0.78 1.38 {8.08 13.92  0.44 7.87}
    1.66 2.26 {8.08 13.92  4.79 7.87  2.88 4.58  0.44 1.45}
    2.54 3.14 {8.08 13.92  4.79 7.87  2.88 4.58  1.66 2.67  0.44 1.45}
    3.42 4.02 {8.08 13.92  0.44 7.87}
} {
    foreach {y1 y2} $segments {
        r poly $x1 $y1 $x2 $y2
    }
}
r poly 0.78 13.59 2.26 13.92
r poly 2.54 13.59 4.02 13.92
foreach y $rows {
    foreach {x1 x2} {0.78 1.38 1.66 2.26 2.54 3.14 3.42 4.02} {
        if {$y == 2.12 && $x1 == 1.66} continue
        r nfet $x1 $y $x2 [expr {$y + 0.42}]
    }
}

# XA and XB collect their rows on metal 1. The tail does so on metal 1
# only below the gate pads; above them it climbs on metal 2, so that XA
# and XB do not run beside it on one layer.
foreach x {1.52 3.28} {
    r metal1 [expr {$x - 0.115}] 0.965 [expr {$x + 0.115}] 13.605
}
foreach x {0.64 2.40 4.16} {
    r metal1 [expr {$x - 0.115}] 0.965 [expr {$x + 0.115}] 5.62
    r metal2 [expr {$x - 0.07}] 5.46 [expr {$x + 0.07}] 14.24
    foreach y {5.46 6.15 6.84 7.53 8.42 9.11 9.80 10.49 11.18 11.87 12.56 13.25} {
        v1 $x $y
    }
}
r metal1 2.285 14.08 2.515 15.845
r metal1 1.405 13.605 1.635 14.815
r metal1 3.165 13.605 3.395 14.815

# gate pads: bit 4 above row 1, bit 2, bit 1 and the calibration unit in
# their cut gaps, bit 3 and bit 0 below row 16
foreach {x y} {1.08 13.755  3.72 13.755  1.96 4.955  2.84 4.955  1.96 3.045  2.84 3.045
               2.84 1.825  1.08 0.605  1.96 0.605  2.84 0.605  3.72 0.605} {
    pc $x $y
    up1 $x $y
}
v2 1.08 13.755
v2 3.72 13.755

# trim lines from the drivers below; bit 4 on metal 3
r metal2 1.01 -0.5 1.15 0.605
r metal2 1.89 -0.5 2.03 0.605
r metal2 2.77 -0.5 2.91 0.605
r metal2 3.65 -0.5 3.79 0.605
r metal2 0.67 -0.5 0.81 3.115
r metal2 0.67 2.975 1.96 3.115
r metal2 0.33 -0.5 0.47 5.025
r metal2 0.33 4.885 1.96 5.025
r metal2 3.99 -0.5 4.13 3.115
r metal2 2.84 2.975 4.13 3.115
r metal2 4.33 -0.5 4.47 5.025
r metal2 2.84 4.885 4.47 5.025
r metal2 2.33 -0.5 2.47 1.07
r metal2 2.33 0.93 2.91 1.07
r metal2 2.77 0.93 2.91 1.825
r metal3 0.915 -0.5 1.245 13.92
r metal3 3.555 -0.5 3.885 13.92

# ---------------------------------------------------------------------------
# Tail
# ---------------------------------------------------------------------------
# The trim fingers' tail columns meet on a metal-2 bar; XA and XB step out
# to x = 0.64 and 4.16 to pass the pair.

v1 2.40 14.24
r metal2 0.51 14.08 4.29 14.40
r metal1 0.525 14.585 1.635 14.815
r metal1 3.165 14.585 4.275 14.815

# four short fingers keep the gates' ends away from the XA and XB crossing
# above; tail on the outer and middle columns, VSS between
fet n 1.415 15.41 [expr {$w_tail / 2}] $l_min 4
r poly 1.495 14.95 3.305 15.28
foreach x {1.455 2.315 3.175} { r li $x 16.18 [expr {$x + 0.17}] 16.89 }
foreach x {1.885 2.745} { r li $x 16.18 [expr {$x + 0.17}] 16.775 }
# SAE reaches the gate bar from both sides
foreach x {1.63 3.17} {
    pc $x 15.115 x
    up1 $x 15.115
    v2 $x 15.115
    r metal3 [expr {$x - 0.18}] 14.78 [expr {$x + 0.18}] 15.45
    v3 $x 15.115
}
r metal4 0 14.95 1.795 15.28
r metal4 3.005 14.95 4.80 15.28
mc 2.40 15.70

# tail sources to the VSS rail, and the ring beside them
up1 1.97 16.61
up1 2.83 16.61
r metal2 0.005 16.45 4.795 16.77
v2 0.30 16.61
mc 0.145 16.61
v1 0.145 16.61
mc 4.655 16.61
v1 4.655 16.61

# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------
# Two rows of six 2/0.15 fingers, T T XA T XB T T and its mirror, so A is
# left in the upper row and right in the lower one. The end fingers are
# dummies with gate, source and drain on the tail. The gates meet in the
# channel between the rows; DL crosses it on metal 3 and DLB on metal 2.

fet n 0.985 18.05 $w_input $l_min 6
fet n 0.985 21.45 $w_input $l_min 6

# tail: columns run through the channel, and meet the tail below
foreach x {1.025 1.455 2.315 3.175 3.605} {
    r li $x 16.89 [expr {$x + 0.17}] 23.47
}
foreach x {1.11 1.54 2.40 3.26 3.69} {
    up1 $x 17.07
}
r metal2 0.98 16.91 3.82 17.23

# lower row drains, crossed over to their sides: each runs half its way
# next to the tail bar, XB bridging on metal 2 where they cross
r li 2.745 17.845 2.915 18.07
r li 1.885 17.845 2.055 18.07
ct 2.83 17.93
ct 1.97 17.93
r metal1 2.53 17.815 2.975 18.045
r metal1 2.53 17.43 2.67 18.045
r metal1 0.525 17.43 2.67 17.66
r metal1 1.825 17.815 2.36 18.045
r metal1 2.81 17.43 4.275 17.66
foreach {x y} {2.20 17.93  2.97 17.545} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
r metal2 2.13 17.545 2.27 17.93
r metal2 2.13 17.475 3.04 17.615

# upper row drains
ct 1.97 23.15
ct 2.83 23.15
r metal1 0.525 23.035 2.115 23.265
r metal1 2.685 23.035 4.275 23.265

# gate bars in the channel
foreach x {1.68 2.11 2.54 2.97} {
    r poly $x 20.05 [expr {$x + 0.15}] 20.51
    r poly $x 20.99 [expr {$x + 0.15}] 21.45
}
r poly 1.68 20.18 2.26 20.51
r poly 2.54 20.18 3.12 20.51
r poly 1.68 20.99 2.26 21.32
r poly 2.54 20.99 3.12 21.32
foreach x {1.25 3.40} {
    r poly $x 20.05 [expr {$x + 0.15}] 21.45
}
foreach {x y} {1.97 21.155  2.83 21.155  1.97 20.345  2.83 20.345} {
    pc $x $y x
    up1 $x $y
}
pc 1.325 20.75 x
pc 3.475 20.75 x
r li 1.025 20.665 1.625 20.835
r li 3.175 20.665 3.775 20.835

# DL to the upper left and lower right gates, DLB to the other two
v2 1.97 21.155
v2 2.83 20.345
v2 2.83 21.155
r metal3 1.805 20.18 2.135 24.765
r metal3 1.805 20.18 2.995 20.51
r metal3 2.665 20.99 2.995 24.765
r metal2 2.76 20.68 2.90 21.155
r metal2 1.90 20.68 2.90 20.82
r metal2 1.90 20.345 2.04 20.82

# ---------------------------------------------------------------------------
# Hold capacitors
# ---------------------------------------------------------------------------

fet n 0.995 24.25 $w_hold $l_hold 2
r poly 1.26 23.79 2.26 24.25
r poly 2.54 23.79 3.54 24.25
pc 1.76 23.955
pc 3.04 23.955
ct 1.76 23.955
ct 3.04 23.955
r metal1 0.525 23.84 1.905 24.07
r metal1 2.895 23.84 4.275 24.07
foreach x {1.12 2.40 3.68} {
    ct $x 27.95
}
r metal1 0.975 27.835 3.825 28.065
v1 1.12 27.95
v1 3.68 27.95
r metal2 0.005 27.79 4.795 28.11
v2 0.30 27.95
mc 0.145 27.95
v1 0.145 27.95
mc 4.655 27.95
v1 4.655 27.95

# ---------------------------------------------------------------------------
# Latch
# ---------------------------------------------------------------------------
# Two inverters, NMOS below and PMOS above, on shared gate columns. Each
# gate steps outwards to a pad and crosses to the far output on metal 2.

fet n 1.41 28.75 $w_latch_n $l_min 1
fet n 2.71 28.75 $w_latch_n $l_min 1
fet p 1.41 31.35 $w_latch_p $l_min 1
fet p 2.71 31.35 $w_latch_p $l_min 1
r poly 1.675 30.25 1.825 31.35
r poly 2.975 30.25 3.125 31.35

ct 1.535 29.5
ct 3.265 29.5
r metal1 0.525 29.385 1.68 29.615
r metal1 3.12 29.385 4.275 29.615
foreach y {29.5 31.85 33.10} {
    ct 1.965 $y
    ct 2.835 $y
}

r poly 1.015 30.435 1.825 30.765
pc 1.15 30.60
up1 1.15 30.60
v1 2.835 30.60
r metal2 1.08 30.53 2.905 30.67
r poly 2.975 30.895 3.785 31.225
pc 3.65 31.06
up1 3.65 31.06
v1 1.965 31.06
r metal2 1.895 30.99 3.72 31.13

# reset devices, all gates on SAE
fet p 0.98 32.85 $w_reset $l_min 2
fet p 2.71 32.85 $w_reset $l_min 2
r poly 1.245 33.48 3.555 33.81
pc 2.40 33.645 x
up1 2.40 33.645
v2 2.40 33.645
r metal3 2.235 33.20 2.565 33.93
v3 2.40 33.645
r metal4 0 33.48 4.80 33.81

ct 1.105 33.10
ct 3.695 33.10
r metal1 0.525 32.985 1.25 33.215
r metal1 3.55 32.985 4.275 33.215
r li 1.45 32.37 1.62 32.83
r li 3.18 32.37 3.35 32.83

# supply of the PMOS and their well
up1 1.535 31.85
up1 3.265 31.85
r nsd 0.85 31.45 1.14 32.25
r nsc 0.91 31.57 1.08 32.13
r li 0.91 31.49 1.08 32.21
r li 0.91 31.765 1.62 31.935
r nsd 3.66 31.45 3.95 32.25
r nsc 3.72 31.57 3.89 32.13
r li 3.72 31.49 3.89 32.21
r li 3.18 31.765 3.89 31.935
r metal2 0.16 31.69 4.64 32.01
v2 4.50 31.85
r nwell 0.67 30.59 4.13 33.53

# XA and XB columns, outputs up to the output latch
r metal1 0.525 14.585 0.755 33.215
r metal1 4.045 14.585 4.275 33.215
r metal1 1.85 29.3 2.08 36.0
r metal1 2.72 29.3 2.95 36.0

# ring to VSS at its top corners
mc 0.145 34.145
v1 0.145 34.145
mc 4.655 34.145
v1 4.655 34.145
v2 0.30 34.145
r metal2 0.005 33.96 0.44 34.33
r metal2 4.36 33.96 4.795 34.33

# DL and DLB step in to the pair
r metal3 1.375 24.435 2.135 24.765
r metal3 2.665 24.435 3.425 24.765
r metal3 1.375 24.435 1.705 36.0
r metal3 3.095 24.435 3.425 36.0

# sense enable from its strap above the ring down both edges, clear of
# the data lines' crossing in the pair
set base 0
r metal4 0 [expr {$ring_base + 14.95}] 0.30 57.18
r metal4 4.50 [expr {$ring_base + 14.95}] 4.80 57.18
r metal4 0 56.88 4.8 57.18

# ---------------------------------------------------------------------------
# Output latch
# ---------------------------------------------------------------------------
# Two tiers above the ring. The lower one holds the input inverters, one on
# each latch output and mirrored, with the set and reset pull-downs beside
# them; the upper one the holding pair and the Q driver. QBL and QL climb
# between the tiers on metal 2.

# input inverters and pull-downs (N below, P above)
fet n 0.18 54.705 0.42 $l_min 1
fet p 0.18 56.355 1.0 $l_min 1
fet n 1.13 54.705 1.0 $l_min 1
fet n 2.99 54.705 1.0 $l_min 1
fet n 3.94 54.705 0.42 $l_min 1
fet p 3.94 56.355 1.0 $l_min 1
r poly 0.445 55.125 0.595 56.355
r poly 1.395 55.705 1.545 56.19
r poly 3.255 55.705 3.405 56.19
r poly 4.205 55.125 4.355 56.355
r poly 0.17 55.86 0.595 56.19
r poly 1.395 55.86 1.82 56.19
r poly 2.98 55.86 3.405 56.19
r poly 4.205 55.86 4.63 56.19
pc 0.305 56.025 x
pc 1.685 56.025 x
pc 3.115 56.025 x
pc 4.495 56.025 x
r li 0.65 55.125 0.82 56.355
r li 3.98 55.125 4.15 56.355
r li 0.65 55.94 1.85 56.11
r li 2.95 55.94 4.15 56.11
foreach x {0.22 1.60 3.03 4.41} { r li $x 54.375 [expr {$x + 0.17}] 54.705 }
foreach x {0.22 4.41} { r li $x 57.355 [expr {$x + 0.17}] 57.745 }

# OUTN and OUTP to the inverter gates, mirrored
mc 0.305 56.025
mc 4.495 56.025
r metal1 0.16 55.91 2.08 56.14
r metal1 2.72 55.91 4.64 56.14

# QBL and QL up
mc 1.255 55.2
mc 3.545 55.2
v1 1.255 55.2
v1 3.545 55.2
r metal2 1.185 55.2 1.325 57.07
r metal2 1.185 56.93 1.755 57.07
r metal2 1.615 56.93 1.755 58.515
r metal2 3.475 55.2 3.615 57.07
r metal2 3.045 56.93 3.615 57.07
r metal2 3.045 56.93 3.185 60.635

# n-well tap shared with the upper tier
tap n 0.18 4.62 57.625
r metal1 0.16 57.715 4.64 57.945
r mcon 0.35 57.745 4.45 57.915
v1 4.50 57.83
v2 4.50 57.83
r nwell 0 56.175 4.8 60.5

# holding pair and Q driver (P below, N above)
fet p 1.13 58.305 0.42 $l_min 1
fet n 1.13 61.535 0.42 $l_min 1
fet p 2.99 58.305 0.42 $l_min 1
fet n 2.99 61.535 0.42 $l_min 1
fet p 3.94 58.305 2.0 $l_min 1
fet n 3.94 60.955 1.0 $l_min 1
r poly 1.395 58.725 1.545 61.535
r poly 3.255 58.725 3.405 61.535
r poly 4.205 60.305 4.355 60.955
r poly 1.12 60.47 1.545 60.80
r poly 3.255 60.47 4.355 60.80
pc 1.255 60.635 x
pc 3.545 60.635 x
r li 1.60 58.725 1.77 61.535
r li 3.03 58.725 3.20 61.535
r li 4.41 60.305 4.58 60.955
foreach x {1.17 3.46 3.98} { r li $x 57.83 [expr {$x + 0.17}] 58.305 }
foreach x {1.17 3.46 3.98} { r li $x 61.955 [expr {$x + 0.17}] 62.345 }

# QBL to the holding inverter and the driver; QL back across on metal 2
mc 1.685 58.515
v1 1.685 58.515
mc 3.115 58.515
v1 3.115 58.515
mc 1.685 60.635
mc 3.545 60.635
r metal1 1.54 60.52 3.69 60.75
mc 1.255 60.635
v1 1.255 60.635
r metal2 1.255 60.565 3.185 60.705

# Q
mc 4.495 59.6

# ---------------------------------------------------------------------------
# Write driver
# ---------------------------------------------------------------------------
# Each data line is pulled through WREN then D or DB, the enable device on
# the data line, the two stacks mirrored.

tap p 0.14 4.66 62.225
r metal1 0.16 62.315 4.64 62.545
r mcon 0.30 62.345 4.50 62.515
v1 0.30 62.43
v2 0.30 62.43

fet n 0.18 62.905 2.0 $l_min 2
fet n 3.51 62.905 2.0 $l_min 2
r poly 0.445 65.035 0.595 65.205
r poly 0.875 65.035 3.925 65.37
r poly 4.205 65.035 4.355 65.205
pc 0.52 65.205 x
pc 2.40 65.205 x
pc 4.28 65.205 x
foreach x {0.22 4.41} { r li $x 62.515 [expr {$x + 0.17}] 62.905 }
foreach x {0.52 2.40 4.28} { mc $x 65.205 }
mc 1.165 64.3
mc 3.635 64.3
r metal1 1.02 64.14 1.67 64.46
r metal1 3.13 64.14 3.78 64.46
v1 1.54 64.3
v2 1.54 64.3
v1 3.26 64.3
v2 3.26 64.3

# data lines from the mux to the amplifier's inputs
r metal3 1.375 [expr {$ring_base + 35.0}] 1.705 65.33
r metal3 1.035 65.0 1.705 65.33
r metal3 1.035 65.0 1.365 67.565
r metal3 3.095 [expr {$ring_base + 35.0}] 3.425 65.33
r metal3 3.095 65.0 3.765 65.33
r metal3 3.435 65.0 3.765 67.565

# ---------------------------------------------------------------------------
# Column mux
# ---------------------------------------------------------------------------
# One row per select line: SEL_B gates the lower row (pair 0's NMOS, pair
# 1's PMOS) and SEL the upper row (pair 0's PMOS, pair 1's NMOS), each on
# one poly bar across the slice, so each select line meets both lines of a
# pair in the same way. The well steps across between the rows. Each
# column's two devices are mirrored about the column's centre, under their
# bitlines.

# lower row, SEL_B
fet n 0.34 66.045 1.0 $l_min 1
fet n 1.38 66.045 1.0 $l_min 1
fet p 2.74 66.045 1.0 $l_min 1
fet p 3.78 66.045 1.0 $l_min 1
r poly 0 65.66 4.8 65.83
foreach x {0.605 1.645 3.005 4.045} { r poly $x 65.83 [expr {$x + 0.15}] 65.915 }
foreach x {1.2 3.6} {
    pc $x 65.745 x
    mc $x 65.745
}

# upper row, SEL
fet p 0.34 68.565 1.0 $l_min 1
fet p 1.38 68.565 1.0 $l_min 1
fet n 2.74 68.565 1.0 $l_min 1
fet n 3.78 68.565 1.0 $l_min 1
r poly 0 69.81 4.8 69.98
foreach x {0.605 1.645 3.005 4.045} { r poly $x 69.695 [expr {$x + 0.15}] 69.81 }
foreach x {1.2 3.6} {
    pc $x 69.895 x
    mc $x 69.895
}

# drains and sources through both rows
foreach x {0.38 0.81 1.42 1.85 2.78 3.21 3.82 4.25} { r li $x 67.045 [expr {$x + 0.17}] 68.565 }
r nwell 2.4 65.865 4.8 68.225
r nwell 0 67.385 4.8 68.225
r nwell 0 67.385 2.4 69.905

# DL and DLB swap levels at the centre, so that each runs half its length
# beside either row; DLB hops over DL's jog on metal 2
mc 0.465 67.40
mc 4.335 67.40
mc 2.865 68.22
mc 1.935 68.22
r metal1 0.32 67.285 2.47 67.515
r metal1 2.33 67.285 2.47 68.335
r metal1 2.33 68.105 3.01 68.335
r metal1 2.61 67.285 4.48 67.515
r metal1 2.70 67.285 2.84 67.935
r metal1 1.96 67.675 2.10 68.335
r metal1 1.79 68.105 2.19 68.335
foreach x {2.03 2.77} {
    r via1 [expr {$x - 0.13}] 67.675 [expr {$x + 0.13}] 67.935
    r metal1 [expr {$x - 0.16}] 67.675 [expr {$x + 0.16}] 67.935
    r metal2 [expr {$x - 0.16}] 67.675 [expr {$x + 0.16}] 67.935
}
r metal2 1.87 67.735 2.93 67.875

v1 1.2 67.40
v2 1.2 67.40
v1 3.6 67.40
v2 3.6 67.40

# bitline drops
foreach {xc xv x3} {0.895 0.85 0.80  1.505 1.55 1.60  3.295 3.25 3.20  3.905 3.95 4.00} {
    mc $xc 69.0
    v1 $xv 69.0
    v2 $x3 69.0
}

# ---------------------------------------------------------------------------
# Precharge
# ---------------------------------------------------------------------------
# Pull-ups below, the equalizer above, PCH_B on one bar between them.

set base 70.40
fet p 0.645 0 1.0 $l_min 2
fet p 3.045 0 1.0 $l_min 2
fet p 0.86 1.65 0.84 $l_min 1
fet p 3.26 1.65 0.84 $l_min 1
foreach x {0.91 1.34 3.31 3.74} { r poly $x 1.13 [expr {$x + 0.15}] 1.245 }
foreach x {1.125 3.525} { r poly $x 1.415 [expr {$x + 0.15}] 1.52 }
r poly 0 1.165 4.8 1.495
foreach x {1.2 3.6} {
    pc $x 1.33 x
    mc $x 1.33
}
r nwell 0 -0.495 4.8 3.35

# bitlines to both devices, VDD strap to the rail
foreach {xc xv x3} {0.77 0.785 0.80  1.63 1.615 1.60  3.17 3.185 3.20  4.03 4.015 4.00} {
    mc $xc 0.235
    v1 $xv 0.235
    v2 $x3 0.235
}
foreach {xc xv x3} {0.985 0.85 0.80  1.415 1.55 1.60  3.385 3.25 3.20  3.815 3.95 4.00} {
    mc $xc 2.07
    v1 $xv 2.07
    v2 $x3 2.07
}
foreach x {1.2 3.6} { mc $x 0.735 }
r metal1 0.16 0.62 4.64 0.85
v1 2.40 0.735
v2 2.40 0.735
v1 4.635 0.735
v2 4.635 0.735

tap n 0.18 4.62 2.76
r metal1 0.16 2.85 4.64 3.08
r mcon 0.35 2.88 4.45 3.05
v1 4.635 2.965
v2 4.635 2.965

# bitlines to the top edge
set base 0
set height 73.75
foreach x {0.80 1.60 3.20 4.00} {
    r metal3 [expr {$x - 0.15}] 68.835 [expr {$x + 0.15}] $height
}

# VDD between the pairs mirrors the rails about each pair's centre
r metal3 2.07 65.5 2.73 $height

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------
# Full width up to the write driver, narrowed beside the bitlines.

r metal3 0 0 0.6 $ring_base
r metal3 4.2 0 4.8 $ring_base
r metal3 0 $ring_base 0.30 [expr {$ring_base + 34.29}]
r metal3 4.50 $ring_base 4.8 [expr {$ring_base + 34.29}]
r metal3 0 [expr {$ring_base + 34.29}] 0.6 65.5
r metal3 4.2 [expr {$ring_base + 34.29}] 4.8 65.5
r metal3 0 65.5 0.33 $height
r metal3 4.47 65.5 4.8 $height
# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set base 0
foreach {name layer x1 y1 x2 y2} [list \
    BL0   metal3 0.65  73.4   0.95  $height \
    BLB0  metal3 1.45  73.4   1.75  $height \
    BL1   metal3 3.05  73.4   3.35  $height \
    BLB1  metal3 3.85  73.4   4.15  $height \
    PCH_B metal1 1.10  71.67  1.30  71.79 \
    SEL   metal1 1.10  69.835 1.30  69.955 \
    SEL_B metal1 1.10  65.685 1.30  65.805 \
    WREN  metal1 2.30  65.145 2.50  65.265 \
    D     metal1 4.18  65.145 4.38  65.265 \
    DB    metal1 0.42  65.145 0.62  65.265 \
    Q     metal1 4.395 59.54  4.595 59.66 \
    SAE   metal4 0     56.88  4.8   57.18 \
    T4    metal1 2.585 12.52  2.785 12.64 \
    T3    metal1 3.015 9.63   3.215 9.75 \
    T2    metal1 3.445 18.795 3.645 18.915 \
    T1    metal1 3.445 5.02   3.645 5.14 \
    T0    metal1 3.445 2.13   3.645 2.25 \
    CAL   metal1 1.155 2.13   1.355 2.25 \
    VDD   metal3 4.5   0      4.8   $height \
    VSS   metal3 0     0      0.3   $height] {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Figures, check and write
# ---------------------------------------------------------------------------
# Worst supply path: the farthest end of a tap strap, along the strap to
# its via stack, through the stack, then down the rail to the nearer of
# the slice's top and bottom edges (sheet and via resistances from the
# kit's Magic extraction rules). The source contacts' local interconnect
# is not counted.

set sheet_m1 0.125
set sheet_m3 0.047
set via_stack [expr {4.5 + 3.41}]
set rail [list 0 $ring_base 0.6  $ring_base [expr {$ring_base + 34.29}] 0.3 \
              [expr {$ring_base + 34.29}] 65.5 0.6  65.5 $height 0.33]
proc rail_ohm {y} {
    global rail sheet_m3
    set down 0
    set up 0
    foreach {y1 y2 w} $rail {
        set down [expr {$down + $sheet_m3 * max(min($y, $y2) - $y1, 0) / $w}]
        set up [expr {$up + $sheet_m3 * max($y2 - max($y, $y1), 0) / $w}]
    }
    return [expr {min($down, $up)}]
}
set worst 0
foreach {y x_far x_stack} {0.385 0.16 4.50  3.635 4.64 0.30  6.885 0.16 4.50  11.135 4.64 0.30  16.05 0.16 4.50
                           57.83 0.16 4.50  62.43 4.64 0.30  71.135 0.16 2.40  73.365 0.16 4.635} {
    set ohm [expr {$sheet_m1 * abs($x_far - $x_stack) / 0.23 + $via_stack + [rail_ohm $y]}]
    set worst [expr {max($worst, $ohm)}]
}
for {set i 0} {$i <= 100} {incr i} {
    set worst [expr {max($worst, [rail_ohm [expr {$height * $i / 100.0}]])}]
}

# input pair centroids from the finger centres of the two pair rows
set fingers {1.755 2.185 2.615 3.045}
set a_x [expr {([lindex $fingers 0] + [lindex $fingers 1] + [lindex $fingers 2] + [lindex $fingers 3]) / 4.0}]
set b_x $a_x

select top cell
puts [format "slice: %.2f um by %.2f um" $width $height]
puts "slice: bitlines at x 0.80 and 1.60 (BL0, BLB0) and 3.20 and 4.00 (BL1, BLB1), pitch 2.4 um"
puts [format "slice: input pair centroids A (%.3f, %.3f) and B (%.3f, %.3f)" $a_x [expr {$ring_base + 20.75}] $b_x [expr {$ring_base + 20.75}]]
puts [format "slice: worst supply path %.1f Ohm to the slice's edge" $worst]

drc style drc(full)
drc on
drc check
drc catchup
set errors [drc list count total]
if {![string is integer -strict $errors]} {
    puts stderr "slice: no DRC count from Magic ($errors)"
    exit 1
}
puts "slice: $errors DRC errors in Magic"
if {$errors > 0} {
    foreach {rule boxes} [drc listall why] {
        puts "  $rule: [llength $boxes] [lrange $boxes 0 2]"
    }
}

file mkdir $outdir
cd $outdir
save slice
gds write slice
quit -noprompt
