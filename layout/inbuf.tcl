# inbuf: the input buffer of Husdiv, drawn with the kit's device generators
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/inbuf.tcl
#
# writes build/layout/inbuf.gds. Units are um; x to the right, y up. The floor plan, from the left:
#   - the pins INP and INN on metal4 at the left edge, over the termination: R1..R6 in one column
#     with a dummy at each end, INP and INN alternating (R1 R4 R2 R5 R3 R6), their centre tap net1 on
#     the right heads and down to C1 (the tap's decap) in the lower left corner;
#   - the input coupling caps C2 (INP to GP) and C3 (INN to GN), one above the other, same
#     orientation, their bottom plates on the pin side;
#   - the input pair in one row of twenty two-finger units, ABBA ABBA ... (A = M1, B = M2), common
#     centroid, drains shared inside each unit, a dummy unit at each end; its tail M3 below it, the
#     gate-bias resistors R7/R8 (with dummies) at its left end, the loads R9/R10 (with dummies)
#     above it;
#   - the output coupling caps C4 (DP to CKP) and C5 (DN to CKN), one above the other, same
#     orientation, the clock-bias resistors R11/R12 (with dummies) and the pins CKP and CKN at the
#     right edge, away from the input pins;
#   - above the pair, the VDDI source: MB, MS and MPV (four fingers) in one row of PMOS with the
#     power-down inverter MPI/MNI and MPB beside it, R13 at the left, C6 at the right, MN beside the
#     tail (a copy of its bias);
#   - the VDD rail, then the decap MD in four rows of ten 10 um fingers across the whole width.
# Substrate ties all round, above the pair, under the tail and under each decap row; the bias pins
# VCMI, VBN, PD and VBCK on metal2 at the bottom edge.
#
# Every device keeps the schematic's finger width and length (the kit's model bins): the pair's
# fingers are 2 um (two-finger units), the tail's 10 um (13 fingers, L = 0.5), MS's 8 um (21
# fingers), MPV's 5 um (four one-finger devices), MD's 10 um (40 fingers, L = 10). LVS merges the
# parallel units into the schematic's devices.

set root [pwd]          ;# run from the repository's top, as make does
set out build/layout
file mkdir $out
cd $out
# an error below must leave no GDS of an earlier run behind (Magic still exits with 0)
file delete -force inbuf.gds
drc off
snap internal
load inbuf
select top cell

source [file join $root layout prims.tcl]

# ---------------------------------------------------------------------------------------------------
# placing and wiring

# a generator device with its origin at (cx, cy); off is the generator's distance from the cell's
# lower left corner to its origin, for these parameters (the device's centre, except for the PMOS
# with one finger, whose gate contact makes the cell 0.085 um taller on one side)
proc dev {gen prefix cx cy off params} {
    global ndev
    lassign $off ox oy
    gendev $gen $prefix [expr {$cx - $ox}] [expr {$cy - $oy}] $params
    return $prefix$ndev
}

# via1 with a metal2 pad; via2 with a metal2 pad; via3 with metal3 and metal4 pads
proc v1 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc v2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}
proc v3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# from metal1 at (x, y) up to metal3 at (x + 0.6, y): via1, a metal2 bridge, via2
proc m1to3 {x y} {
    v1 $x $y
    rect m2 $x [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    v2 [expr {$x + 0.6}] $y
}
# vertical and horizontal wires of width w, centred on a line
proc vw {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc hw {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# a strip of n-well ties: n+ tap, contacts, local interconnect, metal1 (inside an n-well)

# the generators' parameters and offsets
set NF sky130_fd_pr__nfet_01v8
set PF sky130_fd_pr__pfet_01v8
set P_PAIR  {w 2 l 0.15 nf 2 m 1 guard 0 topc 1 botc 0 full_metal 0 viasrc 0}
set O_PAIR  {0.625 1.44}
set P_TAIL  {w 10 l 0.5 nf 13 m 1 guard 0 topc 1 botc 0}
set O_TAIL  {5.28 5.285}
set P_MN    {w 5 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0}
set O_MN    {0.54 2.785}
set P_MS    {w 8 l 0.5 nf 21 m 1 guard 0 topc 1 botc 0}
set O_MS    {8.62 4.49}
set P_MB    {w 8 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0}
set O_MB    {0.72 4.49}
set P_MPV   {w 5 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0}
set O_MPV   {0.545 2.99}
set P_PSW   {w 1 l 0.15 nf 1 m 1 guard 0 topc 0 botc 1}
set O_PSW   {0.545 0.82}
set P_MNI   {w 0.5 l 0.15 nf 1 m 1 guard 0 topc 1 botc 0}
set O_MNI   {0.365 0.535}
set P_MD    {w 10 l 10 nf 10 m 1 guard 0 topc 1 botc 0}
set O_MD    {51.595 5.285}

set W 106.0             ;# block width
set Y_VDD 79.0          ;# VDD rail, 79 .. 80
set Y_MD0 81.0          ;# first decap row's tie rail
set MD_PITCH 12.3
set H [expr {$Y_MD0 + 4 * $MD_PITCH + 0.5}]

# ---------------------------------------------------------------------------------------------------
# TERMINATION: R1..R6 (5.73 x 1.36) and two dummies from one generator cell of eight, turned to a
# column: index 0 at the top. Left heads: INP (R1 R2 R3) and INN (R4 R5 R6) alternating; right
# heads: the centre tap net1
set TX 4.5
set TY 49.1
set t [dev sky130_fd_pr__res_high_po_5p73 rt $TX $TY {24.6 2.76} {l 1.36 nx 8 m 1 guard 0}]
select cell $t
rotate 90
# after the turn the cell's lower left corner is where the box was: move it back onto its centre
move to [expr {$TX - 2.76}]um [expr {$TY - 24.6}]um
proc ty {i} { global TY; expr {$TY - ($i - 3.5) * 6.21} }
set LH1 [expr {$TX - 2.7}]
set LH2 [expr {$TX - 0.655}]
set RH1 [expr {$TX + 0.655}]
set RH2 [expr {$TX + 2.7}]
# INP and INN buses (metal2) over the left heads
set XINP 2.3
set XINN 3.4
foreach i {1 3 5} {
    foreach d {-2 -1 0 1 2} { v1 $XINP [expr {[ty $i] + $d}] }
}
foreach i {2 4 6} {
    foreach d {-2 -1 0 1 2} { v1 $XINN [expr {[ty $i] + $d}] }
}
vw m2 $XINP [expr {[ty 5] - 2.6}] [expr {[ty 1] + 2.6}] 0.8
vw m2 $XINN [expr {[ty 6] - 2.6}] [expr {[ty 2] + 2.6}] 0.8
# net1: the right heads of R1..R6 joined
rect m1 $RH1 [expr {[ty 6] - 2.845}] $RH2 [expr {[ty 1] + 2.845}]
# the dummies: whole cell in metal1, tied to the left ring
foreach i {0 7} {
    rect m1 $LH1 [expr {[ty $i] - 2.845}] $RH2 [expr {[ty $i] + 2.845}]
    rect m1 0.4 [expr {[ty $i] - 1}] $LH1 [expr {[ty $i] + 1}]
}

# the pins: metal4 pads on the left edge, joined to their buses and to the caps' bottom plates
rect m4 0 56 8 64
rect m4 0 35 8 43
v2 $XINP 58.5
vw m3 $XINP 58.5 59.5 0.4
v3 $XINP 59.5
v2 $XINN 37.0
vw m3 $XINN 37.0 38.0 0.4
v3 $XINN 38.0

# C1: the tap's decap (net1 on the top plate, VSS below), lower left
set c1 [dev sky130_fd_pr__cap_mim_m3_1 c 12.5 12.0 {10.93 10.2} {w 20 l 20}]
# net1 from the right heads: metal2 right and down, then up to metal4 and onto C1's top plate; the
# metal3 of the vias keeps 1.4 um from C1's plate (1.2 um to a bottom plate, 1.34 to a top plate)
v1 6.2 31.4
hw m2 31.4 6.0 9.6 0.4
vw m2 9.3 24.7 31.6 0.6
v2 9.3 24.9
vw m3 9.3 23.6 25.1 0.4
v3 9.3 23.8
vw m4 9.3 21.5 24.0 0.6
# VSS onto C1's bottom plate from the bottom ring
foreach x {4.3 7.3} {
    v1 [expr {$x - 0.5}] 0.25
    rect m2 [expr {$x - 0.7}] 0.05 [expr {$x + 0.2}] 0.45
    v2 $x 0.25
    vw m3 $x 0.05 1.9 0.4
}

# C2 (top, INP to GP) and C3 (below, INN to GN), 20 x 20, both mirrored: bottom plate contact on
# the left (pin side), top plate towards the pair
set CX 21.0
foreach name {c2 c3} cy {60.1 36.0} {
    set c [dev sky130_fd_pr__cap_mim_m3_1 c $CX $cy {10.93 10.2} {w 20 l 20}]
    select cell $c
    sideways
}
# pins to the bottom plates' contact strips
rect m4 8 56 10.6 64
rect m4 8 35 10.6 43

# ---------------------------------------------------------------------------------------------------
# INPUT PAIR: units at x = 36.5 + 1.52 j, j = 0..21, centre line y = 40. The drains run on two metal2
# tracks over the row, DN along its lower edge and DP along its upper one, 1.4 um apart; the sources
# (the units' outer stripes) are joined in metal1 between the units and drop on metal1 legs to the
# net2 rail under the row, so that no tail track runs beside a drain track (a net2 track between
# them in the first drawing put 10 fF on each drain, the extracted gain fell 5%); the gate tracks
# below (GN nearer the row) and above (GP nearer), so that each gate has one inner and one outer
# track, 1.0 um apart (0.3 um put 10 fF between GP and GN)
set YU 40.0
set XGP 33.6            ;# the gates' straps at the row's left end
set XGN 35.3
array set TRK { GP_bot 36.95 GN_bot 38.25 DN 39.16 DP 40.84 GP_top 41.75 GN_top 43.05 }
proc ux {j} { expr {36.5 + 1.52 * $j} }
set PATTERN {A B B A A B B A A B B A A B B A A B B A}
for {set j 0} {$j <= 21} {incr j} {
    set x [ux $j]
    dev $NF m $x $YU $O_PAIR $P_PAIR
    if {$j == 0 || $j == 21} {
        # dummy: gates, drain and sources in one piece of metal1, on VSS from the tail's rail below to
        # the ties above the row
        rect m1 [expr {$x - 0.595}] [expr {$YU - 1.39}] [expr {$x + 0.595}] [expr {$YU + 1.39}]
        rect mcon [expr {$x - 0.085}] [expr {$YU - 0.085}] [expr {$x + 0.085}] [expr {$YU + 0.085}]
        vw m1 [expr {$x + 0.2}] 23.8 43.7 0.4
        continue
    }
    set k [lindex $PATTERN [expr {$j - 1}]]
    if {$k eq "A"} { set g GP; set d DN } else { set g GN; set d DP }
    # the drain (middle stripe, local interconnect only, drawn so by the generator) to its track
    # through one contact: a full metal1 stripe beside the sources' put 4 fF more on each drain;
    # the sources (outer stripes) to the next unit's
    rect mcon [expr {$x - 0.085}] [expr {$TRK($d) - 0.085}] [expr {$x + 0.085}] [expr {$TRK($d) + 0.085}]
    v1 $x $TRK($d)
    if {$j < 20} {
        rect m1 [expr {$x + 0.365}] [expr {$YU - 1.0}] [expr {$x + 1.155}] [expr {$YU + 1.0}]
        rect m1 [expr {$x + 0.55}] 35.9 [expr {$x + 0.97}] [expr {$YU - 1.0}]
    }
    # the first finger's gate contact is below, the second's above
    rect m1 [expr {$x - 0.385}] [expr {$TRK(${g}_bot) - 0.16}] [expr {$x - 0.095}] [expr {$YU - 1.16}]
    v1 [expr {$x - 0.24}] $TRK(${g}_bot)
    rect m1 [expr {$x + 0.095}] [expr {$YU + 1.16}] [expr {$x + 0.385}] [expr {$TRK(${g}_top) + 0.16}]
    v1 [expr {$x + 0.24}] $TRK(${g}_top)
}
# the outer sources of the first and last units, on short metal2 links to their neighbours' legs
foreach a {1 20} b {1 19} sgn {-1 1} {
    set xs [expr {[ux $a] + $sgn * 0.48}]
    set xl [expr {[ux $b] + 0.76}]
    v1 $xs $YU
    v1 $xl $YU
    hw m2 $YU [expr {min($xs, $xl) - 0.16}] [expr {max($xs, $xl) + 0.16}] 0.32
}
# the net2 rail under the row, which the legs join
rect m1 [expr {[ux 1] + 0.5}] 35.9 [expr {[ux 19] + 1.0}] 36.4
# substrate ties above the row (every N diffusion within 15 um of a tie), on the dummies' VSS
tie 35.9 43.6 [expr {[ux 21] + 0.6}] 44.1
foreach t {GP_bot GP_top} { hw m2 $TRK($t) 33.4 [expr {[ux 20] + 0.5}] 0.3 }
foreach t {GN_bot GN_top} { hw m2 $TRK($t) [expr {$XGN - 0.2}] [expr {[ux 20] + 0.5}] 0.3 }
foreach t {DN DP} { hw m2 $TRK($t) [expr {[ux 1] - 0.7}] [expr {[ux 20] + 0.7}] 0.32 }

# the gates' straps at the row's left end (metal3), 1.4 um apart: GP from C2's top plate and R7, GN
# from C3's top plate and R8
vw m3 $XGP 33.5 42.4 0.34
v2 $XGP $TRK(GP_bot)
v2 $XGP $TRK(GP_top)
v3 $XGP 42.2
rect m4 31.0 50.3 34.0 51.3
rect m4 33.3 42.0 34.0 51.3
vw m3 $XGN 35.8 [expr {$TRK(GN_top) + 0.2}] 0.34
v2 $XGN $TRK(GN_bot)
v2 $XGN $TRK(GN_top)
v3 $XGN 36.4
rect m4 31.0 36.0 [expr {$XGN + 0.2}] 37.0

# R7/R8 (0.35 x 2.5, VCMI to GP and GN) side by side with a dummy each side, below the straps:
# dummy R7 R8 dummy; top heads to the gates, bottom heads to VCMI; the dummies on VCMI
set RGX 34.6
set RGY 31.0
dev sky130_fd_pr__res_high_po_0p35 r $RGX $RGY {1.42 3.33} {l 2.5 nx 4 m 1 guard 0}
foreach dx {-1.245 1.245} { vw m1 [expr {$RGX + $dx}] [expr {$RGY - 3.3}] [expr {$RGY + 3.3}] 0.25 }
rect m1 [expr {$RGX - 1.37}] [expr {$RGY - 3.1}] [expr {$RGX + 1.37}] [expr {$RGY - 2.5}]
set x7 [expr {$RGX - 0.415}]
set x8 [expr {$RGX + 0.415}]
foreach x [list $x7 $x8] {
    v1 $x [expr {$RGY + 1.6}]
    vw m2 $x [expr {$RGY + 1.4}] [expr {$RGY + 2.9}] 0.4
    v2 $x [expr {$RGY + 2.7}]
}
rect m3 $XGP [expr {$RGY + 2.5}] [expr {$x7 + 0.2}] [expr {$RGY + 2.9}]
vw m3 $x8 [expr {$RGY + 2.5}] 36.2 0.34
rect m3 [expr {$x8 - 0.17}] 35.8 [expr {$XGN + 0.17}] 36.2
# VCMI down to its pin
v1 $RGX [expr {$RGY - 2.8}]
vw m2 $RGX 0 [expr {$RGY - 2.64}] 0.4

# ---------------------------------------------------------------------------------------------------
# TAIL M3 (13 fingers of 10 um, L = 0.5) below the pair, centred under it; sources down to the VSS
# rail, drains on two metal2 tracks, two metal3 straps up to the pair's net2 rail; gates joined
# above, with MN's, to VBN
set XC [expr {([ux 0] + [ux 21]) / 2.0}]
set TAY 30.2
dev $NF m $XC $TAY $O_TAIL $P_TAIL
for {set k 0} {$k <= 13} {incr k} {
    set x [expr {$XC - 5.135 + 0.79 * $k}]
    if {$k % 2 == 0} {
        vw m1 $x 24.2 [expr {$TAY - 5.0}] 0.23
    } else {
        v1 $x 27.5
        v1 $x 32.5
    }
}
foreach y {27.5 32.5} { hw m2 $y [expr {$XC - 4.6}] [expr {$XC + 5.6}] 0.4 }
foreach x [list [ux 8] [ux 13]] {
    vw m3 $x 27.3 36.35 0.34
    v2 $x 27.5
    v2 $x 32.5
    v2 $x 36.15
    v1 [expr {$x - 0.6}] 36.15
    rect m2 [expr {$x - 0.6}] 35.95 $x 36.35
}
# the tail's VSS rail with ties, and straps down to the bottom ring
tie 44.4 23.8 [expr {$XC + 6.0}] 24.3
rect m1 [expr {[ux 0] - 0.4}] 23.8 [expr {[ux 21] + 0.4}] 24.3
foreach x {50.5 54.5} { vw m1 $x 0.5 23.8 1.0 }

# MN (W=5 L=0.5, VBN to VBP): one tail finger's copy, beside the tail, its gate on the tail's bar
set MNX 45.2
dev $NF m $MNX [expr {$TAY + 2.5}] $O_MN $P_MN
vw m1 [expr {$MNX - 0.395}] 24.2 [expr {$TAY + 0.5}] 0.23
rect m1 [expr {$MNX - 0.23}] [expr {$TAY + 5.005}] [expr {$XC + 4.74 + 0.23}] [expr {$TAY + 5.235}]
# VBN down to its pin
v1 46.2 [expr {$TAY + 5.12}]
vw m2 46.2 0 [expr {$TAY + 5.28}] 0.32
# MN's drain (VBP) up on metal3 to the PMOS row's gate bar
v1 [expr {$MNX + 0.395}] 31.5
vw m2 [expr {$MNX + 0.395}] 31.3 32.3 0.4
v2 [expr {$MNX + 0.395}] 32.1

# ---------------------------------------------------------------------------------------------------
# LOADS R9 (DP) and R10 (DN), 2.85 x 5.5, side by side above the pair with a dummy each side:
# dummy R10 R9 dummy; top heads on VDDI, the dummies on VDDI
set LY 49.7
dev sky130_fd_pr__res_high_po_2p85 r $XC $LY {6.42 4.83} {l 5.5 nx 4 m 1 guard 0}
rect m1 [expr {$XC - 6.4}] [expr {$LY + 2.8}] [expr {$XC + 6.4}] 55.0
foreach dx {-4.995 4.995} {
    rect m1 [expr {$XC + $dx - 1.405}] [expr {$LY - 4.77}] [expr {$XC + $dx + 1.405}] [expr {$LY + 4.77}]
}
# DN and DP straps (metal3) from the pair's drain tracks up to the loads' lower heads; DN's at a B
# unit and DP's at an A unit, where the track has no via of the other drain
set XDN [ux 10]
set XDP [ux 12]
vw m3 $XDN 35.6 [expr {$LY - 3.6}] 0.34
v2 $XDN $TRK(DN)
v3 $XDN 35.8
vw m3 $XDP 40.6 [expr {$LY - 3.6}] 0.34
v2 $XDP $TRK(DP)
v3 $XDP 43.2
foreach x [list $XDN $XDP] {
    v1 $x [expr {$LY - 4.4}]
    vw m2 $x [expr {$LY - 4.6}] [expr {$LY - 3.7}] 0.4
    v2 $x [expr {$LY - 3.9}]
}
# to the output caps' bottom plates on metal4
rect m4 [expr {$XDN - 0.2}] 35.4 72.5 36.2
rect m4 [expr {$XDP - 0.2}] 42.8 72.5 43.6

# ---------------------------------------------------------------------------------------------------
# C4 (DP to CKP, above) and C5 (DN to CKN), 16 x 16, both mirrored: bottom plates towards the pair,
# top plates towards the pins
set OX 80.93
foreach cy {48.8 28.0} {
    set c [dev sky130_fd_pr__cap_mim_m3_1 c $OX $cy {8.93 8.2} {w 16 l 16}]
    select cell $c
    sideways
}
rect m4 89.0 47.0 $W 48.5
rect m4 89.0 31.0 $W 32.5

# R11/R12 (0.35 x 4.2, VBCK to CKP and CKN) side by side with a dummy each side: dummy R11 R12
# dummy; top heads to the clocks, bottom heads and dummies on VBCK
set RKX 95.0
set RKY 40.0
dev sky130_fd_pr__res_high_po_0p35 r $RKX $RKY {1.42 4.18} {l 4.2 nx 4 m 1 guard 0}
foreach dx {-1.245 1.245} { vw m1 [expr {$RKX + $dx}] [expr {$RKY - 4.15}] [expr {$RKY + 4.15}] 0.25 }
rect m1 [expr {$RKX - 1.37}] [expr {$RKY - 4.0}] [expr {$RKX + 1.37}] [expr {$RKY - 3.5}]
foreach dx {-0.415 0.415} {
    set x [expr {$RKX + $dx}]
    v1 $x [expr {$RKY + 2.4}]
    vw m2 $x [expr {$RKY + 2.2}] [expr {$RKY + 3.1}] 0.4
    v2 $x [expr {$RKY + 2.9}]
    vw m3 $x [expr {$RKY + 2.7}] [expr {$RKY + 3.7}] 0.4
    v3 $x [expr {$RKY + 3.5}]
}
vw m4 [expr {$RKX - 0.415}] [expr {$RKY + 3.3}] 47.2 0.4
vw m4 [expr {$RKX + 0.415}] 32.3 [expr {$RKY + 3.7}] 0.4
v1 $RKX [expr {$RKY - 3.75}]
vw m2 $RKX 0 [expr {$RKY - 3.6}] 0.4

# ---------------------------------------------------------------------------------------------------
# VDDI SOURCE. The PMOS row: MB, MS and MPV's four fingers, diffusions from y = 57; metal2 tracks
# over them carry VDD (sources); drains drop on metal1 to the VDDI rail below the row; gates on
# metal1 bars above (VBP for MB and MS, PDB for MPV)
set YD 57.0
rect m1 36.0 54.0 60.2 55.0
set MBX 37.7
set MSX 47.2
dev $PF m $MBX [expr {$YD + 4.18}] $O_MB $P_MB
dev $PF m $MSX [expr {$YD + 4.18}] $O_MS $P_MS
set MPVX {56.5 57.55 58.6 59.65}
foreach x $MPVX { dev $PF m $x [expr {$YD + 2.68}] $O_MPV $P_MPV }
# MB: source to VDD, drain joined to its gate (VBP)
v1 [expr {$MBX - 0.395}] 57.2
v1 [expr {$MBX - 0.395}] 63.5
rect m1 [expr {$MBX + 0.28}] [expr {$YD + 7.9}] [expr {$MBX + 0.51}] [expr {$YD + 8.435}]
# MS: even stripes are sources (VDD), odd ones drains (VDDI)
for {set k 0} {$k <= 21} {incr k} {
    set x [expr {$MSX - 8.295 + 0.79 * $k}]
    if {$k % 2 == 0} {
        v1 $x 57.2
        v1 $x 63.5
    } else {
        vw m1 $x 54.5 [expr {$YD + 0.1}] 0.23
    }
}
foreach x $MPVX {
    v1 [expr {$x - 0.22}] 57.2
    vw m1 [expr {$x + 0.22}] 54.5 [expr {$YD + 0.1}] 0.23
}
hw m2 57.2 36.3 [expr {[lindex $MPVX end] - 0.02}] 0.32
hw m2 63.5 36.3 [expr {$MSX + 8.5}] 0.32
# gate bars: VBP over MB and MS, PDB over MPV
rect m1 [expr {$MBX - 0.23}] [expr {$YD + 8.205}] [expr {$MSX + 7.9 + 0.23}] [expr {$YD + 8.435}]
rect m1 [expr {[lindex $MPVX 0] - 0.145}] [expr {$YD + 5.205}] [expr {[lindex $MPVX end] + 0.145}] [expr {$YD + 5.435}]
# MN's VBP strap lands on the bar
vw m3 [expr {$MNX + 0.395}] 31.9 66.8 0.34
v2 [expr {$MNX + 0.395}] 66.6
vw m2 [expr {$MNX + 0.395}] 65.9 66.8 0.4
v1 [expr {$MNX + 0.395}] 66.1
vw m1 [expr {$MNX + 0.395}] 65.2 66.26 0.3

# the n-well, its tie strip (VDD) at the top, and VDD down to the tracks on metal2 at the left
rect nwell 35.9 56.0 63.2 71.0
rect nwell 63.2 65.8 69.6 71.0
ntie 36.2 70.0 69.3 70.5
vw m2 36.5 57.04 70.4 0.4
v1 36.5 70.25
foreach x {40 50 60} { vw m1 $x 70.5 $Y_VDD 0.6 }

# power-down switches: the inverter MPI/MNI (PD to PDB) and MPB (PDB to VBP), one finger each,
# the PMOS with their gate contacts below, facing the NMOS's
set XI 65.0
set XB 68.0
dev $PF m $XI 67.0 $O_PSW $P_PSW
dev $PF m $XB 67.0 $O_PSW $P_PSW
dev $NF m $XI 64.6 $O_MNI $P_MNI
# sources: PMOS up to the tie strip, NMOS down to a VSS bar
vw m1 [expr {$XI - 0.22}] 67.5 70.1 0.23
vw m1 [expr {$XB - 0.22}] 67.5 70.1 0.23
vw m1 [expr {$XI - 0.22}] 62.8 64.3 0.23
tie 64.3 62.4 66.0 62.9
rect m1 64.3 62.4 [expr {$W - 0.4}] 62.9
# the inverter's gates joined (PD), out to the left and down on metal3 to the pin
rect m1 [expr {$XI - 0.145}] 64.855 [expr {$XI + 0.145}] 66.475
rect m1 63.9 65.5 [expr {$XI - 0.1}] 65.8
v1 64.05 65.65
vw m2 64.05 65.0 65.81 0.4
v2 64.05 65.2
vw m3 64.05 35.3 65.37 0.34
v2 64.05 35.5
vw m2 64.05 0 35.7 0.32
# the drains (PDB) joined on metal2, to MPB's gate and to MPV's gate bar
v1 [expr {$XI + 0.22}] 67.18
v1 [expr {$XI + 0.22}] 64.45
vw m2 [expr {$XI + 0.22}] 64.29 67.34 0.32
rect m1 [expr {$XB - 0.145}] 65.6 [expr {$XB + 0.145}] 66.475
rect m1 65.6 65.6 [expr {$XB + 0.145}] 65.9
v1 65.75 65.75
rect m2 [expr {$XI + 0.22}] 65.59 65.91 65.91
vw m1 59.65 [expr {$YD + 5.205}] 64.61 0.3
v1 59.65 64.45
hw m2 64.45 59.45 [expr {$XI + 0.38}] 0.32
# MPB's drain and the VBP bar to C6's top plate on a metal2 track
v1 [expr {$XB + 0.22}] 67.18
vw m2 [expr {$XB + 0.22}] 67.02 69.51 0.32
vw m1 55.0 65.2 69.51 0.3
v1 55.0 69.35
hw m2 69.35 54.8 72.2 0.32

# C6 (VBP to VDD, 20 x 20) at the right: its top plate from the left on metal4, its bottom plate
# up to the VDD rail on metal3
set C6X 84.5
set C6Y 68.5
dev sky130_fd_pr__cap_mim_m3_1 c $C6X $C6Y {10.93 10.2} {w 20 l 20}
v2 72.0 69.35
vw m3 72.0 69.15 70.15 0.4
v3 72.0 69.95
rect m4 71.8 69.75 [expr {$C6X - 10.3}] 70.35
rect m3 94.5 [expr {$C6Y + 10.0}] 95.4 80.1
v2 95.0 79.75
vw m2 95.0 79.1 79.95 0.4
v1 95.0 79.3

# R13 (5.73 x 3.5, VDD to VDDI) above C2: top head to the VDD rail, bottom head to VDDI's strap
set R13X 31.0
set R13Y 74.8
dev sky130_fd_pr__res_high_po_5p73 r $R13X $R13Y {2.865 3.83} {l 3.5 nx 1 m 1 guard 0}
rect m1 [expr {$R13X - 2.845}] [expr {$R13Y + 1.8}] [expr {$R13X + 2.845}] [expr {$Y_VDD + 0.5}]
foreach y {71.6 72.6} {
    v1 [expr {$R13X + 2.0}] $y
    rect m2 [expr {$R13X + 2.0}] [expr {$y - 0.2}] [expr {$R13X + 2.6}] [expr {$y + 0.2}]
    v2 [expr {$R13X + 2.6}] $y
}
rect m3 [expr {$R13X + 2.4}] 71.4 37.07 72.8

# VDDI's strap (metal3) from the rail up through the decap rows
set XVI 36.9
m1to3 [expr {$XVI - 0.6}] 54.5
vw m3 $XVI 54.3 [expr {$Y_MD0 + 3 * $MD_PITCH + 11.8}] 0.34

# the VDD rail
rect m1 0.7 $Y_VDD [expr {$W - 0.7}] [expr {$Y_VDD + 1.0}]

# ---------------------------------------------------------------------------------------------------
# DECAP MD (W=400 L=10 nf=40): four rows of ten 10 um fingers, sources and drains down to each row's
# VSS tie rail, gates joined on a metal1 bar above each row and up to VDDI's strap
for {set r 0} {$r < 4} {incr r} {
    set y0 [expr {$Y_MD0 + $r * $MD_PITCH}]
    tie 0.5 $y0 [expr {$W - 0.5}] [expr {$y0 + 0.5}]
    set cy [expr {$y0 + 6.355}]
    dev $NF m [expr {$W / 2.0}] $cy $O_MD $P_MD
    for {set s 0} {$s <= 10} {incr s} {
        vw m1 [expr {$W / 2.0 + ($s - 5) * 10.29}] [expr {$y0 + 0.4}] [expr {$y0 + 1.3}] 0.23
    }
    rect m1 [expr {$W / 2.0 - 51.285}] [expr {$y0 + 11.36}] [expr {$W / 2.0 + 51.285}] [expr {$y0 + 11.8}]
    m1to3 [expr {$XVI - 0.6}] [expr {$y0 + 11.58}]
}

# ---------------------------------------------------------------------------------------------------
# GUARD RING: substrate ties all round
tie 0 0 $W 0.5
tie 0 [expr {$H - 0.5}] $W $H
tie 0 0.5 0.5 [expr {$H - 0.5}]
tie [expr {$W - 0.5}] 0.5 $W [expr {$H - 0.5}]

# PORTS, labelled on metal in the top cell, in the schematic's order
pin VDD  m2 [expr {$W - 1.4}] [expr {$Y_VDD + 0.1}] $W [expr {$Y_VDD + 0.9}] 1
v1 [expr {$W - 1.2}] [expr {$Y_VDD + 0.5}]
pin VSS  m1 1.0 0 3.0 0.5 2
pin INP  m4 0 56 8 64 3
pin INN  m4 0 35 8 43 4
pin VBN  m2 46.04 0 46.36 0.4 5
pin VBCK m2 [expr {$RKX - 0.2}] 0 [expr {$RKX + 0.2}] 0.4 6
pin VCMI m2 [expr {$RGX - 0.2}] 0 [expr {$RGX + 0.2}] 0.4 7
pin PD   m2 63.89 0 64.21 0.4 8
pin CKP  m4 [expr {$W - 1.0}] 47.0 $W 48.5 9
pin CKN  m4 [expr {$W - 1.0}] 31.0 $W 32.5 10

select top cell
gds write inbuf.gds
puts "inbuf: $ndev devices, [format %.1f $W] x [format %.1f $H] um, written to [pwd]/inbuf.gds"
quit -noprompt
