# Drawing primitives shared by the blocks' Magic scripts (layout/BLOCK.tcl source this file).
# Units are um. Each script runs in Magic with the kit's magicrc, in build/layout, with its cell loaded.

# a rectangle of one layer
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 and via2 centred at (x, y). A via1 lands on vertical metal1 (a stripe, a gate stub, a strap),
# which it overlaps by 0.03 above and below; its metal2 is the horizontal track it joins
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# a strip of substrate ties: p+ tap, contacts, local interconnect, metal1
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}

# a strip of N-well ties: n+ tap, contacts, local interconnect, metal1 (inside the well)
proc ntie {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}

# a kit device from its generator, as a subcell named PREFIX and a running number, lower left at
# (x, y); params replace the generator's defaults
set ndev 0
proc gendev {gen prefix x y params} {
    global ndev
    incr ndev
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $prefix$ndev {*}[dict replace [sky130::${gen}_defaults] {*}$params]
}

# a port labelled on metal in the top cell, numbered in the schematic's order
proc pin {name layer x1 y1 x2 y2 n} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $n
}
