# ============================================================================
# pixel.tcl           three-transistor pixel on the kit's devices
# ============================================================================

# Coordinates are in um from the centre of the follower's gate.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# The generator always draws at the origin, so each device is drawn in a
# cell of its own, placed, and flattened into the pixel.
proc device {name generator params x y} {
    set bare {guard 0 viasrc 0 viadrn 0 viagate 0}
    load $name -silent
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $bare $params]
    load pixel -silent
    getcell $name child 0 0 parent ${x}um ${y}um
    identify $name
    flatten -doinplace $name
}

load pixel -silent

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Magic draws the thick-oxide marker and the tip implant 0.185 um round the
# follower's diffusion, and thin diffusion keeps 0.18 um from the one
# (diff/tap.23) and 0.185 um from the other (hvntm.4), so the select device
# stands 0.37 um clear of the follower.
device reset      sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.5  topc 1 botc 0} -0.400 1.490
device follower   sky130_fd_pr__nfet_03v3_nvt {w 1    l 0.5  topc 1 botc 0}  0.000 0.000
device row_select sky130_fd_pr__nfet_01v8     {w 2    l 0.15 topc 1 botc 0}  1.275 0.000

# Substrate tap, 0.185 um below the marker and implant (diff/tap.23, hvntm.6a)
rect psd     -0.200 -1.290  0.420 -1.025
rect psc      0.025 -1.230  0.195 -1.060
rect locali  -0.200 -1.290  0.420 -1.025

# ----------------------------------------------------------------------------
# Local wiring
# ----------------------------------------------------------------------------
# pd, reset source to follower gate
rect locali  -0.090  0.705  0.080  1.105

# sf, follower source to select drain
rect locali   0.310 -0.100  1.140  0.100

# Gate contacts stretched clear of the column lines
rect locali  -0.650  1.735  0.120  1.905
rect locali   0.970  1.035  1.440  1.205

# ----------------------------------------------------------------------------
# Column lines (metal1) and row lines (metal2)
# ----------------------------------------------------------------------------
# Every line runs to the cell edge, so pixels abut at a 2.86 x 3.47 um pitch.
set bottom -1.420
set top     2.050
set left   -1.070
set right   1.790

# vrd, vdd and col
rect metal1  -0.910 $bottom -0.680 $top
rect metal1  -0.510 $bottom -0.280 $top
rect metal1   1.380 $bottom  1.610 $top
rect mcon    -0.880  1.250 -0.710  1.420
rect mcon    -0.480 -0.250 -0.310 -0.080
rect mcon     1.410 -0.250  1.580 -0.080

# rst, sel and vss
rect metal2  $left  1.660 $right  1.980
rect metal2  $left  0.960 $right  1.280
rect metal2  $left -1.305 $right -0.985
foreach {x1 y1 x2 y2} {
    -0.140  1.660  0.120  1.980
     0.970  0.960  1.230  1.280
    -0.020 -1.305  0.240 -0.985
} {
    rect metal1 $x1 $y1 $x2 $y2
    rect via1   $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    rect mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

# pd pad for the photodiode
rect metal1  -0.140  0.470  0.140  0.770
rect mcon    -0.085  0.535  0.085  0.705

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
pin vdd  metal1  -0.510 $bottom -0.280 $top
pin vss  metal2  $left -1.305 $right -0.985
pin vrd  metal1  -0.910 $bottom -0.680 $top
pin rst  metal2  $left  1.660 $right  1.980
pin sel  metal2  $left  0.960 $right  1.280
pin pd   metal1  -0.140  0.470  0.140  0.770
pin col  metal1   1.380 $bottom  1.610 $top

gds write pixel.gds
quit -noprompt
