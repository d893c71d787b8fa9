# PARAMETERS, OVERRIDDEN BY params.tcl IN THE RUN FOLDER
set device var          ;# var, nfet or none
set nf 1
set ring full           ;# full, none, pieces, patch, li or m2
set straps 0            ;# W strap on met2 over every well column
set buses 0             ;# VP and VN gate buses on met2
set lift m1             ;# layer of the VP, VN and W label pads
set wlift ""            ;# layer of the W label pad, if not lift
set labels {VP W B}
set blayer m1           ;# layer of the B label
if {[file exists params.tcl]} { source params.tcl }

crashbackups stop
drc off
snap internal
load flat -silent
box values 0 0 0 0

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer left bottom right top} {
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

# via staircase from met1 up to layer, one 1.2 um step along dx dy for each via, so that no two
# cuts overlap. via4 is drawn 1.2 um square because a smaller via4 area writes no cut to GDS. Returns the end point, where the label goes.
proc stack {x y layer dx dy} {
    set order {m1 m2 m3 m4 m5}
    set cuts {m2c m3c via3 via4}
    set halves {0.16 0.16 0.16 0.6}
    set top [lsearch $order $layer]
    for {set index 0} {$index < $top} {incr index} {
        set half [lindex $halves $index]
        rect [lindex $cuts $index] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set next_x [expr {$x + 1.2 * $dx}]
        set next_y [expr {$y + 1.2 * $dy}]
        set half [expr {max($half, 0.3)}]
        rect [lindex $order [expr {$index + 1}]] [expr {min($x, $next_x) - $half}] [expr {min($y, $next_y) - $half}] \
            [expr {max($x, $next_x) + $half}] [expr {max($y, $next_y) + $half}]
        set x $next_x
        set y $next_y
    }
    return [list $x $y]
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# DEVICE
set model [dict get {var sky130_fd_pr__cap_var_lvt none sky130_fd_pr__cap_var_lvt nfet sky130_fd_pr__nfet_01v8} $device]
set request [dict create nf $nf w 1 l 0.18 guard 0]
if {$model eq "sky130_fd_pr__cap_var_lvt"} {
    dict set request dev_sub_dist 0
    dict set request gshield 0
}
sky130::${model}_draw [dict merge [sky130::${model}_defaults] $request]
set half [expr {$device eq "nfet" ? 0.235 : 0.43}]

# the same nets without a device: poly stays over the well, the channel goes
if {$device eq "none"} {
    select top cell
    erase varactor
    for {set finger 0} {$finger < $nf} {incr finger} {
        set x [expr {($finger - ($nf - 1) / 2.0) * 2 * $half}]
        rect poly [expr {$x - 0.09}] -0.5 [expr {$x + 0.09}] 0.5
    }
}

# TERMINAL POINTS
set gates {}
for {set finger 0} {$finger < $nf} {incr finger} {
    lappend gates [expr {($finger - ($nf - 1) / 2.0) * 2 * $half}]
}
set columns {}
for {set column 0} {$column <= $nf} {incr column} {
    lappend columns [expr {([lindex $gates 0] - $half) + $column * 2 * $half}]
}
set pad 0.775
set points [dict create VP [list [lindex $gates 0] $pad] W [list [lindex $columns 0] 0.0]]
if {$nf > 1} {
    dict set points VN [list [lindex $gates 1] -$pad]
} else {
    dict set points VN [list [lindex $gates 0] -$pad]
}

# WELL STRAP
if {$straps} {
    foreach x $columns {
        rect m2c [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
    }
    rect m2 [expr {[lindex $columns 0] - 0.2}] -0.15 [expr {[lindex $columns end] + 0.2}] 0.15
}

# GATE BUSES
if {$buses} {
    set index 0
    foreach x $gates {
        set sign [expr {$index % 2 ? -1 : 1}]
        set bus [expr {$sign * 1.3}]
        rect m1 [expr {$x - 0.13}] [expr {min($sign * $pad, $bus)}] [expr {$x + 0.13}] [expr {max($sign * $pad, $bus)}]
        rect m2c [expr {$x - 0.13}] [expr {$bus - 0.13}] [expr {$x + 0.13}] [expr {$bus + 0.13}]
        incr index
    }
    set left [expr {[lindex $gates 0] - 0.3}]
    set right [expr {[lindex $gates end] + 0.3}]
    rect m2 $left 1.15 $right 1.45
    if {$nf > 1} { rect m2 $left -1.45 $right -1.15 }
}

# LABEL PADS
foreach name {VP VN W} {
    if {$name in $labels} {
        lassign [dict get $points $name] x y
        set layer [expr {$name eq "W" && $wlift ne "" ? $wlift : $lift}]
        set step [dict get {VP {0 1} VN {0 -1} W {-1 0}} $name]
        pin $name $layer {*}[stack $x $y $layer {*}$step]
    }
}

# P-TAP RING, 0.5 UM OUTSIDE EVERYTHING ELSE
select top cell
lassign [box values] left bottom right top
set left [expr {$left / 200.0 - 0.5}]
set bottom [expr {$bottom / 200.0 - 0.5}]
set right [expr {$right / 200.0 + 0.5}]
set top [expr {$top / 200.0 + 0.5}]
set band 0.41
set sides [list \
    [list [expr {$left - $band}] [expr {$bottom - $band}] [expr {$right + $band}] $bottom] \
    [list [expr {$left - $band}] $top [expr {$right + $band}] [expr {$top + $band}]] \
    [list [expr {$left - $band}] $bottom $left $top] \
    [list $right $bottom [expr {$right + $band}] $top]]
set bx [expr {$left - $band / 2}]
switch $ring {
    full - li - m2 {
        foreach side $sides {
            rect psc {*}$side
            if {$ring ne "li"} { rect mcon {*}$side }
            if {$ring eq "m2"} { rect m2c {*}$side }
        }
    }
    pieces {
        # four bars that do not touch, joined only through the substrate
        foreach side $sides {
            lassign $side x0 y0 x1 y1
            if {$x1 - $x0 > $y1 - $y0} {
                set x0 [expr {$x0 + 0.6}]
                set x1 [expr {$x1 - 0.6}]
            }
            rect psc $x0 $y0 $x1 $y1
            rect mcon $x0 $y0 $x1 $y1
        }
    }
    patch {
        rect psc [expr {$left - $band}] -0.2 $left 0.2
        rect mcon [expr {$left - $band}] -0.2 $left 0.2
    }
}
if {"B" in $labels} {
    pin B $blayer $bx 0.0
}

select top cell
gds write flat.gds
quit -noprompt
