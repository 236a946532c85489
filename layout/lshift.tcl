# lshift: the level shifter of Husdiv (MCML Q2 to CMOS), drawn with the kit's device generators
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lshift.tcl
#
# writes build/layout/lshift.gds. The block is mirrored about its vertical centre line: the AN half
# on the left, the AP half on the right, each half carrying the devices of one push-pull node (YP on
# the left, YN on the right) and of its output inverter (OUTN on the left, OUTP on the right). Q2
# (INP, INN), VBN and HOLD enter at the bottom edge, the side where div45's Q2 arrives; OUTP and OUTN
# leave at the top edge, the side where div8 sits. From the bottom:
#   the VSS rail (substrate ties), a channel of metal2 tracks,
#   row 1: NMOS with their sources on VSS: the tail M1 (one device, nf = 4, on the centre line) and
#          the HOLD inverter's NMOS MHJ; their gate tracks above;
#   row 2: the input pair on the centre line: dummy, M2, M3, dummy, each of the pair one nf = 2
#          device with its drain between its two fingers (the schematic's junctions), M2 the mirror
#          image of M3; its source and drain tracks run over the fingers, its gate tracks above.
#          Further out the NMOS mirrors M19 | M18 and their diodes M17 | M16, the output inverters'
#          NMOS M15 | M13 straight under their PMOS, and MHN;
#   a channel of gate tracks for row 3, then
#   row 3, in one N-well: every PMOS, the cross-coupled pair M6/M7 on the centre line, then the
#          diodes M4/M5, the hold devices MHA/MHB, the mirrors M8/M9 (nf = 2, the drain shared
#          between the fingers) and M10/M11, the output inverters' PMOS M14/M12, and MHP | MHI;
#          gate contacts below, drains on two tracks over the diffusions' feet, sources straight up
#          to the VDD rail over the N-well ties.
# Metal1 is the devices' own (stripes and gate contacts run to their tracks), the ties and the
# rails; metal2 the horizontal tracks; metal3 the vertical straps, which join one net's tracks and
# bring the ports to the edges. Each net's straps and tracks in one half are the mirror image of its
# partner's in the other (AN/AP, YP/YN, net3/net2, OUTN/OUTP), so that the pairs see equal wires;
# the halves of a pair never run side by side, and the gate tracks of AN and AP, which both cross
# the centre line, have HOLDB (still while the shifter runs) between them. Every device keeps the
# schematic's finger width and length. Units are um; x is from the centre line until the end.

set root [pwd]          ;# run from the repository's top, as make does
set out build/layout
file mkdir $out
cd $out
drc off
snap internal
load lshift
select top cell

# ---------------------------------------------------------------------------------------------------
# drawing primitives: rect, via1, via2, tie, ntie, gendev and pin from layout/prims.tcl

source [file join $root layout prims.tcl]

set HALF 9.1            ;# half the block's width; the centre line at x = HALF in the cell
set TOP 24.8            ;# the block's height
proc X {x} { global HALF; expr {$HALF + $x} }


# ---------------------------------------------------------------------------------------------------
# metal2 tracks, 0.3 high; y of their lower edges. Mirror partners share a track's height, one in
# each half; a net that crosses the centre line has a height of its own. p_0 and p_n1 overlap in
# height but not in x: p_n1 carries only the pair's sources (|x| < 1.6), p_0 only the drains of
# row 2's outer devices (|x| > 3.2)
array set TR {
    ch1_holdb 0.8
    tail_n1 7.3
    g1_bias 8.7  g1_hold 9.2
    p_0 10.36  p_n1 10.55  p_1 10.9  p_a 11.5
    g2_in 13.0
    g3_an 14.1  g3_holdb 14.6  g3_ap 15.1  g3_y 15.6  g3_hold 16.1
    b3_0 17.36  b3_1 18.0
}
proc ylo {t} { global TR; return $TR($t) }
proc yhi {t} { global TR; expr {$TR($t) + 0.3} }
proc ymid {t} { global TR; expr {$TR($t) + 0.15} }

# each (track, net) spans the vias on it, 0.2 beyond, drawn at the end; two nets on one track
# must not meet (checked when the tracks are drawn)
proc use {t net x} { global SPAN; lappend SPAN($t,$net) $x }
proc tracks {} {
    global SPAN
    set drawn {}
    foreach key [lsort [array names SPAN]] {
        lassign [split $key ,] t net
        set xs [lsort -real $SPAN($key)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        foreach d $drawn {
            lassign $d t2 net2 a b
            if {$t2 eq $t && $net2 ne $net && $x1 < $b + 0.14 && $a < $x2 + 0.14} {
                error "track $t: $net ($x1 .. $x2) meets $net2 ($a .. $b)"
            }
        }
        lappend drawn [list $t $net $x1 $x2]
        rect m2 [X $x1] [ylo $t] [X $x2] [yhi $t]
    }
}

# row bases: the lower edge of each row's diffusion
set YB1 2.95            ;# row 1, NMOS on VSS
set YB2 10.3            ;# row 2, the input pair
set YB3 17.3            ;# row 3, PMOS

# ---------------------------------------------------------------------------------------------------
# one-finger devices centred at xc (from the centre line). The generator draws the two stripes of
# metal1 over the diffusion at xc -/+ 0.22 (0.23 wide) and the gate contact above it, centred at xc:
#   nfet: diffusion 0.73 wide from yb to yb + w; gate contact yb + w + 0.16 .. yb + w + 0.39
#   pfet: the same stripes; gate contact yb + w + 0.205 .. yb + w + 0.435
# A stripe goes down to a track of the channel under the row (its net on that track), or to the
# VSS rail ("rail"); the gate contact goes up to a gate track. For a device in the left half the
# inner stripe (towards the centre line) is the right one.
proc stripe {xs yb to net} {
    if {$to eq "rail"} {
        rect m1 [X [expr {$xs - 0.115}]] 0.3 [X [expr {$xs + 0.115}]] [expr {$yb + 0.05}]
    } else {
        rect m1 [X [expr {$xs - 0.115}]] [expr {[ylo $to] - 0.03}] [X [expr {$xs + 0.115}]] [expr {$yb + 0.05}]
        via1 [X $xs] [ymid $to]
        use $to $net $xs
    }
}
proc riser {xc ypad gt net} {
    rect m1 [X [expr {$xc - 0.145}]] $ypad [X [expr {$xc + 0.145}]] [expr {[yhi $gt] + 0.03}]
    via1 [X $xc] [ymid $gt]
    use $gt $net $xc
}
# dev TYPE XC YB W {INNER-TRACK INNER-NET} {OUTER-TRACK OUTER-NET} {GATE-TRACK GATE-NET}
proc dev {type xc yb w inner outer gate} {
    if {$type eq "n"} {
        gendev sky130_fd_pr__nfet_01v8 mn [X [expr {$xc - 0.365}]] [expr {$yb - 0.13}] \
            [list w $w l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
        set ypad [expr {$yb + $w + 0.16}]
    } else {
        pdev $xc $yb $w $inner $outer $gate
        return
    }
    set s [expr {$xc < 0 ? -1 : 1}]
    stripe [expr {$xc - $s * 0.22}] $yb {*}$inner
    stripe [expr {$xc + $s * 0.22}] $yb {*}$outer
    riser $xc $ypad {*}$gate
}

# a PMOS of row 3: its gate contact below the diffusion (yb - 0.435 .. yb - 0.205, centred at xc),
# going down to a gate track of the channel under the row; its drain onto a track over its own
# diffusion (b3_0, 0.06 over its foot, or b3_1 for the devices of 1 um and more), its source up to
# the VDD rail. inner and outer: {TRACK NET}, or {rail -} for the source
proc pdev {xc yb w inner outer gate} {
    global TOP
    gendev sky130_fd_pr__pfet_01v8 mp [X [expr {$xc - 0.545}]] [expr {$yb - 0.5}] \
        [list w $w l 0.15 nf 1 m 1 guard 0 topc 0 botc 1]
    set s [expr {$xc < 0 ? -1 : 1}]
    foreach side [list $inner $outer] xs [list [expr {$xc - $s * 0.22}] [expr {$xc + $s * 0.22}]] {
        lassign $side to net
        if {$to eq "rail"} {
            rect m1 [X [expr {$xs - 0.115}]] [expr {$yb + $w - 0.05}] [X [expr {$xs + 0.115}]] [expr {$TOP - 0.5}]
        } else {
            via1 [X $xs] [ymid $to]
            use $to $net $xs
        }
    }
    lassign $gate gt net
    set ypad [expr {$yb - 0.205}]
    rect m1 [X [expr {$xc - 0.145}]] [expr {[ylo $gt] - 0.03}] [X [expr {$xc + 0.145}]] $ypad
    via1 [X $xc] [ymid $gt]
    use $gt $net $xc
}

# ---------------------------------------------------------------------------------------------------
# ROW 1: the tail M1 (W = 20, L = 0.5, nf = 4: fingers of 5) on the centre line. Its stripes at
# 0, +-0.79, +-1.58: the sources (0, +-1.58) down to the VSS rail, the drains (+-0.79) onto the net1
# track over the fingers' upper part, from where one strap on the centre line goes up to the pair's
# sources. Its four gate contacts joined by a bar, one riser on the centre line to VBN
gendev sky130_fd_pr__nfet_01v8 mt [X -1.725] [expr {$YB1 - 0.13}] \
    [list w 5 l 0.5 nf 4 m 1 guard 0 topc 1 botc 0]
foreach k {-2 -1 0 1 2} {
    set xs [expr {$k * 0.79}]
    if {$k % 2 == 0} {
        rect m1 [X [expr {$xs - 0.115}]] 0.3 [X [expr {$xs + 0.115}]] [expr {$YB1 + 0.05}]
    } else {
        via1 [X $xs] [ymid tail_n1]
        use tail_n1 net1 $xs
    }
}
set ybar [expr {$YB1 + 5 + 0.16}]
rect m1 [X -1.415] $ybar [X 1.415] [expr {$ybar + 0.23}]
riser 0 $ybar g1_bias VBN

# on the left the HOLD inverter's NMOS MHJ; the NMOS mirrors (diodes and their mirrors) sit in
# row 2, near the PMOS, and their sources' stripes pass down through this row
foreach {xc w inner outer gate} {
   -7.4 0.5  {rail -}       {ch1_holdb HOLDB} {g1_hold HOLD}
} {
    dev n $xc $YB1 $w $inner $outer $gate
}

# ---------------------------------------------------------------------------------------------------
# ROW 2: the input pair. M3 (gate INN, drain AP) right of the centre line, diffusion 0.2 .. 1.45,
# stripes S D S at 0.345, 0.825, 1.305; M2 (gate INP, drain AN) its mirror image. The generator
# contacts a two-finger gate of L = 0.15 once below (the inner finger) and once above (the outer
# one); a poly bridge above the diffusion joins the inner finger to the outer finger's contact, which
# rises to the gate track. The contact below blocks the stripes' way down, so the source (net1) and
# drain tracks run over the fingers
# (the generator's w is one finger's: the schematic's W = 4 in nf = 2 is w 2)
set yo2 [expr {$YB2 - 0.44}]
gendev sky130_fd_pr__nfet_01v8 mi [X 0.2] $yo2 [list w 2 l 0.15 nf 2 m 1 guard 0 topc 1 botc 1]
gendev sky130_fd_pr__nfet_01v8 mi [X -1.45] $yo2 [list w 2 l 0.15 nf 2 m 1 guard 0 topc 1 botc 1]
select clear
select cell mi$ndev
sideways
select clear
foreach s {1 -1} net {AP AN} gate {INN INP} {
    # poly bridge: inner finger (0.51 .. 0.66) to the outer finger's contact (0.9 .. 1.23, from
    # 0.11 over the diffusion), as wide as that contact's foot
    set xa [expr {$s * 0.51}]
    set xb [expr {$s * 1.0}]
    rect poly [X [expr {min($xa, $xb)}]] [expr {$yo2 + 2.55}] [X [expr {max($xa, $xb)}]] [expr {$yo2 + 2.72}]
    # the inner finger's own contact below: its metal1 pad grown to the least area, downwards
    set xa [expr {$s * 0.44}]
    set xb [expr {$s * 0.73}]
    rect m1 [X [expr {min($xa, $xb)}]] [expr {$yo2 - 0.05}] [X [expr {max($xa, $xb)}]] [expr {$yo2 + 0.28}]
    foreach xs {0.345 1.305} {
        via1 [X [expr {$s * $xs}]] [ymid p_n1]
        use p_n1 net1 [expr {$s * $xs}]
    }
    via1 [X [expr {$s * 0.825}]] [ymid p_a]
    use p_a $net [expr {$s * 0.825}]
    riser [expr {$s * 1.065}] [expr {$yo2 + 2.6}] g2_in $gate
}
# dummies (W 2, one finger) outside the pair, 0.4 from it: gate, drain and source joined over the
# diffusion, the outer stripe down to the VSS rail
foreach s {1 -1} {
    set xc [expr {$s * 2.215}]
    gendev sky130_fd_pr__nfet_01v8 md [X [expr {$xc - 0.365}]] [expr {$YB2 - 0.13}] \
        [list w 2 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
    rect m1 [X [expr {$xc - 0.335}]] [expr {$YB2 + 1.7}] [X [expr {$xc + 0.335}]] [expr {$YB2 + 2.39}]
    set xs [expr {$xc + $s * 0.22}]
    rect m1 [X [expr {$xs - 0.115}]] 0.3 [X [expr {$xs + 0.115}]] [expr {$YB2 + 0.05}]
}

# the NMOS mirrors in row 2, close under the PMOS: M19 | M18 (W 1.875) on YP | YN and their diodes
# M17 | M16 (W 0.75), the output inverters' NMOS M15 | M13 (W 2) straight under their PMOS M14 |
# M12, and the hold device MHN on YN. Each one's source stripe goes down to the VSS rail, its drain
# onto a track over its diffusion's foot (p_0, or p_1 for the diodes and the outputs), its gate up
# to the gate track of the pair's inputs (or to gt)
proc n2dev {xc w src drain gate {gt g2_in}} {
    global YB2
    gendev sky130_fd_pr__nfet_01v8 mn [X [expr {$xc - 0.365}]] [expr {$YB2 - 0.13}] \
        [list w $w l 0.15 nf 1 m 1 guard 0 topc 1 botc 0]
    stripe [expr {$xc + $src}] $YB2 rail -
    lassign $drain t net
    via1 [X [expr {$xc - $src}]] [ymid $t]
    use $t $net [expr {$xc - $src}]
    riser $xc [expr {$YB2 + $w + 0.16}] $gt $gate
}
# (source side: -0.22 the left stripe, 0.22 the right one)
# (the output NMOS rise to the track of their PMOS's gates, g3_y, over the pair's gate track)
# the NMOS diodes M16 | M17 (W 0.75) beside their mirrors, their drains on p_1
n2dev 4.6 0.75 0.22 {p_1 net2} net2
n2dev -4.6 0.75 -0.22 {p_1 net3} net3
# each diode's drain via and gate contact (one net) joined in one piece of metal1
foreach s {1 -1} {
    set xa [expr {$s * 4.25}]
    set xb [expr {$s * 4.55}]
    rect m1 [X [expr {min($xa, $xb)}]] [expr {[ymid p_1] - 0.16}] [X [expr {max($xa, $xb)}]] [expr {$YB2 + 0.75 + 0.39}]
}
n2dev 3.4 1.875 -0.22 {p_0 YN} net2
n2dev 6.2 2 -0.22 {p_1 OUTP} YN g3_y
n2dev 7.2 0.42 0.22 {p_0 YN} HOLD
n2dev -3.4 1.875 0.22 {p_0 YP} net3
n2dev -6.2 2 0.22 {p_1 OUTN} YP g3_y

# ---------------------------------------------------------------------------------------------------
# ROW 3: the PMOS at a 1 um pitch (1.3 around the nf = 2 mirrors), the feet of their diffusions in line
foreach {xc w inner outer gate} {
    0.6  0.42 {b3_0 AP}     {rail -}        {g3_an AN}
    1.6  6    {rail -}      {b3_0 AP}       {g3_ap AP}
    2.6  2    {b3_0 AP}     {rail -}        {g3_holdb HOLDB}
    5.2  6    {rail -}      {b3_1 net2}     {g3_an AN}
    6.2  4    {rail -}      {b3_1 OUTP}     {g3_y YN}
    7.2  1    {rail -}      {b3_0 HOLDB}    {g3_hold HOLD}
   -0.6  0.42 {b3_0 AN}     {rail -}        {g3_ap AP}
   -1.6  6    {rail -}      {b3_0 AN}       {g3_an AN}
   -2.6  2    {b3_0 AN}     {rail -}        {g3_holdb HOLDB}
   -5.2  6    {rail -}      {b3_1 net3}     {g3_ap AP}
   -6.2  4    {rail -}      {b3_1 OUTN}     {g3_y YP}
   -7.2  0.42 {rail -}      {b3_0 YP}       {g3_holdb HOLDB}
} {
    dev p $xc $YB3 $w $inner $outer $gate
}

# the mirrors onto YP and YN, M8 | M9 (W = 12 as nf = 2, fingers of 6): sources outside, the drain
# shared between the fingers (half the junction of one finger of 12), centred at +-3.9. Its stripes
# at xc, xc -+ 0.48: the sources up to the VDD rail, the drain onto b3_0. The generator contacts
# finger 1 below (the gate's riser, at xc - 0.24) and finger 2 above; a poly bridge above the
# diffusion joins finger 1 to finger 2's contact, as in the input pair. M8 is M9's mirror image
proc pdev2 {xc yb wf drain gate} {
    global TOP ndev
    gendev sky130_fd_pr__pfet_01v8 mp [X [expr {$xc - 0.805}]] [expr {$yb - 0.5}] \
        [list w $wf l 0.15 nf 2 m 1 guard 0 topc 0 botc 1]
    set s [expr {$xc < 0 ? -1 : 1}]
    if {$s < 0} {
        select clear
        select cell mp$ndev
        sideways
        select clear
    }
    # the inner source straight up to the rail; finger 2's contact blocks the outer one's way, which
    # joins the next device's source stripe (M10 | M11's, at +-4.98) over its diffusion's top
    set xs [expr {$xc - $s * 0.48}]
    rect m1 [X [expr {$xs - 0.115}]] [expr {$yb + $wf - 0.05}] [X [expr {$xs + 0.115}]] [expr {$TOP - 0.5}]
    set xa [expr {$xc + $s * 0.365}]
    set xb [expr {$xc + $s * 1.195}]
    rect m1 [X [expr {min($xa, $xb)}]] [expr {$yb + $wf - 0.3}] [X [expr {max($xa, $xb)}]] [expr {$yb + $wf}]
    via1 [X $xc] [ymid b3_0]
    use b3_0 $drain $xc
    set xa [expr {$xc - $s * 0.315}]
    set xb [expr {$xc + $s * 0.175}]
    rect poly [X [expr {min($xa, $xb)}]] [expr {$yb + $wf + 0.11}] [X [expr {max($xa, $xb)}]] [expr {$yb + $wf + 0.28}]
    # finger 2's contact pad (0.29 x 0.23) grown upwards to the least metal1 area
    set xa [expr {$xc + $s * 0.095}]
    set xb [expr {$xc + $s * 0.385}]
    rect m1 [X [expr {min($xa, $xb)}]] [expr {$yb + $wf + 0.205}] [X [expr {max($xa, $xb)}]] [expr {$yb + $wf + 0.5}]
    lassign $gate gt net
    set xg [expr {$xc - $s * 0.24}]
    rect m1 [X [expr {$xg - 0.145}]] [expr {[ylo $gt] - 0.03}] [X [expr {$xg + 0.145}]] [expr {$yb - 0.205}]
    via1 [X $xg] [ymid $gt]
    use $gt $net $xg
}
pdev2 3.9 $YB3 6 YN {g3_ap AP}
pdev2 -3.9 $YB3 6 YP {g3_an AN}

# ---------------------------------------------------------------------------------------------------
# STRAPS: metal3, 0.34 wide, each from its lowest track to its highest (or to an edge), with a via2
# on each track of its net it passes
proc strap {x net y1 y2 ts} {
    rect m3 [X [expr {$x - 0.17}]] $y1 [X [expr {$x + 0.17}]] $y2
    foreach t $ts {
        via2 [X $x] [ymid $t]
        use $t $net $x
    }
}
set e 0.17
# the tail's drains to the pair's sources, on the centre line
strap 0 net1 [expr {[ymid tail_n1] - $e}] [expr {[ymid p_n1] + $e}] {tail_n1 p_n1}
# ports from the bottom edge: VBN to the tail's gate; INP, INN to the pair's gates; HOLD to its
# devices in rows 1 and 3
strap 0.7 VBN 0 [expr {[ymid g1_bias] + $e}] {g1_bias}
strap -2.0 INP 0 [expr {[ymid g2_in] + $e}] {g2_in}
strap 2.0 INN 0 [expr {[ymid g2_in] + $e}] {g2_in}
strap 7.75 HOLD 0 [expr {[ymid g3_hold] + $e}] {g1_hold g2_in g3_hold}
foreach s {1 -1} a {AP AN} n23 {net2 net3} y {YN YP} o {OUTP OUTN} {
    # AN, AP: the pair's drain to the gates' track and the loads' drains; each crosses the other's
    # gate track once
    strap [expr {$s * 1.3}] $a [expr {[ymid p_a] - $e}] [expr {[ymid b3_0] + $e}] \
        [list p_a g3_[string tolower $a] b3_0]
    # the NMOS mirror's net from its diode to the PMOS mirror's drain
    strap [expr {$s * 3.0}] $n23 [expr {[ymid p_1] - $e}] [expr {[ymid b3_1] + $e}] \
        {p_1 g2_in b3_1}
    # YN, YP: the push-pull node to the inverters' gates and the PMOS mirror's drain
    strap [expr {$s * 4.9}] $y [expr {[ymid p_0] - $e}] [expr {[ymid b3_0] + $e}] \
        {p_0 g3_y b3_0}
    # OUTP, OUTN from the inverter's NMOS drain up to the top edge
    strap [expr {$s * 6.7}] $o [expr {[ymid p_1] - $e}] $TOP {p_1 b3_1}
}
# HOLDB: from MHI (row 3, right) and MHJ (row 1, left) to the hold devices' gates
strap 8.4 HOLDB [expr {[ymid g3_holdb] - $e}] [expr {[ymid b3_0] + $e}] {g3_holdb b3_0}
strap -8.0 HOLDB [expr {[ymid ch1_holdb] - $e}] [expr {[ymid g3_holdb] + $e}] {ch1_holdb g3_holdb}
tracks

# ---------------------------------------------------------------------------------------------------
# RAILS AND WELLS
set WID [expr {2 * $HALF}]
# VSS rail along the bottom edge, substrate ties up each side to below the N-well
tie 0 0 $WID 0.5
tie 0 0.5 0.5 12.0
tie [expr {$WID - 0.5}] 0.5 $WID 12.0
# one N-well over row 3 up to the top edge; N-well ties under the VDD rail, which the PMOS
# sources reach on their own stripes
rect nwell 0 [expr {$YB3 - 0.6}] $WID $TOP
ntie 0.3 [expr {$TOP - 0.7}] [expr {$WID - 0.3}] [expr {$TOP - 0.2}]

# PORTS, labelled on metal in the top cell, in the schematic's order
pin VDD  m1 1.0 [expr {$TOP - 0.7}] 2.0 [expr {$TOP - 0.2}] 1
pin VSS  m1 1.0 0 2.0 0.5 2
pin INP  m3 [X -2.17] 0 [X -1.83] 0.3 3
pin INN  m3 [X 1.83] 0 [X 2.17] 0.3 4
pin VBN  m3 [X 0.53] 0 [X 0.87] 0.3 5
pin HOLD m3 [X 7.58] 0 [X 7.92] 0.3 6
pin OUTP m3 [X 6.53] [expr {$TOP - 0.3}] [X 6.87] $TOP 7
pin OUTN m3 [X -6.87] [expr {$TOP - 0.3}] [X -6.53] $TOP 8

# inner nets labelled (not ports), so that benches can probe them by the schematic's names
foreach {net x y} [list AP 1.3 [ymid b3_0] AN -1.3 [ymid b3_0] YN 4.9 [ymid b3_0] YP -4.9 [ymid b3_0]] {
    box [X [expr {$x - 0.1}]]um [expr {$y - 0.1}]um [X [expr {$x + 0.1}]]um [expr {$y + 0.1}]um
    label $net c m3
}

select top cell
gds write lshift.gds
puts "lshift: $ndev devices, written to [pwd]/lshift.gds"
quit -noprompt
