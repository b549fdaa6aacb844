# -----------------------------------------------------------------------------
# fine_line.tcl    Magic layout of the fine delay line
# -----------------------------------------------------------------------------

# =============================================================================
# Geometry
# =============================================================================

set stage_count  8
set load_count   32
set stage_width  3.20
set load_width   3.64
set dummy_width  1.33

set rail_vss     {0.00 0.48}
set rail_vdd     {8.30 8.78}
set tap_vss      {0.07 0.41}
set tap_vdd      {8.37 8.71}
set nwell_span   {3.90 9.00}
set track_span   {9.30 9.70}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc tag {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

# Contact strip down or up into its tap strip
proc to_vss {x1 x2 ytop} { rect li $x1 0.10 $x2 $ytop }
proc to_vdd {x1 x2 ybot} { rect li $x1 $ybot $x2 8.68 }

# Met2 riser at x from ybot onto the stage track
proc riser {x ybot} {
    global track_span
    lassign $track_span bottom top
    rect m2 [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] $top
    rect via2 [expr {$x - 0.14}] [expr {$bottom + 0.06}] [expr {$x + 0.14}] [expr {$top - 0.06}]
}

# =============================================================================
# Inverter stage
# =============================================================================

proc stage {x0 index} {
    # devices
    rect ndiff [expr {$x0 + 0.30}] 0.80 [expr {$x0 + 1.28}] 3.20
    rect pdiff [expr {$x0 + 0.30}] 4.30 [expr {$x0 + 1.28}] 7.90
    rect poly  [expr {$x0 + 0.59}] 0.67 [expr {$x0 + 0.89}] 8.03

    # sources to the rails
    rect ndc [expr {$x0 + 0.36}] 0.86 [expr {$x0 + 0.53}] 3.14
    rect pdc [expr {$x0 + 0.36}] 4.36 [expr {$x0 + 0.53}] 7.84
    to_vss [expr {$x0 + 0.36}] [expr {$x0 + 0.53}] 3.22
    to_vdd [expr {$x0 + 0.36}] [expr {$x0 + 0.53}] 4.28

    # output strip
    rect ndc [expr {$x0 + 1.05}] 0.86 [expr {$x0 + 1.22}] 3.14
    rect pdc [expr {$x0 + 1.05}] 4.36 [expr {$x0 + 1.22}] 7.84
    rect li  [expr {$x0 + 1.05}] 0.78 [expr {$x0 + 1.22}] 7.92

    # input, from the pin or down from the previous stage track
    set xi [expr {$x0 - 0.615}]
    rect pc   [expr {$x0 + 0.655}] 3.66 [expr {$x0 + 0.825}] 3.83
    rect li   [expr {$x0 + 0.655}] 3.58 [expr {$x0 + 0.825}] 3.91
    rect li   [expr {$x0 - 0.70}] 3.66 [expr {$x0 + 0.825}] 3.83
    rect mcon [expr {$xi - 0.085}] 3.66 [expr {$xi + 0.085}] 3.83
    rect m1   [expr {$xi - 0.16}] 3.615 [expr {$xi + 0.16}] 3.875
    if {$index == 1} {
        pin IN m1 [expr {$xi - 0.16}] 3.615 [expr {$xi + 0.16}] 3.875 1
    } else {
        rect via [expr {$xi - 0.13}] 3.615 [expr {$xi + 0.13}] 3.875
        riser $xi 3.53
    }

    # output up to its track
    set xr [expr {$x0 + 1.135}]
    rect mcon [expr {$x0 + 1.05}] 4.02 [expr {$x0 + 1.22}] 4.19
    rect m1   [expr {$xr - 0.16}] 3.975 [expr {$xr + 0.16}] 4.235
    rect via  [expr {$xr - 0.13}] 3.975 [expr {$xr + 0.13}] 4.235
    riser $xr 3.945
}

# =============================================================================
# Switched load and its dummy
# =============================================================================

proc switched_load {x0 bit} {
    # devices
    foreach {left right} {0.30 1.03  1.30 2.34  2.61 3.34} {
        rect ndiff [expr {$x0 + $left}] 2.78 [expr {$x0 + $right}] 3.20
        rect pdiff [expr {$x0 + $left}] 4.30 [expr {$x0 + $right}] 4.72
    }
    rect poly [expr {$x0 + 0.59}] 2.65 [expr {$x0 + 0.74}] 4.85
    rect poly [expr {$x0 + 2.90}] 2.65 [expr {$x0 + 3.05}] 4.85
    rect poly [expr {$x0 + 1.59}] 2.20 [expr {$x0 + 1.74}] 3.45
    rect poly [expr {$x0 + 1.59}] 3.72 [expr {$x0 + 1.74}] 4.85
    foreach x {0.36 0.80 1.36 2.11 2.67 3.11} {
        rect ndc [expr {$x0 + $x}] 2.84 [expr {$x0 + $x + 0.17}] 3.14
        rect pdc [expr {$x0 + $x}] 4.36 [expr {$x0 + $x + 0.17}] 4.66
    }

    # rails: inverter sources and both gate capacitors
    foreach x {0.36 2.67 3.11} {
        to_vss [expr {$x0 + $x}] [expr {$x0 + $x + 0.17}] 3.22
        to_vdd [expr {$x0 + $x}] [expr {$x0 + $x + 0.17}] 4.28
    }

    # EN: poly bridge to the inverter gate, contact below the gate
    rect poly [expr {$x0 + 0.59}] 3.30 [expr {$x0 + 1.74}] 3.45
    rect poly [expr {$x0 + 1.53}] 2.20 [expr {$x0 + 1.80}] 2.53
    rect pc   [expr {$x0 + 1.58}] 2.28 [expr {$x0 + 1.75}] 2.45
    rect li   [expr {$x0 + 1.58}] 2.20 [expr {$x0 + 1.75}] 2.53
    rect mcon [expr {$x0 + 1.58}] 2.28 [expr {$x0 + 1.75}] 2.45
    rect m1   [expr {$x0 + 1.505}] 2.22 [expr {$x0 + 1.825}] 2.51
    rect via  [expr {$x0 + 1.535}] 2.235 [expr {$x0 + 1.795}] 2.495
    rect m2   [expr {$x0 + 1.52}] 0.00 [expr {$x0 + 1.81}] 2.525
    pin "F\[$bit\]" m2 [expr {$x0 + 1.52}] 0.00 [expr {$x0 + 1.81}] 0.30 [expr {$bit + 2}]

    # en_bar: inverter drains to the p gate of the transmission gate
    rect li   [expr {$x0 + 0.80}] 2.76 [expr {$x0 + 0.97}] 4.74
    rect li   [expr {$x0 + 0.80}] 3.80 [expr {$x0 + 1.75}] 3.97
    rect poly [expr {$x0 + 1.53}] 3.72 [expr {$x0 + 1.80}] 4.05
    rect pc   [expr {$x0 + 1.58}] 3.80 [expr {$x0 + 1.75}] 3.97
    rect li   [expr {$x0 + 1.58}] 3.72 [expr {$x0 + 1.75}] 4.05

    # load: transmission gate output to the capacitor gates
    rect li   [expr {$x0 + 2.11}] 2.76 [expr {$x0 + 2.28}] 4.74
    rect li   [expr {$x0 + 2.11}] 3.66 [expr {$x0 + 3.06}] 3.83
    rect poly [expr {$x0 + 2.84}] 3.58 [expr {$x0 + 3.11}] 3.91
    rect pc   [expr {$x0 + 2.89}] 3.66 [expr {$x0 + 3.06}] 3.83
    rect li   [expr {$x0 + 2.89}] 3.58 [expr {$x0 + 3.06}] 3.91

    # NODE: both transmission gate terminals up to the stage track
    rect li   [expr {$x0 + 1.36}] 2.76 [expr {$x0 + 1.53}] 3.22
    rect li   [expr {$x0 + 1.36}] 4.28 [expr {$x0 + 1.53}] 4.74
    rect mcon [expr {$x0 + 1.36}] 2.90 [expr {$x0 + 1.53}] 3.07
    rect mcon [expr {$x0 + 1.36}] 4.42 [expr {$x0 + 1.53}] 4.59
    rect m1   [expr {$x0 + 1.315}] 2.84 [expr {$x0 + 1.575}] 4.665
    rect via  [expr {$x0 + 1.315}] 4.375 [expr {$x0 + 1.575}] 4.635
    riser [expr {$x0 + 1.445}] 4.345
}

# One column, every terminal on its own rail, at the spacing of the loads
proc dummy {x0} {
    rect ndiff [expr {$x0 + 0.30}] 2.78 [expr {$x0 + 1.03}] 3.20
    rect pdiff [expr {$x0 + 0.30}] 4.30 [expr {$x0 + 1.03}] 4.72
    rect poly  [expr {$x0 + 0.59}] 2.10 [expr {$x0 + 0.74}] 3.33
    rect poly  [expr {$x0 + 0.59}] 4.17 [expr {$x0 + 0.74}] 4.85
    rect poly  [expr {$x0 + 0.53}] 1.77 [expr {$x0 + 0.80}] 2.10
    rect poly  [expr {$x0 + 0.53}] 4.85 [expr {$x0 + 0.80}] 5.23
    rect pc    [expr {$x0 + 0.58}] 1.85 [expr {$x0 + 0.75}] 2.02
    rect pc    [expr {$x0 + 0.58}] 4.98 [expr {$x0 + 0.75}] 5.15
    foreach x {0.36 0.80} {
        rect ndc [expr {$x0 + $x}] 2.84 [expr {$x0 + $x + 0.17}] 3.14
        rect pdc [expr {$x0 + $x}] 4.36 [expr {$x0 + $x + 0.17}] 4.66
    }
    rect li [expr {$x0 + 0.36}] 0.10 [expr {$x0 + 0.97}] 3.22
    rect li [expr {$x0 + 0.36}] 4.28 [expr {$x0 + 0.97}] 8.68
}

# =============================================================================
# Top cell
# =============================================================================

# A saved copy in the folder would be loaded and painted over.
file delete -force fine_line.mag
load fine_line -silent
box values 0 0 0 0

# Each stage is followed by its four loads between two dummies, so that every
# stage net stays short and every load has the same neighbours.
set x 0.0
set tracks {}
for {set index 1} {$index <= $stage_count} {incr index} {
    set x0 [expr {$x + 1.0}]
    stage $x0 $index
    if {$index > 1} {
        lset tracks end 1 [expr {$x0 - 0.365}]
    }
    lappend tracks [list [expr {$x0 + 0.885}] 0]
    set x [expr {$x + $stage_width}]
    dummy $x
    set x [expr {$x + $dummy_width}]
    for {set bit [expr {$index - 1}]} {$bit < $load_count} {incr bit $stage_count} {
        switched_load $x $bit
        set last_riser [expr {$x + 1.445}]
        set x [expr {$x + $load_width}]
    }
    dummy $x
    set x [expr {$x + $dummy_width}]
}
lset tracks end 1 [expr {$last_riser + 0.25}]
set left_edge 0.0
set right_edge $x

# rails, taps and well
rect m1 $left_edge [lindex $rail_vss 0] $right_edge [lindex $rail_vss 1]
rect m1 $left_edge [lindex $rail_vdd 0] $right_edge [lindex $rail_vdd 1]
rect psd $left_edge [lindex $tap_vss 0] $right_edge [lindex $tap_vss 1]
rect nsd $left_edge [lindex $tap_vdd 0] $right_edge [lindex $tap_vdd 1]
rect psc [expr {$left_edge + 0.12}] 0.155 [expr {$right_edge - 0.12}] 0.325
rect nsc [expr {$left_edge + 0.12}] 8.455 [expr {$right_edge - 0.12}] 8.625
rect li  [expr {$left_edge + 0.12}] 0.075 [expr {$right_edge - 0.12}] 0.405
rect li  [expr {$left_edge + 0.12}] 8.375 [expr {$right_edge - 0.12}] 8.705
rect mcon [expr {$left_edge + 0.12}] 0.155 [expr {$right_edge - 0.12}] 0.325
rect mcon [expr {$left_edge + 0.12}] 8.455 [expr {$right_edge - 0.12}] 8.625
rect nwell [expr {$left_edge - 0.20}] [lindex $nwell_span 0] [expr {$right_edge + 0.20}] [lindex $nwell_span 1]

# stage tracks
lassign $track_span bottom top
set index 1
foreach span $tracks {
    lassign $span left right
    rect m3 $left $bottom $right $top
    if {$index < $stage_count} {
        tag stage$index m3 $left $bottom [expr {$left + 0.4}] $top
    } else {
        pin OUT m3 [expr {$right - 0.4}] $bottom $right $top 34
    }
    incr index
}
pin VDD m1 $left_edge [lindex $rail_vdd 0] [expr {$left_edge + 0.5}] [lindex $rail_vdd 1] 35
pin VSS m1 $left_edge [lindex $rail_vss 0] [expr {$left_edge + 0.5}] [lindex $rail_vss 1] 36

# =============================================================================
# Checks and output
# =============================================================================

select top cell
drc check
drc catchup
puts "fine_line: Magic DRC [drc listall count total]"

gds write fine_line.gds
save fine_line.mag
quit -noprompt
