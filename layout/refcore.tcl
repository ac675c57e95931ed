set out $env(BUILD_DIR)

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc mcon {x y} {
    box [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $params]
}

# device cells
# The ladder is one generator call, so all 66 units (both dummies included) share heads,
# pitch and orientation. Its guard ring is the ladder's substrate tie.
device refcore_ladder sky130_fd_pr__res_high_po_5p73 {l 1.365 nx 66 guard 1 viagt 100}
device refcore_pgate sky130_fd_pr__pfet_01v8_lvt {w 1.2 l 0.35 guard 1 topc 0 botc 1}
device refcore_ngate sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 1 guard 0 topc 1 botc 0}
device refcore_cap sky130_fd_pr__nfet_01v8_lvt {w 12 l 5 nf 4 guard 1 topc 1 botc 0 viagb 100}

# placement
# Units sit at the generator's 6.21 um pitch, so the taps are 24.84 um apart and tap 8 is at x = 0.
proc unit_x {i} {expr {6.21 * ($i - 32.5)}}
proc tap_x {k} {expr {24.84 * ($k - 8)}}
set gate_y 5.6
set cap_y 14.4
set top 21.8
set bottom -4.2
set left -206
set right 206

load refcore_placed
getcell refcore_ladder child 0 0 parent 0 0
for {set k 1} {$k <= 15} {incr k} {
    set x [tap_x $k]
    getcell refcore_pgate child 0 0 parent [expr {$x - 3}]um ${gate_y}um
    getcell refcore_ngate child 0 0 parent [expr {$x + 3}]um ${gate_y}um
    getcell refcore_cap child 0 0 parent ${x}um ${cap_y}um
}
flatten refcore
load refcore

# ladder straps
# Odd taps join two segments at the top heads and even taps at the bottom heads, so every
# unit keeps the orientation the generator gave it.
rect metal1 [expr {[unit_x 0] - 2.845}] -2.705 [expr {[unit_x 4] + 2.845}] -0.66
rect metal1 [expr {[unit_x 61] - 2.845}] -2.705 [expr {[unit_x 65] + 2.845}] -0.66
for {set k 1} {$k <= 15} {incr k} {
    set x [tap_x $k]
    if {$k % 2} {set y 1.7; set y0 0.66; set y1 2.705} else {set y -1.7; set y0 -2.705; set y1 -0.66}
    rect metal1 [expr {$x - 24.58}] $y0 [expr {$x + 24.58}] $y1
    via1 $x $y
    pin L$k metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$gate_y - 0.15}]
}

# end dummies
rect metal1 [expr {[unit_x 0] - 2.845}] -2.705 [expr {[unit_x 0] - 2.345}] 2.705
rect metal1 [expr {[unit_x 65] + 2.345}] -2.705 [expr {[unit_x 65] + 2.845}] 2.705

# reference pins
via1 [unit_x 2] -1.7
pin VREFN metal2 [expr {[unit_x 2] - 0.15}] $bottom [expr {[unit_x 2] + 0.15}] -1.7
via1 [unit_x 63] -1.7
pin VREFP metal2 [expr {[unit_x 63] - 0.15}] $bottom [expr {[unit_x 63] + 0.15}] -1.7

# rails
pin VSSA metal1 $left 3.2 $right 3.7
pin VDDA metal1 $left 6.8 $right 7.3
rect metal1 [expr {[tap_x 1] - 11.125}] [expr {$cap_y - 6.9}] [expr {[tap_x 15] + 11.125}] [expr {$cap_y - 6.515}]
set ties [list [expr {[tap_x 1] - 10.5}] [expr {[tap_x 15] + 10.5}]]
for {set k 1} {$k < 15} {incr k} {lappend ties [expr {[tap_x $k] + 12.42}]}
foreach x $ties {
    via1 $x 3.45
    via1 $x [expr {$cap_y - 6.7}]
    rect metal2 [expr {$x - 0.15}] 3.45 [expr {$x + 0.15}] [expr {$cap_y - 6.7}]
}

# gates and tap capacitors
# The ladder-side terminals of both gate devices face the tap wire, so one short bar joins
# them and also ties the PMOS well ring.
for {set k 1} {$k <= 15} {incr k} {
    set x [tap_x $k]
    set g $gate_y

    # ladder side
    rect metal1 [expr {$x - 2.795}] [expr {$g - 0.3}] [expr {$x + 2.47}] $g
    mcon [expr {$x - 2.11}] [expr {$g - 0.15}]
    via1 $x [expr {$g - 0.15}]

    # gate ties
    rect metal1 [expr {$x - 3.1}] 3.3 [expr {$x - 2.9}] [expr {$g - 0.625}]
    rect metal1 [expr {$x + 2.8}] [expr {$g + 0.215}] [expr {$x + 3.2}] 7.0

    # comparator side
    via1 [expr {$x - 3.32}] [expr {$g + 0.45}]
    via1 [expr {$x + 3.645}] [expr {$g - 0.155}]
    rect metal2 [expr {$x - 3.45}] [expr {$g + 0.45}] [expr {$x - 3.19}] 7.6
    rect metal2 [expr {$x + 3.515}] [expr {$g - 0.155}] [expr {$x + 3.775}] 7.6
    rect metal2 [expr {$x - 3.45}] 7.3 [expr {$x + 3.775}] 7.6

    # tap capacitor
    foreach dx {-10.58 -5.29 0 5.29 10.58} {
        rect metal1 [expr {$x + $dx - 0.115}] [expr {$cap_y - 6.6}] [expr {$x + $dx + 0.115}] [expr {$cap_y - 6.1}]
    }
    rect metal1 [expr {$x - 10.415}] [expr {$cap_y + 6.005}] [expr {$x + 10.415}] [expr {$cap_y + 6.45}]
    via1 $x [expr {$cap_y + 6.25}]
    pin T$k metal2 [expr {$x - 0.15}] 7.3 [expr {$x + 0.15}] $top
}

# isolated substrate
# 81/53 over the whole core keeps the ladder body and tap capacitors on VSSA, apart from
# the latch substrate at the level above.
rect isosub $left $bottom $right $top

# Magic names a saved cell after the path it is given, so the cell is saved from inside the build folder.
cd $out
save refcore
gds write refcore
quit -noprompt
