# ---------------------------------------------------------------------------
# slice.tcl  column slice layout for Magic
# ---------------------------------------------------------------------------
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl

# Every device is a row of fingers: vertical gates joined by a poly bar above
# the diffusion, sources to a local-interconnect comb below and drains to one
# above. Each pin lands on metal 1 and runs sideways to its net's metal 2
# track; VSS and VDD are metal 1 rails on the left and right edges, so the
# slices tile mirrored. Where two devices share a row they mirror each other
# about the slice's centre line, and the nets of the left one take the left
# tracks and those of the right one the right tracks.

set width    4.8
set rail     0.17
set pitch    0.4
set tracks   10
set outdir   build/layout

# ---------------------------------------------------------------------------
# Floorplan, bottom to top
# ---------------------------------------------------------------------------
# A device is {type W L nf drain gate source}, W a finger's width and type
# n, p or h (the kit inverter's high-threshold PMOS). A row holds one device,
# or two mirrored about the centre.

set rows {
    {{n 1.0  0.15 1 QBL   SET   VSS}  {n 1.0  0.15 1 QL    RESET VSS}}
    {{n 0.42 0.15 1 QL    QBL   VSS}}
    {{n 0.42 0.15 1 QBL   QL    VSS}}
    {{n 0.42 0.15 1 SET   OUTN  VSS}  {n 0.42 0.15 1 RESET OUTP VSS}}
    {{n 1.0  0.15 1 Q     QBL   VSS}}

    {{p 2.0  0.15 1 Q     QBL   VDD}}
    {{p 1.0  0.15 1 SET   OUTN  VDD}  {p 1.0  0.15 1 RESET OUTP VDD}}
    {{p 0.42 0.15 1 QBL   QL    VDD}}
    {{p 0.42 0.15 1 QL    QBL   VDD}}
    {{p 1.0  0.15 1 OUTN  OUTP  VDD}}
    {{p 1.0  0.15 1 OUTP  OUTN  VDD}}
    {{p 0.5  0.15 1 OUTN  SAE   VDD}  {p 0.5  0.15 1 OUTP SAE  VDD}}
    {{p 0.5  0.15 1 XA    SAE   VDD}  {p 0.5  0.15 1 XB   SAE  VDD}}

    {{n 1.5  0.15 1 OUTN  OUTP  XA}}
    {{n 1.5  0.15 1 OUTP  OUTN  XB}}
    {{n 4.0  1.0  1 VSS   XA    VSS}  {n 4.0  1.0  1 VSS  XB   VSS}}
    {{n 1.5  0.15 2 TAIL  SAE   VSS}}
}

# trim groups: complement, finger drivers, then the fingers of both sides;
# the calibration finger and its drivers go with bit 0
foreach bit {0 1 2 3 4} fingers {1 2 4 8 16} {
    lappend rows [list [list n 0.65 0.15 1 TB$bit T$bit VSS]]
    lappend rows [list [list n 0.42 0.15 1 GA$bit TB$bit VSS] [list n 0.42 0.15 1 GB$bit T$bit VSS]]
    if {$bit == 0} {
        lappend rows {{n 0.42 0.15 1 CALB CAL  VSS}}
        lappend rows {{n 0.42 0.15 1 GC   CALB VSS}}
    }
    lappend rows [list [list h 1.0 0.15 1 TB$bit T$bit VDD]]
    if {$bit == 0} {
        lappend rows {{p 0.42 0.15 1 CALB CAL  VDD}}
        lappend rows {{p 0.5  0.15 1 GC   CALB VDD}}
    }
    set total [expr {$bit == 0 ? 1 : 1 << ($bit - 1)}]
    set finger [expr {$bit == 0 ? 0.5 : 1.0}]
    while {$total > 0} {
        set nf [expr {min($total, 4)}]
        lappend rows [list [list p $finger 0.15 $nf GA$bit TB$bit VDD] [list p $finger 0.15 $nf GB$bit T$bit VDD]]
        incr total -$nf
    }
    for {set left $fingers} {$left > 0} {incr left -2} {
        set nf [expr {min($left, 2)}]
        lappend rows [list [list n 0.42 0.6 $nf XA GA$bit TAIL] [list n 0.42 0.6 $nf XB GB$bit TAIL]]
    }
    if {$bit == 0} {
        lappend rows {{n 0.42 0.6 1 XB GC TAIL}}
    }
}

# input pair, ABBA from bottom to top, sharing the tail
lappend rows {{n 2.0 0.15 2 XA DL  TAIL}}
lappend rows {{n 2.0 0.15 2 XB DLB TAIL}}
lappend rows {{n 2.0 0.15 2 XB DLB TAIL}}
lappend rows {{n 2.0 0.15 2 XA DL  TAIL}}

# write driver and column mux
lappend rows {{n 2.0 0.15 1 NL DB   VSS}   {n 2.0 0.15 1 NR  D     VSS}}
lappend rows {{n 2.0 0.15 1 DL WREN NL}    {n 2.0 0.15 1 DLB WREN  NR}}
lappend rows {{n 1.0 0.15 1 DL SEL_B BL0}  {n 1.0 0.15 1 DLB SEL_B BLB0}}
lappend rows {{n 1.0 0.15 1 DL SEL   BL1}  {n 1.0 0.15 1 DLB SEL   BLB1}}

# column mux and precharge
lappend rows {{p 1.0  0.15 1 DL  SEL   BL0}  {p 1.0 0.15 1 DLB  SEL   BLB0}}
lappend rows {{p 1.0  0.15 1 DL  SEL_B BL1}  {p 1.0 0.15 1 DLB  SEL_B BLB1}}
lappend rows {{p 1.0  0.15 1 BL0 PCH_B VDD}  {p 1.0 0.15 1 BLB0 PCH_B VDD}}
lappend rows {{p 0.84 0.15 1 BL0 PCH_B BLB0}}
lappend rows {{p 1.0  0.15 1 BL1 PCH_B VDD}  {p 1.0 0.15 1 BLB1 PCH_B VDD}}
lappend rows {{p 0.84 0.15 1 BL1 PCH_B BLB1}}

set ports {BL0 BLB0 BL1 BLB1 PCH_B SEL SEL_B D DB WREN SAE T4 T3 T2 T1 T0 CAL Q VDD VSS}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# shapes in a device's own x, mirrored for the left device of a row
set origin 0
set mirror 0
set extent 0

proc put {layer x1 y1 x2 y2} {
    global origin mirror extent
    if {$mirror} {
        rect $layer [expr {$origin + $extent - $x2}] $y1 [expr {$origin + $extent - $x1}] $y2
    } else {
        rect $layer [expr {$origin + $x1}] $y1 [expr {$origin + $x2}] $y2
    }
}

proc at {x} {
    global origin mirror extent
    return [expr {$mirror ? $origin + $extent - $x : $origin + $x}]
}

# a pin: net, the x range its contact may take, and its height
set pins {}
proc pin {net x1 x2 y} {
    global pins
    set a [at $x1]
    set b [at $x2]
    lappend pins [list $net [expr {min($a, $b)}] [expr {max($a, $b)}] $y]
}

proc span {type w l nf} {
    return [expr {0.25 + $nf * ($l + 0.28)}]
}

# ---------------------------------------------------------------------------
# One device row
# ---------------------------------------------------------------------------
# The source comb sits 0.36 below the diffusion, the gate pad 0.325 above it
# and the drain comb 0.725 above it, so that every pin is 0.4 from the next.

proc device {spec y} {
    global extent
    lassign $spec type w l nf drain gate source
    set diff   [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont   [expr {$type eq "n" ? "ndc" : "pdc"}]
    set fet    [dict get {n nfet p pfet h pfethvt} $type]
    set pitch  [expr {$l + 0.28}]
    set extent [span $type $w $l $nf]
    set top    [expr {$y + $w}]

    put $diff 0 $y $extent $top

    # gates and bar
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {0.04 + 0.17 + 0.055 + $i * $pitch}]
        put poly $x [expr {$y - 0.13}] [expr {$x + $l}] [expr {$top + 0.16}]
        put $fet $x $y [expr {$x + $l}] $top
    }
    put poly -0.01 [expr {$top + 0.16}] [expr {0.04 + 0.17 + 0.055 + ($nf - 1) * $pitch + $l}] [expr {$top + 0.49}]
    put pc 0.04 [expr {$top + 0.24}] 0.21 [expr {$top + 0.41}]
    put li -0.04 [expr {$top + 0.23}] 0.29 [expr {$top + 0.42}]
    pin $gate 0.125 0.125 [expr {$top + 0.325}]

    # source and drain columns
    set columns(s) {}
    set columns(d) {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {0.04 + $i * $pitch}]
        put $cont $x [expr {$y + 0.06}] [expr {$x + 0.17}] [expr {$top - 0.06}]
        if {$i % 2 == 0} {
            put li $x [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$top + 0.02}]
            lappend columns(s) [expr {$x + 0.085}]
        } else {
            put li $x [expr {$y - 0.02}] [expr {$x + 0.17}] [expr {$top + 0.81}]
            lappend columns(d) [expr {$x + 0.085}]
        }
    }
    set a [lindex $columns(s) 0]
    set b [lindex $columns(s) end]
    put li [expr {$a - 0.085}] [expr {$y - 0.36}] [expr {$b + 0.085}] [expr {$y - 0.19}]
    pin $source $a $b [expr {$y - 0.275}]
    set a [lindex $columns(d) 0]
    set b [lindex $columns(d) end]
    put li [expr {$a - 0.085}] [expr {$top + 0.64}] [expr {$b + 0.085}] [expr {$top + 0.81}]
    pin $drain $a $b [expr {$top + 0.725}]
}

proc tap {type y} {
    global width origin mirror
    set origin [expr {$width / 2 - 0.205}]
    set mirror 0
    set diff [expr {$type eq "n" ? "psd" : "nsd"}]
    set cont [expr {$type eq "n" ? "psc" : "nsc"}]
    put $diff 0 $y 0.41 [expr {$y + 0.41}]
    put $cont 0.12 [expr {$y + 0.12}] 0.29 [expr {$y + 0.29}]
    put li 0.04 [expr {$y + 0.12}] 0.37 [expr {$y + 0.29}]
    pin [expr {$type eq "n" ? "VSS" : "VDD"}] 0.205 0.205 [expr {$y + 0.205}]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

drc off
snap internal
load slice

set base 0.4
set wells {}
set side [dict create]
set partner [dict create]
set tapped [dict create n -100 p -100]

proc place {row} {
    global base width origin mirror wells side partner tapped
    set y [expr {$base + 0.36}]
    if {[lindex $row 0] eq "tap"} {
        set type [lindex $row 1]
        tap $type $y
        dict set tapped $type $y
        set height 0.41
    } else {
        set type [lindex $row 0 0]
        set height 0
        if {[llength $row] == 1} {
            set spec [lindex $row 0]
            set origin [expr {max(0.475, ($width - [span {*}[lrange $spec 0 3]]) / 2)}]
            set mirror 0
            device $spec $y
            set height [lindex $spec 1]
        } else {
            lassign $row left right
            foreach spec [list $left $right] flip {1 0} name {left right} {
                set mirror $flip
                set size [span {*}[lrange $spec 0 3]]
                set origin [expr {$flip ? $width / 2 - 0.15 - $size : $width / 2 + 0.15}]
                device $spec $y
                set height [expr {max($height, [lindex $spec 1])}]
                foreach net [lrange $spec 4 6] {
                    dict lappend side $net $name
                }
            }
            foreach a [lrange $left 4 6] b [lrange $right 4 6] {
                set role [lsearch [lrange $right 4 6] $a]
                if {$role >= 0 && [lindex $left [expr {4 + $role}]] ne $a} {
                    puts stderr "slice: $a has different roles in the two halves of a row"
                    exit 1
                }
                if {$a ne $b} {
                    dict lappend partner $a $b
                    dict lappend partner $b $a
                }
            }
        }
    }
    if {$type ne "n"} {
        lappend wells [list [expr {$y - 0.3}] [expr {$y + $height + 0.5}]]
    }
    set base [expr {$y + $height + 1.04}]
}

# a tap within 12 um of every device, for latch-up
foreach row $rows {
    if {[lindex $row 0] ne "tap"} {
        set type [string map {h p} [lindex $row 0 0]]
        if {$base - [dict get $tapped $type] > 12} {
            place [list tap $type]
        }
    }
    place $row
}
set height [expr {$base + 0.3}]

# one n-well over each run of p rows
set runs {}
foreach well $wells {
    lassign $well bottom top
    if {[llength $runs] && [lindex $runs end 1] >= $bottom - 1.0} {
        lset runs end 1 $top
    } else {
        lappend runs $well
    }
}
foreach run $runs {
    rect nwell 0 [lindex $run 0] $width [lindex $run 1]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# Nets are taken in order of their lowest pin, each on the first free track
# of its side. A net met on both sides of one row takes any track, because
# its two pins there are at one height and join. Nets on no side take the
# middle tracks first, every other one, to keep the output latch's nodes
# apart. The nets of the two mirrored devices of a row take mirrored tracks
# over the same length, so that the sides' wiring matches.

set low [dict create]
set high [dict create]
foreach p $pins {
    lassign $p net x1 x2 y
    if {$net in {VDD VSS}} continue
    if {![dict exists $low $net] || $y < [dict get $low $net]} { dict set low $net $y }
    if {![dict exists $high $net] || $y > [dict get $high $net]} { dict set high $net $y }
}
dict for {net others} $partner {
    set other [lsort -unique $others]
    if {[llength $other] != 1} {
        puts stderr "slice: $net mirrors more than one net ($other)"
        exit 1
    }
    dict set partner $net $other
    foreach name [list $net $other] {
        dict set low $name [expr {min([dict get $low $net], [dict get $low $other])}]
        dict set high $name [expr {max([dict get $high $net], [dict get $high $other])}]
    }
}

set order [lsort -real -index 1 [lmap net [dict keys $low] {list $net [dict get $low $net]}]]
set free [lrepeat $tracks -100.0]
set track [dict create]
set last [expr {$tracks - 1}]
foreach item $order {
    set net [lindex $item 0]
    if {[dict exists $track $net]} continue
    set sides [expr {[dict exists $side $net] ? [lsort -unique [dict get $side $net]] : {}}]
    set other [expr {[dict exists $partner $net] ? [dict get $partner $net] : ""}]
    if {$other ne ""} {
        set choice {0 1 2 3}
    } elseif {$sides eq "left"} {
        set choice {0 1 2 3}
    } elseif {$sides eq "right"} {
        set choice {9 8 7 6}
    } else {
        set choice {4 6 2 8 0 5 3 7 1 9}
    }
    set start [expr {[dict get $low $net] - 0.6}]
    set found -1
    foreach k $choice {
        if {[lindex $free $k] < $start && ($other eq "" || [lindex $free [expr {$last - $k}]] < $start)} {
            set found $k
            break
        }
    }
    if {$found < 0} {
        puts stderr "slice: no free track for $net at y [dict get $low $net]"
        exit 1
    }
    if {$other ne ""} {
        if {$sides eq "right"} {
            set found [expr {$last - $found}]
        }
        dict set track $other [expr {$last - $found}]
        lset free [expr {$last - $found}] [dict get $high $net]
    }
    dict set track $net $found
    lset free $found [dict get $high $net]
}
foreach k [lsort -integer -unique [dict values $track]] {
    set names [lmap {net t} $track {expr {$t == $k ? "$net [format %.1f-%.1f [dict get $low $net] [dict get $high $net]]" : [continue]}}]
    puts "slice: track $k  [join $names {, }]"
}

proc trackx {k} {
    return [expr {$::width / 2 - ($::tracks - 1) / 2.0 * $::pitch + $k * $::pitch}]
}

# pins and stubs
foreach p $pins {
    lassign $p net x1 x2 y
    set lo [expr {max($x1, 0.455)}]
    set hi [expr {min($x2, $width - 0.455)}]
    if {$net eq "VSS"} {
        set goal 0
    } elseif {$net eq "VDD"} {
        set goal $width
    } else {
        set goal [trackx [dict get $track $net]]
    }
    set x [expr {min(max($goal, $lo), $hi)}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$net in {VDD VSS}} {
        rect metal1 [expr {min($x - 0.145, $goal)}] [expr {$y - 0.13}] [expr {max($x + 0.145, $goal)}] [expr {$y + 0.13}]
        continue
    }
    rect metal1 [expr {min($x - 0.145, $goal - 0.16)}] [expr {$y - 0.13}] [expr {max($x + 0.145, $goal + 0.16)}] [expr {$y + 0.13}]
    rect via1 [expr {$goal - 0.13}] [expr {$y - 0.13}] [expr {$goal + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$goal - 0.13}] [expr {$y - 0.16}] [expr {$goal + 0.13}] [expr {$y + 0.16}]
}

dict for {net k} $track {
    set x [trackx $k]
    rect metal2 [expr {$x - 0.13}] [expr {[dict get $low $net] - 0.16}] [expr {$x + 0.13}] [expr {[dict get $high $net] + 0.16}]
}

rect metal1 0 0 $rail $height
rect metal1 [expr {$width - $rail}] 0 $width $height

# ---------------------------------------------------------------------------
# Port labels
# ---------------------------------------------------------------------------

foreach net $ports {
    if {$net eq "VSS"} {
        box values [um 0] [um 0] [um $rail] [um $height]
        label VSS c metal1
    } elseif {$net eq "VDD"} {
        box values [um [expr {$width - $rail}]] [um 0] [um $width] [um $height]
        label VDD c metal1
    } else {
        set x [trackx [dict get $track $net]]
        box values [um [expr {$x - 0.07}]] [um [dict get $low $net]] [um [expr {$x + 0.07}]] [um [dict get $high $net]]
        label $net c metal2
    }
}

# ---------------------------------------------------------------------------
# Check and write
# ---------------------------------------------------------------------------

select top cell
puts "slice: [format %.2f $width] um by [format %.2f $height] um, [llength $pins] pins"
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
