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
# it, outa and outb above it, so no switching node passes between the gate
# contacts and the input lines. The load is in the n-well on top and the
# tail and bias units fill the lower half.
set upper_y   -1.15
set lower_y   -1.65
set outb_y     4.30
set outa_y     5.95
set load_y     7.00
set switch_y   4.30
set park_y     6.45
set array_top -2.80
set ring_top  -2.45
set ring_low -29.55

# centres of the source and drain bands and of the gate stripes below
proc band_y   {band}   { expr {$::array_top - 4.29 * $band - 0.145} }
proc stripe_y {stripe} { expr {$::array_top - 4.29 * $stripe + 2} }

# ----------------------------------------------------------------------------
# Input pair with neutralisers
# ----------------------------------------------------------------------------
# Row D A B B A D: sources and drains outa tail outb tail outa. The
# dummies have drain, source and gate on outa, so LVS drops them, and their
# gates are joined at the top, away from the input lines.
fingers ndiff nfetlvt ndc 0 0 3.5 {2 2 2 2 2 2}

# MN1 on outb at the right mirrors MN2 on outa at the left.
set neutral 9.2
fingers ndiff nfetlvt ndc -$neutral 0 2.4 {2}
fingers ndiff nfetlvt ndc  $neutral 0 2.4 {2}

foreach x [list -3.435 -1.145 1.145 3.435 -$neutral $neutral] {
    rect poly $x-1 -0.515 $x+1 0
    gate_pad $x -0.35
}

# The neutralisers have less gate edge beside their straps than the pair
# has beside its drains, so an m1 plate on each neutraliser gate, between
# its straps, makes up the wiring coupling. The heights give inp and inn
# equal extracted coupling to outb (right) and outa (left). The left plate
# is taller because the pair couples more to outa than to outb.
foreach {side top} {-1 3.68 1 3.50} {
    set x [expr {$neutral * $side}]
    rect poly $x-1 2.4 $x+1 3.065
    gate_pad $x 2.9
    rect m1 $x-0.875 2.735 $x+0.875 $top
}

foreach side {-1 1} {
    set x [expr {5.725 * $side}]
    set end [expr {6.87 * $side}]
    rect poly $x-1 3.5 $x+1 3.85
    gate_pad $x 3.85 0
    rect li [expr {min($x, $end)}] 3.765 [expr {max($x, $end)}] 3.935
    rect li $end-0.085 3.5 $end+0.085 3.935
}

# The input lines swap tracks at x = 0, so inp on the left mirrors inn on
# the right and both see the same neighbours at the same distance.
set span 9.35
rect m2 -$span $upper_y 0.13  $upper_y+0.32
rect m2 -0.13  $lower_y $span $lower_y+0.32
rect m2 -$span $lower_y -0.35 $lower_y+0.32
rect m2 0.35   $upper_y $span $upper_y+0.32
rect m1 -0.13 $lower_y 0.13 $upper_y+0.32
via 0 $upper_y
via 0 $lower_y
rect via2 -0.68 $lower_y+0.02 -0.40 $lower_y+0.30
rect via2  0.40 $upper_y+0.02  0.68 $upper_y+0.30
rect m3   -0.705 $lower_y-0.005 0.705 $upper_y+0.325

foreach {x y} [list -3.435 $upper_y 3.435 $lower_y $neutral $lower_y \
                    1.145 $upper_y -1.145 $lower_y -$neutral $lower_y] {
    rect m1 $x-0.13 $y $x+0.13 -0.205
    via $x $y
}

# ----------------------------------------------------------------------------
# Park switch and its dummy
# ----------------------------------------------------------------------------
# MK (outb, park) and MKD (outa, vss) are mirror images around x = 0 and
# share the pair's tail straps as sources.
foreach side {-1 1} {
    set x [expr {2.07 * $side}]
    fingers ndiff nfetlvt ndc $x $switch_y 0.42 {0.15}
    rect poly $x-0.075 $switch_y+0.42 $x+0.075 $switch_y+0.77
    gate_pad $x $switch_y+0.77 0
}

# MKD gate to the vss strap at x = -11.2
rect li   -11.285 $switch_y+0.685 -2.07   $switch_y+0.855
rect mcon -11.285 $switch_y+0.685 -11.115 $switch_y+0.855

# Park swings the full supply while the inputs float, and 0.01 fF more to
# one input than to the other moves the offset by about 0.09 mV. It rises
# at MK and runs to its pad in m2 over the load, away from the A finger
# and MN1. The li stub over the A finger matches the MK gate's own
# coupling to the B finger below it.
rect li   2.07  $switch_y+0.685 3.3   $switch_y+0.855
rect mcon 1.985 $switch_y+0.685 2.155 $switch_y+0.855
rect m1   1.94  $switch_y+0.61  2.2   $park_y+0.32
via 2.07 $park_y
via 11.2 $park_y
rect m2 1.94 $park_y 11.33 $park_y+0.32

# park pad
rect m1 11.07 $switch_y+0.40 11.33 $park_y+0.32

# ----------------------------------------------------------------------------
# Preamplifier outputs
# ----------------------------------------------------------------------------
# The lines are kept short and apart because their coupling loads outb,
# which sets the decision delay.
rect m2 -0.13  $outb_y 14.92 $outb_y+0.32
rect m2 -13.00 $outa_y 13.00 $outa_y+0.32

foreach {x line} {
    -10.345 outa  -8.055 outa  -6.87 outa  -4.58 outa
      4.58  outa   6.87  outa   8.055 outb 10.345 outb
} {
    rect m1 $x-0.13 0 $x+0.13 [set ${line}_y]+0.32
    via $x [set ${line}_y]
}
foreach {x line} {-1.85 outa 1.85 outb} {
    rect m1 $x-0.13 $switch_y $x+0.13 [set ${line}_y]+0.32
    via $x [set ${line}_y]
}

# outb runs straight up from the pair into the load
rect m1 -0.13 0 0.13 $load_y
via 0 $outb_y

# tail from the park switches down to the sink
foreach x {-2.29 2.29} {
    rect m1 $x-0.13 [band_y 3]-0.145 $x+0.13 $switch_y+0.42
}

# ----------------------------------------------------------------------------
# Load
# ----------------------------------------------------------------------------
# Row D A B B A D of pfet_01v8_lvt: outa vdd outb vdd outa, outer ends on
# outa. A poly bar below joins the four active gates to outa.
fingers pdiff pfetlvt pdc 0 $load_y 3.5 {4 4 4 4 4 4}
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
    rect poly $x-2 $load_y+3.5 $x+2 $load_y+3.85
    gate_pad $x $load_y+3.85 0
    rect li [expr {min($x, $end)}] $load_y+3.765 [expr {max($x, $end)}] $load_y+3.935
    rect li $end-0.085 $load_y+3.5 $end+0.085 $load_y+3.935
}

# ----------------------------------------------------------------------------
# Second stage and output inverter
# ----------------------------------------------------------------------------
fingers pdiff pfetlvt pdc 14.79 $load_y 1 {1}
gate_pad 14.79 $load_y-0.35
rect poly 14.29 $load_y-0.515 15.29 $load_y
rect m1 14.66 $outb_y 14.92 $load_y-0.35
via 14.79 $outb_y

fingers pdiff "" pdc 16.565 $load_y 1 {0.15}
fingers ndiff "" ndc 16.565 5.0 0.5 {0.15}
rect poly 16.49 5.0 16.64 $load_y
gate_pad 16.565 6.25 0

# out
rect m1 16.655 5.0 16.915 $load_y+1

# Stage leaves M6 over the top and drops at the right edge, clear of the
# outb contact, because any outb to stage coupling is multiplied by the
# second stage's gain.
set stage_x 17.6
rect li   15.35         $load_y+1   15.52         $load_y+1.37
rect li   15.35         $load_y+1.2 $stage_x+0.085 $load_y+1.37
rect li   16.48         6.165       $stage_x+0.085 6.335
rect mcon $stage_x-0.085 $load_y+1.2 $stage_x+0.085 $load_y+1.37
rect mcon $stage_x-0.085 6.165       $stage_x+0.085 6.335

# ----------------------------------------------------------------------------
# N-well and vdd
# ----------------------------------------------------------------------------
rect nwell -13.40 6.20  17.30 11.90
rect nsd   -13.20 11.30 17.10 11.60
rect li    -13.20 11.28 17.10 11.62
rect m1    -13.20 11.30 17.10 11.70
for {set x -12.9} {$x < 17.0} {set x [expr {$x + 0.6}]} {
    rect nsc  $x-0.085 11.365 $x+0.085 11.535
    rect mcon $x-0.085 11.365 $x+0.085 11.535
}
foreach x {-4.29 4.29 14.145 16.345} {
    rect m1 $x-0.13 $load_y $x+0.13 11.70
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
foreach x {-2.29 2.29} { tap_band $x {1 3} }
rect m1 $stage_x-0.13 [band_y 5]-0.145 $stage_x+0.13 $load_y+1.43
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
foreach {x top} [list -15.9 $ring_high -11.2 [expr {$switch_y + 1.1}] \
        -6.21 $ring_high 6.21 $ring_high 11.2 $ring_high 16.345 5.5] {
    rect m1 $x-0.13 $ring_low $x+0.13 $top
    rect mcon $x-0.085 $ring_top+0.065 $x+0.085 $ring_top+0.235
    tap_band $x {0 2 4 6}
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin vdd   m1 1 -13.20 11.30 17.10 11.70
pin vss   m1 2 -24.30 $ring_low 17.20 $ring_low+0.3
pin vbn   m1 3 -17.645 -8.0 -17.385 $vbn_top
pin park  m1 4 11.07 $switch_y+0.40 11.33 $switch_y+1.10
pin inp   m2 5 -$span $upper_y -0.35 $upper_y+0.32
pin inn   m2 6 0.35 $upper_y $span $upper_y+0.32
pin outa  m2 7 -13.00 $outa_y 13.00 $outa_y+0.32
pin outb  m2 8 -0.13 $outb_y 14.92 $outb_y+0.32
pin out   m1 9 16.655 5.0 16.915 $load_y+1

select top cell
gds write comparator.gds
quit -noprompt
