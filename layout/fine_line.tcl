# -----------------------------------------------------------------------------
# fine_line.tcl    Magic layout of the fine delay line
# -----------------------------------------------------------------------------

# =============================================================================
# Geometry
# =============================================================================

set stage_count  8
set load_count   32
set stage_pitch  2.2
set load_pitch   3.64
set load_origin  [expr {$stage_count * $stage_pitch}]

set rail_vss     {0.00 0.48}
set rail_vdd     {8.30 8.78}
set tap_vss      {0.07 0.41}
set tap_vdd      {8.37 8.71}
set nwell_span   {3.90 9.00}
set track_base   9.30
set track_pitch  0.80
set track_width  0.40
set riser_top    [expr {$track_base + 7 * $track_pitch + $track_width}]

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

proc track_y {index} {
    global track_base track_pitch
    return [expr {$track_base + ($index - 1) * $track_pitch}]
}

# Stub from a contact strip at the rails into the tap strips
proc to_vss {x1 x2 ytop} { rect li $x1 0.10 $x2 $ytop }
proc to_vdd {x1 x2 ybot} { rect li $x1 $ybot $x2 8.68 }

# Via stack from a met2 riser at x onto track index
proc riser {x ybot track} {
    global riser_top
    rect m2 [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] $riser_top
    set y [track_y $track]
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.06}] [expr {$x + 0.14}] [expr {$y + 0.34}]
}

# =============================================================================
# Inverter stage
# =============================================================================

proc stage {x0 index} {
    global stage_count stage_pitch
    set ndiff {0.80 3.20}
    set pdiff {4.30 7.90}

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

    # input contact, wired back to the previous output strip
    rect pc [expr {$x0 + 0.655}] 3.66 [expr {$x0 + 0.825}] 3.83
    rect li [expr {$x0 + 0.655}] 3.58 [expr {$x0 + 0.825}] 3.91
    if {$index == 1} {
        rect li [expr {$x0 - 0.70}] 3.66 [expr {$x0 + 0.825}] 3.83
        rect mcon [expr {$x0 - 0.70}] 3.66 [expr {$x0 - 0.53}] 3.83
        rect m1 [expr {$x0 - 0.80}] 3.60 [expr {$x0 - 0.43}] 3.89
        pin IN m1 [expr {$x0 - 0.80}] 3.60 [expr {$x0 - 0.43}] 3.89 1
    } else {
        rect li [expr {$x0 - $stage_pitch + 1.05}] 3.66 [expr {$x0 + 0.825}] 3.83
    }

    # output up to its track
    set xr [expr {$x0 + 1.135}]
    rect mcon [expr {$x0 + 1.05}] 4.02 [expr {$x0 + 1.22}] 4.19
    rect m1   [expr {$xr - 0.16}] 3.975 [expr {$xr + 0.16}] 4.235
    rect via  [expr {$xr - 0.13}] 3.975 [expr {$xr + 0.13}] 4.235
    riser $xr 3.945 $index
}

# =============================================================================
# Switched load and its dummy
# =============================================================================

# Front end shared by the load and the dummy, so that both draw the same
# diffusion and poly.
proc load_devices {x0} {
    foreach {left right} {0.30 1.03  1.30 2.34  2.61 3.34} {
        rect ndiff [expr {$x0 + $left}] 2.78 [expr {$x0 + $right}] 3.20
        rect pdiff [expr {$x0 + $left}] 4.30 [expr {$x0 + $right}] 4.72
    }
    foreach x {0.59 2.90} {
        rect poly [expr {$x0 + $x}] 2.65 [expr {$x0 + $x + 0.15}] 3.45
        rect poly [expr {$x0 + $x}] 3.72 [expr {$x0 + $x + 0.15}] 4.85
    }
    rect poly [expr {$x0 + 1.59}] 2.20 [expr {$x0 + 1.74}] 3.45
    rect poly [expr {$x0 + 1.59}] 3.72 [expr {$x0 + 1.74}] 4.85
    foreach x {0.36 0.80 1.36 2.11 2.67 3.11} {
        rect ndc [expr {$x0 + $x}] 2.84 [expr {$x0 + $x + 0.17}] 3.14
        rect pdc [expr {$x0 + $x}] 4.36 [expr {$x0 + $x + 0.17}] 4.66
    }
}

proc switched_load {x0 bit track} {
    load_devices $x0
    rect poly [expr {$x0 + 0.59}] 3.45 [expr {$x0 + 0.74}] 3.72
    rect poly [expr {$x0 + 2.90}] 3.45 [expr {$x0 + 3.05}] 3.72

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
    riser [expr {$x0 + 1.445}] 4.345 $track
}

# Every terminal of a dummy sits on its own rail.
proc dummy {x0} {
    load_devices $x0
    foreach {left right} {0.36 0.97  1.36 2.28  2.67 3.28} {
        rect li [expr {$x0 + $left}] 0.10 [expr {$x0 + $right}] 3.22
        rect li [expr {$x0 + $left}] 4.28 [expr {$x0 + $right}] 8.68
    }
    rect poly [expr {$x0 + 1.53}] 2.20 [expr {$x0 + 1.80}] 2.53
    rect pc   [expr {$x0 + 1.58}] 2.28 [expr {$x0 + 1.75}] 2.45
    foreach x {0.59 1.59 2.90} {
        rect poly [expr {$x0 + $x - 0.06}] 4.85 [expr {$x0 + $x + 0.21}] 5.23
        rect pc   [expr {$x0 + $x - 0.01}] 4.98 [expr {$x0 + $x + 0.16}] 5.15
    }
    foreach x {0.59 2.90} {
        rect poly [expr {$x0 + $x}] 2.10 [expr {$x0 + $x + 0.15}] 2.65
        rect poly [expr {$x0 + $x - 0.06}] 1.77 [expr {$x0 + $x + 0.21}] 2.10
        rect pc   [expr {$x0 + $x - 0.01}] 1.85 [expr {$x0 + $x + 0.16}] 2.02
    }
    rect li [expr {$x0 + 0.36}] 1.77 [expr {$x0 + 3.28}] 2.53
    rect li [expr {$x0 + 0.36}] 4.90 [expr {$x0 + 3.28}] 5.23
}

# =============================================================================
# Top cell
# =============================================================================

# A saved copy in the folder would be loaded and painted over.
file delete -force fine_line.mag
load fine_line -silent
box values 0 0 0 0

for {set index 1} {$index <= $stage_count} {incr index} {
    stage [expr {($index - 1) * $stage_pitch}] $index
}

dummy $load_origin
for {set bit 0} {$bit < $load_count} {incr bit} {
    switched_load [expr {$load_origin + ($bit + 1) * $load_pitch}] $bit [expr {$bit % $stage_count + 1}]
}
dummy [expr {$load_origin + ($load_count + 1) * $load_pitch}]
set right_edge [expr {$load_origin + ($load_count + 2) * $load_pitch}]

# rails, taps and well
set left_edge -1.0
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
set track_left  [expr {1.135 - 0.25}]
set track_right [expr {$load_origin + $load_count * $load_pitch + 1.445 + 0.25}]
for {set index 1} {$index <= $stage_count} {incr index} {
    set y [track_y $index]
    rect m3 $track_left $y $track_right [expr {$y + $track_width}]
    if {$index < $stage_count} {
        tag stage$index m3 $track_left $y [expr {$track_left + 0.4}] [expr {$y + $track_width}]
    }
}
set y [track_y $stage_count]
pin OUT m3 [expr {$track_right - 0.4}] $y $track_right [expr {$y + $track_width}] 34
pin VDD m1 $left_edge [lindex $rail_vdd 0] [expr {$left_edge + 0.5}] [lindex $rail_vdd 1] 35
pin VSS m1 $left_edge [lindex $rail_vss 0] [expr {$left_edge + 0.5}] [lindex $rail_vss 1] 36

# =============================================================================
# Checks and output
# =============================================================================

select top cell
drc check
drc catchup
puts "fine_line: Magic DRC [drc listall count total]"

box values 0 0 0 0
set bbox [box values]
gds write fine_line.gds
save fine_line.mag
quit -noprompt
