# a script that sets labels and then sources this one draws the case with fewer labels
if {![info exists labels]} { set labels {VP W B} }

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

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# ONE VARACTOR UNIT, AS THE ARRAY REQUESTS IT
set request {nf 1 w 1 l 0.18 guard 0 dev_sub_dist 0 gshield 0}
sky130::sky130_fd_pr__cap_var_lvt_draw [dict merge [sky130::sky130_fd_pr__cap_var_lvt_defaults] $request]

# P-TAP PATCH, 0.5 UM LEFT OF THE N-WELL
rect psc -1.67 -0.2 -1.26 0.2
rect mcon -1.67 -0.2 -1.26 0.2

# LABELS
if {"VP" in $labels} { pin VP m1 0.0 0.775 }
if {"W" in $labels} { pin W m1 -0.43 0.0 }
if {"B" in $labels} { pin B m1 -1.465 0.0 }

select top cell
gds write flat.gds
quit -noprompt
