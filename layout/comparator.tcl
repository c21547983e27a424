# ============================================================================
# comparator.tcl      drawn continuous-time comparator
# ============================================================================

drc off
load comparator -silent

# corners may be sums such as $x+0.13
proc place {x0 y0 x1 y1} {
    set corners {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend corners [format %.3fum [expr $value]]
    }
    box values {*}$corners
}

proc rect {layer x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    paint $layer
}

proc pin {name layer index x0 y0 x1 y1} {
    place $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# contact column on a source or drain, strapped in li and m1
proc contacts {type x y0 y1} {
    set y0 [expr $y0]
    set y1 [expr $y1]
    rect li $x-0.085 $y0 $x+0.085 $y1
    rect m1 $x-0.13  $y0 $x+0.13  $y1
    set count [expr {int(($y1 - $y0 - 0.33) / 0.36) + 1}]
    set start [expr {($y0 + $y1 - 0.17 - 0.36 * ($count - 1)) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + 0.36 * $i}]
        rect $type $x-0.085 $y $x+0.085 $y+0.17
        rect mcon  $x-0.085 $y $x+0.085 $y+0.17
    }
}

# poly contact at (x, y) with its li pad, and an m1 pad unless told
proc gate_pad {x y {metal 1}} {
    rect poly $x-0.165 $y-0.165 $x+0.165 $y+0.165
    rect pc   $x-0.085 $y-0.085 $x+0.085 $y+0.085
    rect li   $x-0.085 $y-0.165 $x+0.085 $y+0.165
    if {$metal} {
        rect mcon $x-0.085 $y-0.085 $x+0.085 $y+0.085
        rect m1   $x-0.13  $y-0.165 $x+0.13  $y+0.165
    }
}

# m1 to m2 via on a 0.32 um line whose lower edge is y
proc via {x y} {
    rect m1  $x-0.13 $y      $x+0.13 $y+0.32
    rect m2c $x-0.13 $y+0.03 $x+0.13 $y+0.29
}

# one diffusion with vertical gates of the given lengths, centred on xc
proc fingers {diff fet contact xc y w lengths} {
    set total [expr {0.29 * ([llength $lengths] + 1)}]
    foreach length $lengths { set total [expr {$total + $length}] }
    set x [expr {$xc - $total / 2}]
    rect $diff $x $y $x+$total $y+$w
    set regions {}
    foreach length $lengths {
        lappend regions [expr {$x + 0.145}]
        set gate [expr {$x + 0.29}]
        rect poly $gate $y-0.13 $gate+$length $y+$w+0.13
        if {$fet ne ""} { rect $fet $gate $y $gate+$length $y+$w }
        set x [expr {$gate + $length}]
    }
    lappend regions [expr {$x + 0.145}]
    foreach region $regions { contacts $contact $region $y $y+$w }
}

# kit generator in a cell of its own, placed and flattened
proc device {name generator params x y} {
    load $name -silent
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    load comparator -silent
    getcell $name child 0 0 parent ${x}um ${y}um
    identify $name
    flatten -doinplace $name
}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The pair row sits at y = 0 and is centred on x = 0. The inputs run below
# it, outb and outa above it, so no switching node passes between the gate
# contacts and the input lines. The cross capacitors stand at either end of
# the pair row, the park switch above the output lines, the load in the
# n-well on top, and the tail and bias units fill the lower half.
set upper_y   -1.15
set lower_y   -1.65
set outb_y     4.65
set outa_y     5.80
set switch_y   6.75
set park_y     8.00
set load_y     8.90
set cap_x     10.20
set cap_y      1.90
set array_top -2.80
set ring_top  -2.45
set ring_low -29.55

# centres of the source and drain bands and of the gate stripes below
proc band_y   {band}   { expr {$::array_top - 4.29 * $band - 0.145} }
proc stripe_y {stripe} { expr {$::array_top - 4.29 * $stripe + 2} }

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Row D A B B A D: sources and drains outa tail outb tail outa. The
# dummies have drain, source and gate on outa, so LVS drops them, and their
# gates are joined at the top, away from the input lines.
fingers ndiff nfetlvt ndc 0 0 3.85 {2.2 2.2 2.2 2.2 2.2 2.2}

foreach x {-3.735 -1.245 1.245 3.735} {
    rect poly $x-1.1 -0.515 $x+1.1 0
    gate_pad $x -0.35
}

foreach side {-1 1} {
    set x [expr {6.225 * $side}]
    set end [expr {7.47 * $side}]
    rect poly $x-1.1 3.85 $x+1.1 4.2
    gate_pad $x 4.2 0
    rect li [expr {min($x, $end)}] 4.115 [expr {max($x, $end)}] 4.285
    rect li $end-0.085 3.85 $end+0.085 4.285
}

# The input lines swap tracks at x = 0, so inp on the left mirrors inn on
# the right and both see the same neighbours at the same distance. The
# lower tracks run on to the cross capacitors.
set span  3.90
set reach 10.45
rect m2 -$span  $upper_y 0.13   $upper_y+0.32
rect m2 -0.13   $lower_y $reach $lower_y+0.32
rect m2 -$reach $lower_y -0.35  $lower_y+0.32
rect m2 0.35    $upper_y $span  $upper_y+0.32
rect m1 -0.13 $lower_y 0.13 $upper_y+0.32
via 0 $upper_y
via 0 $lower_y
rect via2 -0.68 $lower_y+0.02 -0.40 $lower_y+0.30
rect via2  0.40 $upper_y+0.02  0.68 $upper_y+0.30
rect m3   -0.705 $lower_y-0.005 0.705 $upper_y+0.325

foreach {x y} [list -3.735 $upper_y 3.735 $lower_y \
                    1.245 $upper_y -1.245 $lower_y] {
    rect m1 $x-0.13 $y $x+0.13 -0.205
    via $x $y
}

# ----------------------------------------------------------------------------
# Cross capacitors
# ----------------------------------------------------------------------------
# C1 (inp to outb) at the right mirrors C2 (inn to outa) at the left. Each
# top plate drops in m4 to the lower input track beneath it, and each
# bottom plate rises in m3 to its output line.
# The m4 plate over each rising strap makes up the wiring coupling that the
# pair's drain straps add beside their own gates. Extracted, inp couples
# about 0.07 fF more to outb than inn does, and inn 0.08 fF more to outa
# than inp; any less and the uncancelled Miller charge lifts the trim step
# at the ramp over 1.0 mV at ff_hot. C2's plate is longer because outa's
# line lies higher.
foreach {side line plate} {1 outb 3.45 -1 outa 4.35} {
    set x [expr {$cap_x * $side}]
    set y $cap_y
    rect m3     $x-0.70 $y-0.70 $x+0.70 $y+0.70
    rect mimcap $x-0.50 $y-0.50 $x+0.50 $y+0.50
    rect mimcc  $x-0.16 $y-0.16 $x+0.16 $y+0.16
    rect m4     $x-0.20 $lower_y-0.05 $x+0.20 $y+0.20

    rect m3   $x-0.20 $lower_y-0.05 $x+0.20 $lower_y+0.37
    rect via3 $x-0.16 $lower_y      $x+0.16 $lower_y+0.32
    set drop [expr {$x - 0.55 * $side}]
    rect m3   [expr {min($x, $drop) - 0.20}] $lower_y-0.05 [expr {max($x, $drop) + 0.20}] $lower_y+0.37
    rect via2 $drop-0.14 $lower_y+0.02 $drop+0.14 $lower_y+0.30

    set rise [expr {$x + 0.85 * $side}]
    set top [set ${line}_y]
    set outer [expr {$rise + 0.80 * $side}]
    set inner [expr {$rise - 0.50 * $side}]
    rect m3   [expr {min($inner, $outer)}] $y [expr {max($inner, $outer)}] $top+0.36
    rect via2 $rise-0.14 $top+0.02 $rise+0.14 $top+0.30
    rect m4   [expr {min($x, $outer) - 0.20}] $y-0.20 [expr {max($x, $outer) + 0.20}] $y+0.20
    rect m4   [expr {min($inner, $outer)}] $y [expr {max($inner, $outer)}] $y+$plate
}

# ----------------------------------------------------------------------------
# Preamplifier outputs
# ----------------------------------------------------------------------------
# The lines are kept short and apart because their coupling loads outb,
# which sets the decision delay.
rect m2 -0.13  $outb_y 14.92 $outb_y+0.32
rect m2 -13.00 $outa_y 13.00 $outa_y+0.32

foreach x {-7.47 -4.98 4.98 7.47} {
    rect m1 $x-0.13 0 $x+0.13 $outa_y+0.32
    via $x $outa_y
}

# outb runs straight up from the pair into the load
rect m1 -0.13 0 0.13 $load_y
via 0 $outb_y

# tail from the pair down to the sink
foreach x {-2.49 2.49} {
    rect m1 $x-0.13 [band_y 3]-0.145 $x+0.13 3.85
}

# ----------------------------------------------------------------------------
# Park switch
# ----------------------------------------------------------------------------
# MK ties outb (left) to outa (right) above the output lines, where the
# lines shield its gate from the pair, because park swings the full supply
# while the inputs float and 0.01 fF more to one input than to the other
# moves the offset by about 0.09 mV.
fingers ndiff nfetlvt ndc 0.22 $switch_y 0.42 {0.15}
rect m1 0.31 $outa_y 0.57 $switch_y+0.42
via 0.44 $outa_y
rect poly 0.145 $switch_y+0.42 0.295 $switch_y+0.77
gate_pad 0.22 $switch_y+0.77 0
rect li   0.22  $switch_y+0.685 1.085 $switch_y+0.855
rect mcon 0.915 $switch_y+0.685 1.085 $switch_y+0.855
rect m1   0.87  $switch_y+0.61  1.13  $park_y+0.32
via 1.0 $park_y
rect m2 0.87 $park_y 11.33 $park_y+0.32

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------
# Row D A B B A D of pfet_01v8_lvt: outa vdd outb vdd outa, outer ends on
# outa. A poly bar below joins the four active gates to outa.
fingers pdiff pfetlvt pdc 0 $load_y 7 {4 4 4 4 4 4}
rect poly -8.435 $load_y-0.53 8.435 $load_y-0.2
foreach x {-6.435 -2.145 2.145 6.435} {
    rect poly $x-2 $load_y-0.53 $x+2 $load_y
}
foreach x {-3.2 3.2} {
    gate_pad $x $load_y-0.365
    rect m1 $x-0.13 $outa_y $x+0.13 $load_y-0.365
    via $x $outa_y
}
foreach x {-12.87 -8.58 8.58 12.87} {
    rect m1 $x-0.13 $outa_y $x+0.13 $load_y
    via $x $outa_y
}

# dummy gates to the outer ends on outa
foreach side {-1 1} {
    set x [expr {10.725 * $side}]
    set end [expr {12.87 * $side}]
    rect poly $x-2 $load_y+7 $x+2 $load_y+7.35
    gate_pad $x $load_y+7.35 0
    rect li [expr {min($x, $end)}] $load_y+7.265 [expr {max($x, $end)}] $load_y+7.435
    rect li $end-0.085 $load_y+7 $end+0.085 $load_y+7.435
}

# ----------------------------------------------------------------------------
# Second stage and output inverter
# ----------------------------------------------------------------------------
fingers pdiff pfetlvt pdc 14.79 $load_y 2.5 {1}
gate_pad 14.79 $load_y-0.35
rect poly 14.29 $load_y-0.515 15.29 $load_y
rect m1 14.66 $outb_y 14.92 $load_y-0.35
via 14.79 $outb_y

set sink_y [expr {$load_y - 2.0}]
set gate_y [expr {$load_y - 0.75}]
fingers pdiff "" pdc 16.565 $load_y 1 {0.15}
fingers ndiff "" ndc 16.565 $sink_y 0.5 {0.15}
rect poly 16.49 $sink_y 16.64 $load_y
gate_pad 16.565 $gate_y 0

# out
rect m1 16.655 $sink_y 16.915 $load_y+1

# Stage leaves M6 over the top and drops at the right edge, clear of the
# outb contact, because any outb to stage coupling is multiplied by the
# second stage's gain.
set stage_x 17.6
set stage_top [expr {$load_y + 2.5}]
rect li   15.35          $stage_top     15.52          $stage_top+0.37
rect li   15.35          $stage_top+0.2 $stage_x+0.085 $stage_top+0.37
rect li   16.48          $gate_y-0.085  $stage_x+0.085 $gate_y+0.085
rect mcon $stage_x-0.085 $stage_top+0.2 $stage_x+0.085 $stage_top+0.37
rect mcon $stage_x-0.085 $gate_y-0.085  $stage_x+0.085 $gate_y+0.085

# ----------------------------------------------------------------------------
# N-well and vdd
# ----------------------------------------------------------------------------
set rail_y [expr {$load_y + 7.8}]
rect nwell -13.40 $load_y-0.8 17.30 $load_y+8.9
rect nsd   -13.20 $rail_y      17.10 $rail_y+0.3
rect li    -13.20 $rail_y-0.02 17.10 $rail_y+0.32
rect m1    -13.20 $rail_y      17.10 $rail_y+0.4
for {set x -12.9} {$x < 17.0} {set x [expr {$x + 0.6}]} {
    rect nsc  $x-0.085 $rail_y+0.065 $x+0.085 $rail_y+0.235
    rect mcon $x-0.085 $rail_y+0.065 $x+0.085 $rail_y+0.235
}
foreach x {-4.29 4.29 14.145 16.345} {
    rect m1 $x-0.13 $load_y $x+0.13 $rail_y+0.4
}

# ----------------------------------------------------------------------------
# Tail sink and second-stage bias
# ----------------------------------------------------------------------------
# 50 columns of 0.42 um diffusion under six 4 um poly stripes make 300
# exact 0.42/4 units: four stripes of M5 (vbn) above two of M7 (stage_bias).
# Bands from the top: vss tail vss tail vss stage vss.
set columns 50
set edge [expr {($columns - 1) * 0.345 + 0.21}]
set bottom [expr {$array_top - 26.03}]
for {set k 0} {$k < $columns} {incr k} {
    set x [expr {($k - 24.5) * 0.69}]
    rect ndiff $x-0.21 $bottom $x+0.21 $array_top
}
for {set band 0} {$band < 7} {incr band} {
    set y [band_y $band]
    rect li -$edge+0.045 $y-0.085 $edge-0.045 $y+0.085
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {($k - 24.5) * 0.69}]
        rect ndc $x-0.085 $y-0.085 $x+0.085 $y+0.085
    }
}
for {set stripe 1} {$stripe <= 6} {incr stripe} {
    set y [expr {$array_top - 4.29 * $stripe}]
    rect poly -17.68 $y $edge+0.13 $y+4
    rect pc   -17.60 $y+1.915 -17.43 $y+2.085
    rect li   -17.68 $y+1.915 -17.35 $y+2.085
    rect mcon -17.60 $y+1.915 -17.43 $y+2.085
}

# strap contacts on their bands
proc tap_band {x bands} {
    foreach band $bands {
        set y [band_y $band]
        rect mcon $x-0.085 $y-0.085 $x+0.085 $y+0.085
    }
}
foreach x {-2.49 2.49} { tap_band $x {1 3} }
rect m1 $stage_x-0.13 [band_y 5]-0.145 $stage_x+0.13 $stage_top+0.43
rect li  $edge-0.045 [band_y 5]-0.085 $stage_x+0.13 [band_y 5]+0.085
tap_band $stage_x {5}

# gate lines
set vbn_top -3.40
rect m1 -17.645 [stripe_y 4]-0.145 -17.385 $vbn_top
rect m1 -17.645 -28.20 -17.385 [stripe_y 5]+0.145

# ----------------------------------------------------------------------------
# Stage bias resistor
# ----------------------------------------------------------------------------
# Five 22 um segments of res_high_po in series, vbn at the top of the
# right one and stage_bias at the foot of the left one.
set res_y -15.5
set segments {-18.9 -20.1 -21.3 -22.5 -23.7}
foreach x $segments index {1 2 3 4 5} {
    device r$index sky130_fd_pr__res_high_po_0p35 {l 22 guard 0} $x $res_y
}
set foot [expr {$res_y - 12.1}]
set head [expr {$res_y + 11.8}]
rect m1 -20.225 $foot -18.775 $foot+0.3
rect m1 -22.625 $foot -21.175 $foot+0.3
rect m1 -21.425 $head -19.975 $head+0.3
rect m1 -23.825 $head -22.375 $head+0.3
rect m1 -19.025 $head -17.385 $head+0.3
rect m1 -23.83 -28.20 -23.57 -27.88
rect m2c -23.83 -28.17 -23.57 -27.91
rect m2c -17.645 -28.17 -17.385 -27.91
rect m2 -23.83 -28.20 -17.385 -27.88

# ----------------------------------------------------------------------------
# Substrate ties and vss
# ----------------------------------------------------------------------------
rect psd -17.20 $ring_top 17.20 $ring_top+0.3
rect li  -17.20 $ring_top-0.02 17.20 $ring_top+0.32
rect psd -24.30 $ring_low 17.20 $ring_low+0.3
rect li  -24.30 $ring_low-0.02 17.20 $ring_low+0.32
rect m1  -24.30 $ring_low 17.20 $ring_low+0.3
for {set x -16.9} {$x < 17.0} {set x [expr {$x + 0.6}]} {
    rect psc $x-0.085 $ring_top+0.065 $x+0.085 $ring_top+0.235
}
for {set x -24.0} {$x < 17.0} {set x [expr {$x + 0.6}]} {
    rect psc  $x-0.085 $ring_low+0.065 $x+0.085 $ring_low+0.235
    rect mcon $x-0.085 $ring_low+0.065 $x+0.085 $ring_low+0.235
}
set ring_high [expr {$ring_top + 0.3}]
foreach {x top} [list -15.9 $ring_high -11.2 $ring_high \
        -6.21 $ring_high 6.21 $ring_high 11.2 $ring_high 16.345 $sink_y+0.5] {
    rect m1 $x-0.13 $ring_low $x+0.13 $top
    rect mcon $x-0.085 $ring_top+0.065 $x+0.085 $ring_top+0.235
    tap_band $x {0 2 4 6}
}

# ----------------------------------------------------------------------------
# Park transmission gate and park inverter
# ----------------------------------------------------------------------------
# MKP and the inverter that drives its gate sit right of the second stage,
# in an extension of the load's n-well. outb and outa reach MKP over the
# stage strap, the only crossing of outb with stage.
set tg_x      19.5
set tg_y       3.4
set inv_x     21.5
set inv_n_y    1.6
set park_in_x 22.4
set stage_link_y 6.9

rect nwell 17.30 2.60 23.00 $load_y+8.9

fingers pdiff pfetlvt pdc $tg_x $tg_y 2 {0.35}
rect poly $tg_x-0.175 $tg_y-0.615 $tg_x+0.175 $tg_y
gate_pad $tg_x $tg_y-0.45 0
rect m2 14.92 $outb_y $tg_x-0.19 $outb_y+0.32
via $tg_x-0.32 $outb_y
rect m2 13.00 $outa_y $tg_x+0.45 $outa_y+0.32
rect m1 $tg_x+0.19 $tg_y+2 $tg_x+0.45 $outa_y+0.32
via $tg_x+0.32 $outa_y

fingers pdiff "" pdc $inv_x $tg_y 0.42 {0.15}
fingers ndiff "" ndc $inv_x $inv_n_y 0.42 {0.15}
rect poly $inv_x-0.075 $inv_n_y+0.42 $inv_x+0.075 $tg_y
rect poly $inv_x-0.075 2.55 $park_in_x 2.85
gate_pad $park_in_x 2.70

# park_b from the inverter's left contacts to MKP's gate
rect li $tg_x $tg_y-0.535 $inv_x-0.135 $tg_y-0.365
rect li $inv_x-0.305 $inv_n_y+0.42 $inv_x-0.135 $tg_y

# MKS above the inverter's pfet, its gate on park_b and its drain on stage
set pull_y 4.4
fingers pdiff "" pdc $inv_x $pull_y 0.42 {0.15}
rect poly $inv_x-0.075 $pull_y+0.42 $inv_x+0.075 $pull_y+1.05
gate_pad $inv_x $pull_y+1.05 0
rect li 20.20 $pull_y+0.965 $inv_x $pull_y+1.135
rect li 20.20 $tg_y-0.535 20.37 $pull_y+1.135
rect m1 $inv_x-0.35 $pull_y $inv_x-0.09 $stage_link_y+0.32
via $inv_x-0.22 $stage_link_y
rect m2 $stage_x-0.13 $stage_link_y $inv_x-0.09 $stage_link_y+0.32
via $stage_x $stage_link_y

# park, vdd and vss
rect m2 11.33 $park_y $park_in_x+0.13 $park_y+0.32
rect m1 $park_in_x-0.13 2.535 $park_in_x+0.13 $park_y
via $park_in_x $park_y
rect m1 $inv_x+0.09 $tg_y $inv_x+0.35 $rail_y+0.4
rect m1 17.10 $rail_y $inv_x+0.35 $rail_y+0.4
rect m1 $inv_x+0.09 $ring_top-0.02 $inv_x+0.35 $inv_n_y+0.42
rect li 17.20 $ring_top-0.02 $inv_x+0.35 $ring_top+0.32
rect mcon $inv_x+0.135 $ring_top+0.065 $inv_x+0.305 $ring_top+0.235

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin vdd   m1 1 -13.20 $rail_y 17.10 $rail_y+0.4
pin vss   m1 2 -24.30 $ring_low 17.20 $ring_low+0.3
pin vbn   m1 3 -17.645 -8.0 -17.385 $vbn_top
pin park  m2 4 10.50 $park_y 11.33 $park_y+0.32
pin inp   m2 5 -$span $upper_y -0.35 $upper_y+0.32
pin inn   m2 6 0.35 $upper_y $span $upper_y+0.32
pin outa  m2 7 -13.00 $outa_y 13.00 $outa_y+0.32
pin outb  m2 8 -0.13 $outb_y 14.92 $outb_y+0.32
pin out   m1 9 16.655 $sink_y 16.915 $load_y+1

select top cell
gds write comparator.gds
quit -noprompt
