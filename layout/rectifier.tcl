# Cross-coupled rectifier layout

units microns
drc off
load rectifier
box 0 0 0 0

# Paint a rectangle across the axis, with x given directly
# TopVia1 is drawn 0.45 um inside the rectangle, because TopMetal1 must enclose it by 0.42 um.
proc span {layers x1 y1 x2 y2} {
    foreach layer $layers {
        if {$layer eq "via5"} {
            box [expr {$x1 + 0.45}]um [expr {$y1 + 0.45}]um [expr {$x2 - 0.45}]um [expr {$y2 - 0.45}]um
        } else {
            box ${x1}um ${y1}um ${x2}um ${y2}um
        }
        paint $layer
    }
}

# Paint a rectangle on the current half
# Coordinates are distances d from the axis, drawn at x = -d for the RFP half and x = +d for the RFN half.
proc rect {layers d1 y1 d2 y2} {
    global side
    if {$side > 0} {
        span $layers $d1 $y1 $d2 $y2
    } else {
        span $layers [expr {-$d2}] $y1 [expr {-$d1}] $y2
    }
}

# Place a generated device with its centre at distance d and height y
proc place {device name d y args} {
    global side
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [expr {$side * $d - $half_width}] [expr {$y - $half_height}]
    select clear
}

# Define the via stacks
set stack_m2_m4 {metal2 metal3 metal4 via2 via3}
set stack_m3_m4 {metal3 metal4 via3}
set stack_m3_tm1 {metal3 metal4 metal5 metal6 via3 via4 via5}
set stack_m2_tm1 {metal2 metal3 metal4 metal5 metal6 via2 via3 via4 via5}
set stack_m3_m5 {metal3 metal4 metal5 via3 via4}
set stack_m2_m5 {metal2 metal3 metal4 metal5 via2 via3 via4}

# Set the rows and buses
set vss_bottom 0.0
set vss_top 3.0
set nmos_y 6.5
set rf_bottom 10.5
set rf_top 16.5
set pmos_y 20.1
set vrect_bottom 24.0
set vrect_top 27.0

# Set the device columns
set clamp_d 8.0
set nmos_d 24.3
set pmos_d 48.4
set nmos_pitch 0.83
set pmos_pitch 0.78

# Strap a switch or clamp row on metal3
# Strips with odd index are drains. The gate bar that leaves the row faces the RF bus.
proc switch_row {center_d center_y fingers pitch is_nmos to_bus} {
    global rf_bottom rf_top vss_top vrect_bottom
    set first [expr {$center_d - $fingers * $pitch / 2.0}]
    set strip_low [expr {$center_y - 2.17}]
    set strip_high [expr {$center_y + 2.17}]
    if {$is_nmos} {
        set gate_low [expr {$center_y + 2.69}]
        set gate_high [expr {$center_y + 3.1}]
        set ring_edge [expr {$center_y - 3.1}]
        set source_end [expr {$vss_top - 0.5}]
        set drain_end [expr {$rf_bottom + 0.5}]
    } else {
        set gate_low [expr {$center_y - 3.1}]
        set gate_high [expr {$center_y - 2.69}]
        set ring_edge [expr {$center_y + 3.1}]
        set source_end [expr {$vrect_bottom + 0.5}]
        set drain_end [expr {$rf_top - 0.5}]
    }
    for {set j 0} {$j <= $fingers} {incr j} {
        set d [expr {$first + $j * $pitch}]
        rect {metal2 metal3 via2} [expr {$d - 0.1}] $strip_low [expr {$d + 0.1}] $strip_high
        if {$j % 2} {
            set strap_end [expr {$to_bus ? $drain_end : $center_y}]
        } else {
            set strap_end $source_end
        }
        rect metal3 [expr {$d - 0.25}] [expr {min($strip_low - 0.1, $strap_end)}] [expr {$d + 0.25}] [expr {max($strip_high + 0.1, $strap_end)}]
    }

    # tie the guard ring to its rail on metal1
    set ring_first [expr {$first - 0.3}]
    set ring_last [expr {$first + $fingers * $pitch + 0.3}]
    if {$is_nmos} {
        rect metal1 $ring_first $source_end $ring_last $ring_edge
    } else {
        rect metal1 $ring_first $ring_edge $ring_last $source_end
    }

    # join both rows of gate contacts
    set bar_first [expr {$first + $pitch / 2.0 - 0.12}]
    set bar_last [expr {$first + ($fingers - 0.5) * $pitch + 0.12}]
    rect metal2 $bar_first $gate_low $bar_last $gate_high
    rect metal2 $bar_first [expr {2 * $center_y - $gate_high}] $bar_last [expr {2 * $center_y - $gate_low}]
    return [list $bar_first $gate_low $gate_high]
}

# Draw one half
proc half {} {
    global side clamp_d nmos_d pmos_d nmos_pitch pmos_pitch nmos_y pmos_y
    global vss_bottom vss_top rf_bottom rf_top vrect_bottom vrect_top
    global stack_m2_m4 stack_m3_m4 stack_m3_tm1 stack_m2_tm1 stack_m3_m5 stack_m2_m5
    set tag [expr {$side > 0 ? 2 : 1}]

    # place switches and clamps
    place sg13_hv_nmos mn$tag $nmos_d $nmos_y w 5 l 0.45 nf 32 guard 1 conn_gates 0
    place sg13_hv_nmos kn$tag $clamp_d $nmos_y w 5 l 0.45 nf 2 guard 1 conn_gates 0
    place sg13_hv_pmos mp$tag $pmos_d $pmos_y w 5 l 0.4 nf 96 guard 1 conn_gates 0
    place sg13_hv_pmos kp$tag $clamp_d $pmos_y w 5 l 0.4 nf 2 guard 1 conn_gates 0

    # strap the rows
    set nmos_gate [switch_row $nmos_d $nmos_y 32 $nmos_pitch 1 1]
    set pmos_gate [switch_row $pmos_d $pmos_y 96 $pmos_pitch 0 1]
    switch_row $clamp_d $nmos_y 2 $nmos_pitch 1 0
    switch_row $clamp_d $pmos_y 2 $pmos_pitch 0 0

    # draw the rails and the RF bus
    rect {metal1 metal2 metal3 via1 via2} 0 $vss_bottom 99.0 $vss_top
    rect {metal1 metal2 metal3 via1 via2} 0 $vrect_bottom 113.5 $vrect_top
    rect {metal3} 5.0 $rf_bottom 87.0 $rf_top
    rect {metal3 metal4 via3} 10.5 [expr {$rf_bottom + 0.6}] 87.0 [expr {$rf_top - 0.6}]

    # route the own gates to the channel on metal3
    set gn_low [lindex $nmos_gate 1]
    set gn_high [lindex $nmos_gate 2]
    rect metal2 10.0 $gn_low [lindex $nmos_gate 0] $gn_high
    rect {metal2 metal3 via2} 10.0 $gn_low 10.6 $gn_high
    rect metal3 1.0 $gn_low 10.6 $gn_high
    rect $stack_m3_m4 1.0 $gn_low 2.0 $gn_high
    set gp_low [lindex $pmos_gate 1]
    set gp_high [lindex $pmos_gate 2]
    rect metal2 10.0 $gp_low [lindex $pmos_gate 0] $gp_high
    rect {metal2 metal3 via2} 10.0 $gp_low 10.6 $gp_high
    rect metal3 3.0 $gp_low 10.6 $gp_high
    rect $stack_m3_m4 3.0 $gp_low 4.0 $gp_high

    # join the clamp drains to the gate lines
    rect metal3 [expr {$clamp_d - 0.25}] $nmos_y [expr {$clamp_d + 0.25}] $gn_high
    rect metal3 [expr {$clamp_d - 0.25}] $gp_low [expr {$clamp_d + 0.25}] $pmos_y

    # run the gate trunks in the channel
    rect metal4 1.0 -6.0 2.0 11.3
    rect metal4 3.0 12.0 4.0 32.0

    # lift the RF bus to TopMetal1
    # The two risers sit at different heights, so that the TopMetal1 crossings never meet.
    if {$side < 0} {
        rect $stack_m3_tm1 5.0 14.4 7.0 16.4
    } else {
        rect $stack_m3_tm1 5.0 10.6 7.0 12.6
    }
}

# Cross the clamp gates to the opposite trunks
# Each pair of crossings uses two heights, because both lines share Metal2 at the axis.
proc cross_gates {} {
    global nmos_y pmos_y clamp_d stack_m2_m4
    set kn_top [expr {$nmos_y + 3.1}]
    set kp_bottom [expr {$pmos_y - 3.1}]
    set jog_low [expr {$clamp_d - 0.4}]
    set jog_high $clamp_d

    # route the NMOS clamp gates
    span metal2 [expr {-$jog_high}] $kn_top [expr {-$jog_low}] 10.4
    span metal2 [expr {-$jog_high - 0.2}] 10.0 2.0 10.4
    span $stack_m2_m4 1.0 10.0 2.0 10.4
    span metal2 $jog_low $kn_top $jog_high 11.3
    span metal2 -2.0 10.9 [expr {$jog_high + 0.2}] 11.3
    span $stack_m2_m4 -2.0 10.9 -1.0 11.3

    # route the PMOS clamp gates
    span metal2 [expr {-$jog_high}] 14.0 [expr {-$jog_low}] $kp_bottom
    span metal2 [expr {-$jog_high - 0.2}] 14.0 4.0 14.4
    span $stack_m2_m4 3.0 14.0 4.0 14.4
    span metal2 $jog_low 14.9 $jog_high $kp_bottom
    span metal2 -4.0 14.9 [expr {$jog_high + 0.2}] 15.3
    span $stack_m2_m4 -4.0 14.9 -3.0 15.3
}

# Carry each coil end to the opposite coupling capacitors
proc cross_rf {} {
    span metal6 -12.0 10.6 7.0 12.6
    span metal6 -7.0 14.4 12.0 16.4
    span metal6 -12.0 -34.5 -9.0 70.5
    span metal6 9.0 -34.5 12.0 70.5
}

# Draw a gate return as straight segments joined by metal2
# Both ends come out at the heads nearest the rail, which needs an even count.
proc resistor {name first_d head_y direction count} {
    set length [expr {340.0 / $count}]
    set half_span [expr {$length / 2.0 + 0.43}]
    set center_y [expr {$head_y + $direction * $half_span}]
    set pad_near [expr {$head_y + $direction * 0.055}]
    set pad_far [expr {$head_y + $direction * 0.425}]
    set far_near [expr {$head_y + $direction * (2 * $half_span - 0.055)}]
    set far_far [expr {$head_y + $direction * (2 * $half_span - 0.425)}]
    for {set k 0} {$k < $count} {incr k} {
        place rhigh $name$k [expr {$first_d + $k}] $center_y w 0.5 l $length bar 0 guard 0
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set d [expr {$first_d + $k}]
        if {$k % 2} {
            rect metal2 [expr {$d - 0.18}] [expr {min($pad_near, $pad_far)}] [expr {$d + 1.18}] [expr {max($pad_near, $pad_far)}]
        } else {
            rect metal2 [expr {$d - 0.18}] [expr {min($far_near, $far_far)}] [expr {$d + 1.18}] [expr {max($far_near, $far_far)}]
        }
    }
}

# Draw the capacitors and gate returns of one half
proc passives {} {
    global side stack_m3_tm1 stack_m2_tm1 stack_m3_m5 stack_m2_m5
    set tag [expr {$side > 0 ? 2 : 1}]

    # place the PMOS gate coupling above the VRECT bus
    place cap_cmim ccp$tag 31.1 49.6 w 40 l 40 lmax 60 wmax 60
    place cap_cmim cdp$tag 77.4 54.6 w 50 l 50 lmax 60 wmax 60

    # join the bottom plates to the GP trunk
    rect metal5 51.5 29.0 52.0 70.2
    rect {metal4 metal5 via4} 3.0 30.0 4.0 32.0
    rect metal5 3.0 30.0 10.6 32.0

    # tie the shunt top plate to VRECT
    rect metal6 70.0 24.5 80.0 31.0
    rect $stack_m3_tm1 70.0 24.5 80.0 26.5

    # join the PMOS gate return to GP1 and VRECT
    resistor rp$tag 105.0 31.0 1 8
    rect metal2 104.82 27.6 105.18 31.2
    rect $stack_m2_m5 104.5 27.6 105.5 28.8
    rect metal5 102.5 27.6 105.5 29.5
    rect metal2 111.82 26.5 112.18 31.2

    # place the NMOS gate coupling below the VSS bus
    place cap_cmim ccn$tag 26.6 -18.1 w 31 l 31 lmax 60 wmax 60
    place cap_cmim cdn$tag 67.6 -22.6 w 40 l 40 lmax 60 wmax 60

    # join the coupling bottom plate to the GN trunk and the shunt top plate
    rect {metal4 metal5 via4} 1.0 -6.0 2.0 -4.0
    rect metal5 1.0 -6.0 10.6 -4.0
    rect metal5 42.5 -20.0 46.0 -16.0
    rect metal6 43.6 -20.0 48.5 -16.0
    rect {metal5 metal6 via5} 43.6 -20.0 46.0 -16.0

    # tie the shunt bottom plate to VSS
    rect metal5 50.0 -2.5 85.0 2.6
    rect $stack_m3_m5 50.0 0.4 85.0 2.6

    # join the NMOS gate return to GN1 and VSS
    resistor rn$tag 90.0 -2.5 -1 8
    rect metal2 89.82 -2.7 90.18 -2.0
    rect $stack_m2_tm1 89.4 -2.25 91.4 -0.25
    rect metal6 80.0 -4.5 91.4 -0.25
    rect metal2 96.82 -2.7 97.18 0.5
}

# Label the ports on the buses
proc ports {} {
    foreach {name layer x1 y1 x2 y2} {
        RFP metal3 -60.0 12.0 -50.0 15.0
        RFN metal3 50.0 12.0 60.0 15.0
        VRECT metal2 -5.0 24.5 5.0 26.5
        VSS metal2 -5.0 0.5 5.0 2.5
    } {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make
    }
}

# Draw both halves and the crossings
foreach side {-1 1} { half; passives }
cross_gates
cross_rf
ports

# Write the cell
save rectifier
gds write rectifier
quit -noprompt
