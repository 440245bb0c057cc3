drc off

# a rerun must not load the cells it wrote last time
file delete -force vco.mag vco_stage.mag

# drawing helpers, all places in um

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# a wire through the points of a Manhattan path
proc path {layer width points} {
    set h [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
    }
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# tap on a contact strip, with diffusion and li run on past its ends
proc tap {kind x1 y1 x2 y2} {
    if {$x2 - $x1 > $y2 - $y1} {
        lassign {0.12 0.04 0.08 0} dx dy lx ly
    } else {
        lassign {0.04 0.12 0 0.08} dx dy lx ly
    }
    rect ${kind}subdiff [expr {$x1-$dx}] [expr {$y1-$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]
    rect ${kind}subdiffcont $x1 $y1 $x2 $y2
    rect locali [expr {$x1-$lx}] [expr {$y1-$ly}] [expr {$x2+$lx}] [expr {$y2+$ly}]
}

# kit device with its channel centred on (x, y), optionally turned by orient
# A device with its gate contact on one side only is drawn off its origin by the generator,
# so the offset is taken back here.
proc dev {type name x y orient args} {
    set shift [expr {[string match pfet* $type] ? 0.18 : 0.155}]
    set dy 0
    if {[dict get $args topc] == 0} { set dy $shift }
    if {[dict get $args botc] == 0} { set dy -$shift }
    switch $orient {
        0   { set y [expr {$y - $dy}] }
        90  { set x [expr {$x - $dy}] }
        270 { set x [expr {$x + $dy}] }
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# mim plate with its capm corner at (x, y) and its bottom plate run on by tab above it for its via
# The top plate is contacted by one small via at (via_x, via_y), because Magic counts all metal4
# over the bottom plate as wire capacitance on top of the device.
proc plate {x y size tab via_x via_y} {
    set x2 [expr {$x+$size}]
    set y2 [expr {$y+$size}]
    rect metal3 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x2+0.14}] [expr {$y2+$tab}]
    rect mimcap $x $y $x2 $y2
    rect mimcc [expr {$via_x-0.2}] [expr {$via_y-0.2}] [expr {$via_x+0.2}] [expr {$via_y+0.2}]
    rect metal4 [expr {$via_x-0.25}] [expr {$via_y-0.25}] [expr {$via_x+0.25}] [expr {$via_y+0.25}]
}

# stage cell, one half per output (s = 1 right, -1 left) mirrored about x = 0
# y = 0 is the edge toward the channel between the two rows

proc half_rect {layer x1 y1 x2 y2} { global s; rect $layer [expr {$s*$x1}] $y1 [expr {$s*$x2}] $y2 }
proc half_via1 {x y} { global s; via1 [expr {$s*$x}] $y }
proc half_via2 {x y} { global s; via2 [expr {$s*$x}] $y }
proc half_via3 {x y} { global s; via3 [expr {$s*$x}] $y }
proc half_tap {x1 y1 x2 y2} { global s; tap p [expr {min($s*$x1,$s*$x2)}] $y1 [expr {max($s*$x1,$s*$x2)}] $y2 }

proc half {} {
    global s
    set name [expr {$s > 0 ? "r" : "l"}]

    # input device, gate contact toward the channel
    # Contacts cover a fifth of each strip and only the node's side gets metal1, because full strips
    # were much of the node's wire. The generator's drain is its left contact in both halves.
    dev nfet_01v8_lvt mn_$name [expr {$s*2.64}] 2.15 0 w 3 l 0.15 nf 1 topc 0 botc 1 viasrc [expr {$s > 0 ? 10 : 0}] viadrn [expr {$s > 0 ? 0 : 10}] diffcov 20
    half_tap 1.7 0.85 1.87 3.45
    half_rect locali 1.7 0.75 2.45 3.55

    # source tap to the vss line in metal3, over the spine
    # Every source tap gets metal to its supply, because LVS takes a source fed only through the substrate as open.
    half_rect viali 1.7 1.5 1.87 1.7
    half_via1 1.785 1.6
    half_via2 1.785 1.6
    half_rect metal3 1.585 1.45 5.2 1.75
    half_via2 5.0 1.6

    half_via1 2.86 2.15

    # compensation device beside the input device, its drain joined in li
    dev nfet_01v8 mc_$name [expr {$s*4.2}] 2.5 0 w 1.4 l 1 nf 1 topc 1 botc 0 viadrn [expr {$s > 0 ? 0 : 100}] viasrc [expr {$s > 0 ? 100 : 0}] diffcov 20
    half_rect locali 2.86 2.2 3.555 2.6
    half_rect metal1 3.95 3.4 4.45 3.91
    half_via1 5.04 2.5

    # node spine
    half_rect metal2 2.79 0.75 2.93 5.7

    # load
    dev pfet_01v8_lvt ml_$name [expr {$s*3.5}] 5.55 0 w 2 l 0.35 nf 4 topc 0 botc 1 viadrn 0 viasrc 10 diffcov 20
    half_via1 2.86 5.55
    half_via1 4.14 5.55
    half_rect metal2 2.86 5.48 4.3 5.62
    foreach x {2.22 3.5 4.78} { half_rect locali [expr {$x-0.085}] 5.4 [expr {$x+0.085}] 7.0 }

    # cross-coupled device, its gate strapped to the other device's drain
    # The two gates are contacted on opposite sides, so that the straps do not cross.
    if {$s > 0} {
        dev pfet_01v8_lvt mx_$name 0.965 5.55 0 w 0.7 l 0.35 nf 1 topc 0 botc 1
        half_rect metal1 0.805 4.72 1.125 5.04
        half_via1 0.965 4.88
        half_rect metal2 1.125 4.81 -1.355 4.95
        half_rect metal2 -1.355 4.81 -1.215 5.45
    } else {
        dev pfet_01v8_lvt mx_$name -0.965 5.55 0 w 0.7 l 0.35 nf 1 topc 1 botc 0
        half_rect metal1 0.805 6.06 1.125 6.38
        half_via1 0.965 6.22
        half_rect metal2 1.125 6.15 -1.355 6.29
        half_rect metal2 -1.355 5.65 -1.215 6.29
    }
    half_via1 1.285 5.55
    half_rect metal2 1.125 5.48 2.86 5.62

    # band switches, each under the via of its bottom plate
    dev nfet_01v8 sw0_$name [expr {$s*1.5}] 7.96 0 w 0.42 l 0.25 nf 1 topc 0 botc 1
    half_tap 2.225 7.7 2.395 8.22
    half_rect locali 1.77 7.85 2.395 8.07
    half_tap 4.605 7.7 4.775 9.38
    half_rect locali 2.225 7.6 4.775 7.8
    half_rect viali 4.605 8.3 4.775 9.2
    half_rect metal1 4.545 8.24 5.2 9.26
    half_via1 5.03 8.75
    dev nfet_01v8 sw1_$name [expr {$s*1.5}] 12.42 0 w 0.84 l 0.25 nf 1 topc 0 botc 1
    half_tap 2.225 12.05 2.395 12.79
    half_rect locali 1.77 12.1 2.395 12.74
    half_rect viali 2.225 12.2 2.395 12.6
    half_rect metal1 2.165 12.14 5.2 12.66
    half_via1 5.03 12.4
    dev nfet_01v8 sw2_$name [expr {$s*1.5}] 18.35 0 w 1.68 l 0.25 nf 1 topc 0 botc 1
    half_tap 2.225 17.56 2.395 19.14
    half_rect locali 1.77 17.61 2.395 19.09
    half_rect viali 2.225 18.1 2.395 18.6
    half_rect metal1 2.165 18.04 5.2 18.66
    half_via1 5.03 18.35

    # vss line on the cell edge
    half_rect metal2 4.95 0 5.2 19.5

    # band plates, smallest over the n-well, where the node's own wiring lies under its bottom plate
    plate [expr {$s > 0 ? 1.03 : -2.745}] 5.785 1.715 0.5 [expr {$s*2.445}] 6.5
    half_via2 1.23 7.76
    half_via1 1.23 7.96
    half_rect metal2 1.08 7.56 1.38 8.12
    plate [expr {$s > 0 ? 1.03 : -3.455}] 9.34 2.425 0.55 [expr {$s*3.155}] 9.64
    half_via1 1.23 12.15
    half_via2 1.23 12.1
    plate [expr {$s > 0 ? 1.03 : -4.46}] 13.655 3.43 0.5 [expr {$s*3.9}] 13.955
    half_via2 1.23 17.35
    half_via1 1.23 17.7
    half_rect metal2 1.08 17.15 1.38 17.86

    # top plates joined in metal4 beside the column, not over it, and dropped onto the spine
    half_via2 2.86 4.15
    half_via3 2.86 4.15
    half_rect metal4 2.86 4.0 4.05 4.3
    half_rect metal4 3.75 4.0 4.05 13.955
    half_rect metal4 2.445 6.35 4.05 6.65
    half_rect metal4 3.155 9.49 4.05 9.79
}

proc stage {} {
    global s
    load vco_stage
    foreach s {1 -1} { half }

    # vbp bar over both loads, fed on the axis over a vddr shield
    rect metal1 -4.615 4.115 4.615 4.345
    via1 0 4.23
    rect metal2 -0.15 0 0.15 4.39
    rect metal1 -0.3 0.2 0.3 3.63

    # n-well, its rail and the tap of the cross-coupled sources
    # The well runs down the axis under the shield and ties it to vddr.
    rect nwell -5.2 4.05 5.2 7.3
    rect nwell -1.5 0.2 1.5 4.05
    tap n -0.085 0.5 0.085 3.6
    rect viali -0.085 0.5 0.085 3.6
    tap n -0.085 5.3 0.085 5.8
    rect locali -0.73 5.3 0.73 5.8
    rect viali -0.085 5.4 0.085 5.7
    rect metal1 -0.115 5.34 0.115 6.9
    tap n -4.9 6.91 4.9 7.08
    rect viali -4.9 6.91 4.9 7.08
    rect metal1 -5.2 6.85 5.2 7.14

    # vb line over the input devices, band0b, band1b and band2b lines above the loads
    rect metal1 -5.2 3.77 5.2 3.91
    foreach y {7.36 11.61 17.12} { rect metal1 -5.2 $y 5.2 [expr {$y+0.23}] }
    save vco_stage
}

stage

# block with stages 1 and 2 above 4 and 3, the channel between them on y = 0
load vco
box 0 0 0 0
foreach {name x y orient} {x1 -5.2 2.55 0  x2 5.2 2.55 0  x3 5.2 -2.55 v  x4 -5.2 -2.55 v} {
    getcell vco_stage $orient child 0 0 parent ${x}um ${y}um
    identify $name
}
select clear

# stage 1 to 2 and stage 3 to 4, metal1 tracks along the channel
via1 -8.06 2.375
rect metal2 -8.13 1.11 -7.99 3.4
path metal1 0.14 {-8.06 2.375 2.56 2.375 2.56 2.925}
via1 -2.34 1.725
foreach layer {metal1 metal2} { rect $layer -2.5 1.27 -2.18 1.725 }
rect metal2 -2.41 1.11 -2.27 3.4
path metal1 0.14 {-2.34 1.725 7.84 1.725 7.84 2.925}
via1 8.06 -2.375
rect metal2 7.99 -3.4 8.13 -2.215
path metal1 0.14 {8.06 -2.375 -2.56 -2.375 -2.56 -2.925}
via1 2.34 -1.725
rect metal2 2.27 -3.4 2.41 -1.565
path metal1 0.14 {2.34 -1.725 -7.84 -1.725 -7.84 -2.925}

# stage 2 to 3 in metal3, each wire folded to the length of the others
foreach {x xturn xland} {2.34 0.7 2.825  8.06 10.3 7.575} {
    rect metal2 [expr {$x-0.07}] 1.11 [expr {$x+0.07}] 3.4
    via1 $x 1.27
    via2 $x 3.5
    path metal3 0.3 [list $x 3.5 $x 1.25 $xturn 1.25 $xturn -0.8 $xland -0.8 $xland -2.9]
}

# stage 4 back to 1, crossed once with outn in metal4 over outp
via2 -8.06 -3.5
path metal3 0.3 {-8.06 -3.5 -8.06 -0.9 -2.825 -0.9 -2.825 2.9}
via2 -2.34 -3.45
via3 -2.34 -3.45
path metal4 0.3 {-2.34 -3.45 -2.34 -1.5 -7.575 -1.5 -7.575 2.5}
via3 -7.575 2.5
path metal3 0.3 {-7.575 2.5 -7.575 2.9}

# landings on the input gates of stages 1 and 3
foreach {x y reach} {-2.825 2.85 0.36  -7.575 2.85 -0.36  2.825 -2.85 -0.36  7.575 -2.85 0.36} {
    set y1 [expr {$y-0.165}]
    set y2 [expr {$y+0.165}]
    rect metal1 [expr {$x-0.19}] $y1 [expr {$x+0.19}] $y2
    rect metal1 [expr {$x+$reach}] $y1 $x $y2
    rect metal2 [expr {$x-0.175}] [expr {$y-0.2}] [expr {$x+0.175}] [expr {$y+0.2}]
    rect metal3 [expr {$x-0.175}] [expr {$y-0.2}] [expr {$x+0.175}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# outputs to the left edge in metal4, for the converters
path metal3 0.3 {-8.06 -1.4 -8.9 -1.4}
via3 -8.9 -1.4
path metal4 0.3 {-8.9 -1.4 -16.67 -1.4}
path metal4 0.3 {-7.575 1.4 -16.67 1.4}

# start-up pull-downs on x1p and x2p, their dummies on x1n and x2n
foreach {name x orient} {mst1 -2.6 90  mst2 2.6 270  msd1 -8.2 270  msd2 8.2 90} {
    dev nfet_01v8 $name $x 1.05 $orient w 4 l 0.15 nf 1 topc 1 botc 0 viasrc [expr {$orient == 90 ? 0 : 10}] viadrn [expr {$orient == 90 ? 10 : 0}] diffcov 20
    tap p [expr {$x-1.9}] 0.2 [expr {$x+1.9}] 0.37
    rect viali [expr {$x-1.9}] 0.2 [expr {$x+1.9}] 0.37
    rect locali [expr {$x-1.9}] 0.2 [expr {$x+1.9}] 0.9
}
rect metal1 -4.56 0.14 4.56 0.43
rect metal1 -10.435 0.14 -6.24 0.43
rect metal1 6.24 0.14 10.435 0.43
foreach x {-10.275 0 10.275} {
    via1 $x 0.285
    rect metal2 [expr {$x-0.125}] 0.125 [expr {$x+0.125}] 2.55
}
foreach x {-8.06 -2.34 2.34 8.06} { via1 $x 1.27 }
rect metal1 -0.44 0.905 0.44 1.195
rect locali -10.59 0.2 -10.4 1.0
rect locali -10.59 0.2 -10.1 0.37
rect locali 10.4 0.2 10.59 1.0
rect locali 10.1 0.2 10.59 0.37
rect metal1 -10.59 0.85 -10.36 1.25
rect metal1 10.36 0.85 10.59 1.25

# vbp tree over its vddr shield, fed at the centre from the diode
# The trunk sits below the centre line to leave room for the start-up devices' vss bar.
rect metal2 -5.35 -0.57 5.35 -0.27
foreach x {-5.2 5.2} { rect metal2 [expr {$x-0.15}] -2.55 [expr {$x+0.15}] 2.55 }
rect metal1 -12.9 -0.77 11.6 -0.07
foreach x {-5.2 5.2} {
    rect metal1 [expr {$x-0.3}] -0.07 [expr {$x+0.3}] 1.45
    rect metal1 [expr {$x-0.3}] -1.45 [expr {$x+0.3}] -0.77
}
via2 0 -0.42
via3 0 -0.42
path metal4 0.5 {0 -0.42 0 0.5 12.4 0.5 12.4 2.05}

# vbp diode and its resistor
dev pfet_01v8_lvt xmd 12.4 0.3 0 w 2.85 l 0.35 nf 1 topc 1 botc 0
rect nwell 11.0 -1.4 13.1 2.0
tap n 11.3 -0.9 11.47 1.4
rect locali 11.3 -0.9 12.1 1.4
rect viali 11.3 -0.6 11.47 -0.2
via1 12.4 2.05
via2 12.4 2.05
via3 12.4 2.05
path metal1 0.3 {12.4 2.05 12.4 3.65 14.8 3.65}
path metal1 0.3 {12.72 -1.0 12.72 -3.65 14.8 -3.65}
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 xrd w 0.69 l 6 guard 1
set def [instance list celldef xrd]
select cell xrd
delete
getcell $def child 0 0 parent 14.8um 0um
identify xrd
select clear

# balancing copy on stage 3 in the bottom row's n-well, reached by dummy routes in metal4
foreach {name x} {mdp 12.6 mdn 15.0} {
    dev pfet_01v8_lvt $name $x -10.7 0 w 1.4 l 0.35 nf 2 topc 0 botc 1
    foreach dx {-0.64 0 0.64} { rect metal1 [expr {$x+$dx-0.115}] -10.1 [expr {$x+$dx+0.115}] -9.6 }
    rect metal1 [expr {$x-0.475}] -11.835 [expr {$x+0.475}] -11.605
    via1 $x -11.72
    via2 $x -11.72
    via3 $x -11.72
}
rect nwell 10.4 -12.1 16.2 -6.6
rect metal1 10.4 -9.69 16.0 -9.4
tap n 11.0 -9.63 15.8 -9.46
rect viali 11.0 -9.63 15.8 -9.46
rect metal1 8.0 -2.5 8.7 -2.25
foreach {x y} {1.7 -1.725  8.7 -2.375} { via1 $x $y; via2 $x $y; via3 $x $y }
rect metal4 1.45 -1.975 1.95 -1.25
path metal4 0.4 {8.7 -2.375 12.6 -2.375 12.6 -13.3}
path metal4 0.4 {1.7 -1.725 1.7 -1.45 16.6 -1.45 16.6 -11.72 15.0 -11.72}
path metal4 0.4 {16.6 -1.45 16.6 9.0}

# plates for the rest of the converters' load on x3, metal2 over vss metal1
# They keep x3 about 8 fF above outp and outn, as in the schematic, because the converters'
# taps outside the block load outp and outn by the same amount whatever the drawn wire is.
foreach {x y y1 y2} {16.6 9.0 6.6 10.22  12.6 -13.3 -19.45 -13.12} {
    rect metal1 10.7 [expr {$y1-0.2}] 17.29 [expr {$y2+0.2}]
    rect metal2 10.8 $y1 16.8 $y2
    via2 $x $y
    via3 $x $y
}

# band lines to the left edge, where they turn down to the bottom row
foreach {x ytop} {-10.95 19.785  -11.45 6.39  -11.95 14.275  -12.45 10.025} {
    foreach y [list $ytop -$ytop] {
        rect metal1 [expr {$x-0.16}] [expr {$y-0.115}] -10.4 [expr {$y+0.115}]
        via1 $x $y
    }
    rect metal2 [expr {$x-0.15}] -$ytop [expr {$x+0.15}] $ytop
}

# vddr down the left edge, joining both rails and the shield
rect metal1 -13.05 -9.69 -12.75 9.69
foreach y {9.4 -9.69} { rect metal1 -13.05 $y -10.4 [expr {$y+0.29}] }

# band inverters, each output lifted to metal3 and over to its line
foreach {k y x} {2 -8.0 -10.95  1 -4.5 -11.95  0 4.5 -12.45} {
    dev nfet_01v8 mbn$k -15.62 $y 0 w 0.5 l 0.15 nf 1 topc 0 botc 1
    dev pfet_01v8 mbp$k -14.3 [expr {$y+0.25}] 0 w 1 l 0.15 nf 1 topc 0 botc 1
    rect metal1 -15.765 [expr {$y-0.685}] -14.155 [expr {$y-0.41}]
    rect metal1 -15.515 [expr {$y+0.25}] -15.285 [expr {$y+1.13}]
    rect metal1 -14.635 [expr {$y+0.75}] -14.405 [expr {$y+1.13}]
    rect metal1 -15.515 [expr {$y+0.9}] -14.405 [expr {$y+1.13}]
    via1 -14.95 [expr {$y+1.015}]
    via2 -14.95 [expr {$y+1.015}]
    path metal3 0.3 [list -14.95 [expr {$y+1.015}] $x [expr {$y+1.015}]]
    via2 $x [expr {$y+1.015}]
    rect locali -16.4 [expr {$y-0.15}] -15.84 [expr {$y+0.15}]
    rect nwell -14.9 [expr {$y-0.55}] -13.2 [expr {$y+1.05}]
    tap n -13.625 [expr {$y-0.2}] -13.455 [expr {$y+0.7}]
    rect locali -14.08 [expr {$y-0.1}] -13.455 [expr {$y+0.6}]
    rect viali -13.625 [expr {$y}] -13.455 [expr {$y+0.5}]
    rect metal1 -13.655 [expr {$y-0.06}] -12.75 [expr {$y+0.56}]
    box -15.7um [expr {$y-0.55}]um -15.7um [expr {$y-0.55}]um
    label band$k c metal1
}

# vss ring, and the cells' vss lines joined to it
foreach x {-10.275 0 10.275} {
    foreach y {22.83 -22.83} {
        rect metal2 [expr {$x-0.125}] [expr {$y > 0 ? 22.05 : -22.05}] [expr {$x+0.125}] $y
        via1 $x $y
    }
}
foreach {x1 y1 x2 y2} {-16.47 -22.9 17.4 -22.73  -16.47 22.73 17.4 22.9  -16.47 -22.73 -16.3 22.73  17.23 -22.73 17.4 22.73} {
    tap p $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
}

# port and node labels
foreach {name layer x y} {
    vbp metal2 -3.0 -0.42  diode_drain metal1 13.8 -3.65  vb metal2 -11.45 0  ring_start metal1 0 1.05
    outp metal4 -16.57 -1.4  outn metal4 -16.57 1.4  vddr metal1 -12.9 5.0  vss metal1 0 22.81
    x1n metal1 0 2.375  x1p metal1 0 1.725  x2p metal3 0.7 0  x2n metal3 10.3 0
    x3p metal1 0 -2.375  x3n metal1 0 -1.725
} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

select top cell
writeall force
gds write vco.gds
quit -noprompt
