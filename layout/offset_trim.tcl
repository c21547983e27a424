# ============================================================================
# offset_trim.tcl     drawn 5-bit offset trim array
# ============================================================================

drc off
load offset_trim -silent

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

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# The 0.5/8 units stand in one row of 35 slots, slot 0 at x = 0. Bit k owns
# 2^k slots in mirror pairs and bit 0 owns slot 0, so every bit is centred on
# slot 0. F is the fixed unit into sum_b. D is a dummy with drain, gate and
# source on vss, and the one at slot -16 mirrors F. The switches of each
# side join one summing rail, which reaches its output through a common-gate
# device (MCA, MCB) at cg_x, cg_y above the rail's inner end.
#        -17                -8               0              +8               +17
set slots {D D 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 0 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 F D}

set unit_l 8.0
set pitch  1.25
set edge   22.5
set row    [expr {$unit_l + 6.0}]

set cg_x   12.0
set cg_y   [expr {$unit_l + 7.3}]

proc bus_y      {bit} { expr {$::unit_l + 0.7 + 0.5 * (4 - $bit)} }
proc gate_y     {bit} { expr {$::unit_l + 3.3 + 0.5 * $bit} }
proc switch_x   {bit} { expr {(11.5 + $bit) * $::pitch} }
proc inverter_x {bit} { expr {($bit - 2) * 1.6} }

# ----------------------------------------------------------------------------
# Current units
# ----------------------------------------------------------------------------
proc unit {x kind} {
    set l    $::unit_l
    set gate [expr {$x + 0.525}]
    rect ndiff $x-0.25    -0.29 $x+0.25    $l+0.29
    rect poly  $x-0.38    0     $x+0.66    $l
    if {$kind eq "D"} {
        rect li $x-0.085    -0.31 $x+0.085    $l+0.31
        rect li $gate-0.085 -0.31 $gate+0.085 3.665
    } else {
        rect li   $x-0.085    $l-0.02 $x+0.085    $l+0.31
        rect li   $gate-0.085 3.335   $gate+0.085 3.665
        rect mcon $gate-0.085 3.415   $gate+0.085 3.585
        rect mcon $x-0.085    $l+0.06 $x+0.085    $l+0.23
    }
    rect ndc $x-0.085    -0.23   $x+0.085    -0.06
    rect ndc $x-0.085    $l+0.06 $x+0.085    $l+0.23
    rect pc  $gate-0.085 3.415   $gate+0.085 3.585
}

set slot -17
foreach kind $slots {
    set x [expr {$slot * $pitch}]
    unit $x $kind
    if {[string is digit $kind]} {
        set y [bus_y $kind]
        rect m1  $x-0.13 $unit_l  $x+0.13 $y+0.32
        rect m2c $x-0.13 $y+0.03  $x+0.13 $y+0.29
    }
    incr slot
}

# bias gate line
rect m1 -15*$pitch+0.41 3.35 16*$pitch+0.64 3.65
pin vbn m1 3 -1 3.35 1 3.65

# ----------------------------------------------------------------------------
# Unit buses
# ----------------------------------------------------------------------------
for {set bit 0} {$bit < 5} {incr bit} {
    set x [switch_x $bit]
    set y [bus_y $bit]
    rect m2 -$x-0.13 $y $x+0.13 $y+0.32
}

# ----------------------------------------------------------------------------
# Steering switches
# ----------------------------------------------------------------------------
# MAk stands left of the centre and MBk is its mirror image, with the gate
# contact turned towards the centre on both sides.
proc steer {x side bit} {
    set y    $::row
    set pad  [expr {$x - 0.485 * $side}]
    set bus  [bus_y $bit]
    set gate [gate_y $bit]
    rect ndiff $x-0.21 $y $x+0.21 $y+0.73
    rect poly  [expr {min($x - 0.62 * $side, $x + 0.34 * $side)}] $y+0.29 \
               [expr {max($x - 0.62 * $side, $x + 0.34 * $side)}] $y+0.44
    rect poly  $pad-0.135 $y-0.02 $pad+0.135 $y+0.44
    rect li    $x-0.165   $y+0.06 $x+0.165   $y+0.23
    rect li    $x-0.165   $y+0.50 $x+0.165   $y+0.67
    rect li    $pad-0.085 $y-0.02 $pad+0.085 $y+0.31
    rect m1    $x-0.13    $bus    $x+0.13    $y+0.29
    rect m1    $pad-0.13  $gate   $pad+0.13  $y+0.29
    rect m2c   $x-0.13    $bus+0.03  $x+0.13   $bus+0.29
    rect m2c   $pad-0.13  $gate+0.03 $pad+0.13 $gate+0.29
    foreach contact {ndc mcon} {
        rect $contact $x-0.085 $y+0.06 $x+0.085 $y+0.23
        rect $contact $x-0.085 $y+0.50 $x+0.085 $y+0.67
    }
    rect pc   $pad-0.085 $y+0.06 $pad+0.085 $y+0.23
    rect mcon $pad-0.085 $y+0.06 $pad+0.085 $y+0.23
}

for {set bit 0} {$bit < 5} {incr bit} {
    steer -[switch_x $bit] -1 $bit
    steer  [switch_x $bit]  1 $bit
}

# summing rails, from the common-gate sources to the outer switches
set near [expr {$cg_x + 0.515}]
set far  [expr {16 * $pitch + 0.13}]
rect m1 -$far $row+0.47 -$near $row+0.70
rect m1  $near $row+0.47 $far $row+0.70
place -$far $row+0.47 -$near $row+0.70
label sum_a c m1
place $near $row+0.47 $far $row+0.70
label sum_b c m1

# The fixed unit drains straight into sum_b. An open stub of the same length
# hangs from sum_a over the mirror dummy, so both rails carry equal wire.
rect m1    16*$pitch-0.13   $unit_l      $far            $row+0.70
rect m1   -$far             $unit_l      -16*$pitch+0.13 $row+0.70
rect mcon  16*$pitch-0.085  $unit_l+0.06  16*$pitch+0.085 $unit_l+0.23

# ----------------------------------------------------------------------------
# Common-gate devices
# ----------------------------------------------------------------------------
# MCA (outa side, diode) stands left of the centre and MCB (outb side) is its
# mirror image. Each source faces its summing rail, and outa crosses to
# MCB's gate in m2 above the n-well, away from outb.
proc common_gate {side} {
    set xc   [expr {$::cg_x * $side}]
    set y    $::cg_y
    set out  [expr {$xc - 0.645 * $side}]
    set sum  [expr {$xc + 0.645 * $side}]
    rect ndiff   $xc-0.79 $y       $xc+0.79 $y+0.42
    rect poly    $xc-0.5  $y-0.13  $xc+0.5  $y+1.15
    rect nfetlvt $xc-0.5  $y       $xc+0.5  $y+0.42
    foreach x [list $out $sum] {
        rect li   $x-0.085 $y+0.04 $x+0.085 $y+0.38
        rect ndc  $x-0.085 $y+0.125 $x+0.085 $y+0.295
        rect mcon $x-0.085 $y+0.125 $x+0.085 $y+0.295
        rect m1   $x-0.13  $y      $x+0.13  $y+0.42
    }
    rect m1   $sum-0.13 $::row+0.47 $sum+0.13 $y+0.42

    # gate contact and the outa crossing
    set pad [expr {$y + 0.90}]
    rect pc   $xc-0.085 $pad-0.085 $xc+0.085 $pad+0.085
    rect li   $xc-0.085 $pad-0.165 $xc+0.085 $pad+0.165
    rect mcon $xc-0.085 $pad-0.085 $xc+0.085 $pad+0.085
    rect m1   $xc-0.13  $pad-0.16  $xc+0.13  $pad+0.16
    rect m2c  $xc-0.13  $pad-0.13  $xc+0.13  $pad+0.13
}

common_gate -1
common_gate  1
set pad [expr {$cg_y + 0.90}]
rect m2 -$cg_x-0.13 $pad-0.16 $cg_x+0.13 $pad+0.16
pin outa m2 4 -1 $pad-0.16 1 $pad+0.16

# MCA's drain joins its gate, MCB's drain leads out to the outb pin
rect m1 -$cg_x+0.515 $cg_y+0.42 -$cg_x+0.775 $pad+0.16
rect m1 -$cg_x-0.13  $pad-0.16  -$cg_x+0.775 $pad+0.16
rect m1  $cg_x-1.6   $cg_y      $cg_x-0.515  $cg_y+0.26
pin outb m1 5 $cg_x-1.6 $cg_y $cg_x-1.0 $cg_y+0.26

# ----------------------------------------------------------------------------
# Select inverters
# ----------------------------------------------------------------------------
proc inverter {x bit} {
    set y    $::row
    set top  [expr {$y + 1.02}]
    set gate [gate_y $bit]
    rect ndiff $x-0.365 $y          $x+0.365 $y+0.42
    rect pdiff $x-0.365 $top        $x+0.365 $top+0.42
    rect poly  $x-0.075 $y-0.13     $x+0.075 $top+0.55
    rect poly  $x-0.40  $y+0.53     $x+0.075 $y+0.86
    rect li    $x-0.30  $y-0.30     $x-0.13  $y+0.375
    rect li    $x-0.30  $top+0.045  $x-0.13  $y+1.80
    rect li    $x+0.13  $y+0.045    $x+0.30  $top+0.375
    rect li    $x-0.43  $y+0.61     $x-0.10  $y+0.78
    rect m1    $x-0.395 $gate       $x-0.135 $y+0.84
    rect m1    $x+0.09  $gate       $x+0.35  $y+0.355
    rect m2c   $x-0.395 $gate+0.03  $x-0.135 $gate+0.29
    rect m2c   $x+0.09  $gate+0.03  $x+0.35  $gate+0.29
    rect ndc   $x-0.30  $y+0.125    $x-0.13  $y+0.295
    rect ndc   $x+0.13  $y+0.125    $x+0.30  $y+0.295
    rect pdc   $x-0.30  $top+0.125  $x-0.13  $top+0.295
    rect pdc   $x+0.13  $top+0.125  $x+0.30  $top+0.295
    rect pc    $x-0.35  $y+0.61     $x-0.18  $y+0.78
    rect mcon  $x-0.35  $y+0.61     $x-0.18  $y+0.78
    rect mcon  $x+0.13  $y+0.125    $x+0.30  $y+0.295
}

# select lines, otk to the left and otk_b to the right
for {set bit 0} {$bit < 5} {incr bit} {
    set x    [inverter_x $bit]
    set y    [gate_y $bit]
    set left [expr {0.355 - [switch_x $bit]}]
    inverter $x $bit
    rect m2 $left   $y $x-0.135                 $y+0.32
    rect m2 $x+0.09 $y [switch_x $bit]-0.355    $y+0.32
    pin ot$bit m2 [expr {6 + $bit}] $left $y $left+0.5 $y+0.32
}

# n-well and vdd
set span 3.8
rect nwell -$span-0.2 $row+0.76  $span+0.2 $row+2.2
rect nsd   -$span     $row+1.71  $span     $row+2.01
rect li    -$span     $row+1.695 $span     $row+2.025
rect m1    -$span     $row+1.71  $span     $row+2.01
for {set x -3.2} {$x < 3.3} {set x [expr {$x + 0.8}]} {
    rect nsc  $x-0.085 $row+1.775 $x+0.085 $row+1.945
    rect mcon $x-0.085 $row+1.775 $x+0.085 $row+1.945
}
pin vdd m1 1 -$span $row+1.71 $span $row+2.01

# ----------------------------------------------------------------------------
# Substrate ring and vss
# ----------------------------------------------------------------------------
# The upper side of the ring stays in li, so the switch leads can cross it.
set ring [expr {$row - 0.27}]
rect psd -$edge     -0.87      $edge      -0.57
rect psd -$edge     $ring-0.30 $edge      $ring
rect psd -$edge     -0.87      -$edge+0.3 $ring
rect psd $edge-0.3  -0.87      $edge      $ring
rect li  -$edge     -0.89      $edge      -0.06
rect li  -$edge     $ring-0.315 $edge     $ring+0.015
rect li  -$edge     -0.89      -$edge+0.3 $ring
rect li  $edge-0.3  -0.89      $edge      $ring
rect m1  -$edge     -0.87      $edge      -0.57
rect m1  -$edge     -0.87      -$edge+0.3 $ring
rect m1  $edge-0.3  -0.87      $edge      $ring
for {set x [expr {0.75 - $edge}]} {$x < $edge - 0.5} {set x [expr {$x + 0.6}]} {
    rect psc  $x-0.085 -0.805      $x+0.085 -0.635
    rect mcon $x-0.085 -0.805      $x+0.085 -0.635
    rect psc  $x-0.085 $ring-0.235 $x+0.085 $ring-0.065
}
foreach x [list [expr {0.15 - $edge}] [expr {$edge - 0.15}]] {
    for {set y 0.0} {$y < $ring - 0.6} {set y [expr {$y + 0.6}]} {
        rect psc  $x-0.085 $y $x+0.085 $y+0.17
        rect mcon $x-0.085 $y $x+0.085 $y+0.17
    }
    rect mcon $x-0.085 $ring-0.235 $x+0.085 $ring-0.065
}
pin vss m1 2 -1 -0.87 1 -0.57

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
gds write offset_trim.gds
quit -noprompt
