# start from an empty cell, not from a previous build
file delete -force header.mag
drc off
load header

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a device is placed by the lower left corner of its drawn layers
# magic's outline of an nfet is 0.055 um larger than those, so it is moved back
proc device {type name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    if {[string match nfet* $type]} {
        set x [expr {$x - 0.055}]
        set y [expr {$y - 0.055}]
    }
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# decap row, gates on vddr, everything else on vss
for {set i 0} {$i < 8} {incr i} {
    set x [expr {10.35 * $i}]
    device nfet_01v8 d[expr {$i + 1}] $x 0 w 40 l 8 nf 1 guard 1

    # source and drain tied to the guard, guard to the vss bars
    rect locali $x 0.975 [expr {$x + 0.865}] 41.015
    rect locali [expr {$x + 8.985}] 0.975 [expr {$x + 9.725}] 41.015
    rect viali [expr {$x + 0.4}] 41.695 [expr {$x + 9.45}] 41.865
    rect viali [expr {$x + 0.4}] 0.125 [expr {$x + 9.45}] 0.295

    # gate up to the vddr strap
    rect via1 [expr {$x + 1.2}] 41.14 [expr {$x + 8.65}] 41.4
}

# vss bars over the top and bottom guards
rect metal1 0.2 41.635 82.1 41.925
rect metal1 0.2 0.065 82.1 0.355

# switch slices, driver left of each switch
# even columns are the source (vdd), odd columns the drain (vddr)
foreach {n nf x} {1 10 41.36 2 15 51.54 3 30 64.12} {
    set sx [expr {$x + 2.11}]
    device pfet_01v8 p$n $x 50.5 w 4 l 0.15 nf 1 guard 1
    device nfet_01v8 n$n $x 46.01 w 2 l 0.15 nf 1 guard 1
    device pfet_01v8 s$n $sx 43.5 w 11 l 0.15 nf $nf guard 1

    # driver sources tied to their guards, the pfet one up to the vdd strap
    rect locali [expr {$x + 0.18}] 51.575 [expr {$x + 0.92}] 55.615
    rect via1 [expr {$x + 0.705}] 51.745 [expr {$x + 0.965}] 55.445
    rect locali [expr {$x + 0.125}] 46.985 [expr {$x + 0.865}] 49.025

    # sel up to the top edge
    # the unused gate pads are grown to the minimum met1 area
    rect metal1 [expr {$x + 0.91}] 49.165 [expr {$x + 1.145}] 51.39
    rect metal1 [expr {$x + 0.855}] 46.5 [expr {$x + 1.145}] 46.845
    rect metal1 [expr {$x + 0.91}] 55.8 [expr {$x + 1.2}] 56.15
    rect metal1 [expr {$x - 0.55}] 49.95 [expr {$x + 1.145}] 50.25
    rect metal1 [expr {$x - 0.55}] 49.95 [expr {$x - 0.25}] 58.6

    # vss down to the decap row
    rect metal1 [expr {$x - 1.1}] 47.1 [expr {$x + 0.895}] 47.4
    rect metal1 [expr {$x - 1.1}] 41.665 [expr {$x - 0.8}] 47.4

    # drains to the gate spine
    rect metal1 [expr {$x + 1.16}] 53.0 [expr {$x + 2.26}] 53.3
    rect metal1 [expr {$x + 1.105}] 47.8 [expr {$x + 2.26}] 48.1

    # gate spine and bars, odd gates contacted on top, even ones below
    set end [expr {$sx + 1.22 + 0.48 * ($nf - 1)}]
    rect metal1 [expr {$x + 1.96}] 44.16 [expr {$x + 2.26}] 56.03
    rect metal1 [expr {$x + 1.96}] 55.8 $end 56.03
    rect metal1 [expr {$x + 1.96}] 44.16 $end 44.39

    # n-well guard tied to the first source
    rect locali [expr {$sx + 0.18}] 44.575 [expr {$sx + 0.92}] 55.615

    # fingers to straps, each tapped under its own strap only
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$sx + 0.835 + 0.48 * $k}]
        if {$k % 2 == 0} {
            rect via1 [expr {$cx - 0.13}] 50.55 [expr {$cx + 0.13}] 55.495
        } else {
            rect via1 [expr {$cx - 0.13}] 44.745 [expr {$cx + 0.13}] 49.6
        }
    }
}

# supply straps, met2 and met3 in parallel at 0.125 || 0.047 = 0.034 ohm/sq
# vdd pin to vddr pin on V3, where a third of S3's 14.4 um width counts because its current is spread
#   vdd strap (0.8 + 4.8) um / 6.85 um * 0.034 = 0.028 ohm
#   vddr strap (1.3 + 4.5) um / 8.95 um * 0.034 = 0.022 ohm
#   finger met1 11 / 0.23 * 0.125 = 6.0 ohm, tapped on its own half only so 0.59, over 16 sources and 15 drains = 0.076 ohm
#   15 via1 at 4.5 ohm and 30 mcon at 9.3 ohm on every finger, both sides = 0.079 ohm
#   via2 arrays under 0.01 ohm, so about 0.21 ohm in all
foreach {x1 y1 x2 y2} {41.0 50.35 82.3 57.2  0 40.9 82.3 49.85} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# ports
foreach {name layer x1 y1 x2 y2} {
    sel1  metal1 40.81 57.6  41.11 58.6
    sel2  metal1 50.99 57.6  51.29 58.6
    sel3  metal1 63.57 57.6  63.87 58.6
    vdd   metal3 81.3  50.35 82.3  57.2
    vddr  metal3 81.3  40.9  82.3  49.85
    vss   metal1 0.2   0.065 2.2   0.355
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

save header
writeall force {*}[cellname list children header]
gds write header.gds
quit -noprompt
