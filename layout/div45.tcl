# div45: the MCML divide-by-4/5 core of Husdiv, drawn with the kit's device generators
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/div45.tcl
#
# writes build/layout/div45.gds. Six latch columns side by side, in the order of the ring
#   M3 (and)  S3  M1 (nor)  S1  M2  S2
# so that each latch feeds the next one to its right on one differential track pair (T1), and Q2,
# which S2 sends back to M1 and M3 and out, runs on its own pair (T2). CKP and CKN run the whole
# width just above the clock devices, each between the other and a VSS shield.
#
# Each column, from the bottom: the clock row (the sensing and holding clock devices, common
# centroid), the lower data row (the merged gates' lower pair), the upper data row (their upper pair,
# or a plain latch's one pair), the latch pair, the link channel between the columns, the two
# res_high_po loads, the VDD rail. Every device is drawn as one-finger nfet_01v8 cells from the
# generator, each finger of the width that the schematic gives a finger (W/nf), so that the
# extracted devices fall in the schematic's model bins: the clock devices H S H, the latch pair
# A B B A, the data pairs A B. Under each row a channel of metal2 tracks collects its sources and
# drains, above it the gate tracks. Metal3 straps join the tracks of one column; metal1 is the
# devices' own, the ties and the rails. Units are um.
#
# The two halves of a differential net never run side by side: between a P and an N track or strap
# there is a tail net, another signal or 0.7 um of space. Coupling between the halves counts twice
# against the latch's swing; the first drawing, with the halves 0.2 um apart, put 10 fF between
# them and the core stopped dividing at 2.6 GHz (doc/design-notes.md).

set root [pwd]          ;# run from the repository's top, as make does
set out build/layout
file mkdir $out
cd $out
drc off
snap internal
load div45
select top cell

# ---------------------------------------------------------------------------------------------------
# drawing primitives: rect, via1, via2, tie, gendev and pin from layout/prims.tcl

source [file join $root layout prims.tcl]

# one finger of nfet_01v8 with its lower left corner at (x, y); the generator draws the drain and source
# as metal1 stripes over the diffusion (left x+0.03..0.26, right x+0.47..0.70) and the gate contact
# above it (x+0.22..0.51, from 0.16 to 0.39 over the diffusion)
proc nfet {x y w {l 0.15}} {
    gendev sky130_fd_pr__nfet_01v8 m $x $y [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
}

# a res_high_po of 0.69 um with its lower left corner at (x, y); heads of metal1 at x+0.05..0.64,
# y+0.03..2.13 and y+5.53..7.63 (for l = 3.5)
proc rhigh {x y l} {
    gendev sky130_fd_pr__res_high_po_0p69 r $x $y [list l $l nx 1 m 1 guard 0]
}

# ---------------------------------------------------------------------------------------------------
# the floor plan: column width, finger pitch and the heights of rows and tracks

set COLW 9.0            ;# a latch column; a VSS tie strap on its left edge, 0 .. 0.5
set SLOT0 0.8           ;# first finger slot; fingers at a 1 um pitch (0.73 device, 0.27 diffusion gap)
set NCOL 6
set WIDTH [expr {$NCOL * $COLW + 0.5}]

# metal2 tracks are 0.3 high; y of their lower edges. Tracks of one channel are 0.2 apart where they
# carry a tail net between the halves of a pair, 0.7 apart where two halves would meet; the two
# pairs that run the whole width, CK and Q2, 1.7 apart
array set TR {
    A_t1 0.7   A_t2 1.2
    shield1 4.4  CKP 4.9  CKN 6.9  shield2 7.4
    B_t1 8.0   B_t2 8.5   B_t3 9.0   B_g1 12.15  B_g2 13.15
    B2_t1 13.75 B2_t2 14.25 B2_t3 14.75 B2_g1 17.9  B2_g2 18.9
    C_t1 19.5  C_t2 20.0  C_t3 20.5  C_g1 23.6  C_g2 24.6
    T1a 25.2  T1b 26.2  T2a 27.2  T2b 29.2
}
proc ylo {name} { global TR; return $TR($name) }
proc yhi {name} { global TR; expr {$TR($name) + 0.3} }
proc ymid {name} { global TR; expr {$TR($name) + 0.15} }

# base of the diffusion of each row
set YB_A 1.8            ;# clock row, fingers of 2 um
set YB_B 9.55           ;# lower data row of the merged gates, fingers of 2 um
set YB_B2 15.3          ;# upper data row: merged gates 2 um, a plain latch's pair 1.5 um
set YB_C 21.05          ;# latch pair, fingers of 2 um
set Y_RES 29.9          ;# the loads, above the link channel
set Y_MK 32.5           ;# the AND latch's keeper, beside the loads
set VDD_LO 37.1         ;# the VDD rail over the loads' upper heads
set VDD_HI 37.9
set TOP_LO 38.3         ;# top row of the guard ring
set TOP_HI 38.8

# each column's metal2 tracks span just the vias on them (0.2 beyond), drawn when the column is done
proc use {track x} { global SPAN; lappend SPAN($track) $x }
proc tracks {} {
    global SPAN
    foreach t [array names SPAN] {
        set xs [lsort -real $SPAN($t)]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [ylo $t] [expr {[lindex $xs end] + 0.2}] [yhi $t]
    }
    array unset SPAN
}
proc track {name x1 x2} { rect m2 $x1 [ylo $name] $x2 [yhi $name] }

# ---------------------------------------------------------------------------------------------------
# one finger and its wiring: the left and right stripes go down to a track of the channel under the
# row ("rail" for the VSS rail at the bottom, 0 .. 0.5), the gate contact goes up to a gate track

proc finger {x yb w left right gate {l 0.15}} {
    nfet $x [expr {$yb - 0.13}] $w $l
    foreach side {left right} xs [list [expr {$x + 0.03}] [expr {$x + 0.47}]] {
        set to [set $side]
        if {$to eq "rail"} {
            rect m1 $xs 0.3 [expr {$xs + 0.23}] [expr {$yb + 0.05}]
        } else {
            rect m1 $xs [expr {[ylo $to] - 0.03}] [expr {$xs + 0.23}] [expr {$yb + 0.05}]
            via1 [expr {$xs + 0.115}] [ymid $to]
            use $to [expr {$xs + 0.115}]
        }
    }
    set pad [expr {$yb + $w + 0.16}]
    rect m1 [expr {$x + 0.22}] $pad [expr {$x + 0.51}] [expr {[yhi $gate] + 0.03}]
    via1 [expr {$x + 0.365}] [ymid $gate]
    if {![string match CK? $gate]} { use $gate [expr {$x + 0.365}] }
}

# a dummy finger: gate, drain and source joined on metal1 and tied to the VSS strap at xtie
proc dummy {x yb w xtie} {
    nfet $x [expr {$yb - 0.13}] $w
    rect m1 [expr {$x + 0.03}] [expr {$yb + $w - 0.3}] [expr {$x + 0.70}] [expr {$yb + $w + 0.39}]
    set y1 [expr {$yb + 0.1}]
    set y2 [expr {$yb + 0.4}]
    if {$xtie < $x} {
        rect m1 $xtie $y1 [expr {$x + 0.26}] $y2
    } else {
        rect m1 [expr {$x + 0.47}] $y1 $xtie $y2
    }
}

# a matched pair in one row: dummy, A, B, B, A, dummy in slots 1 to 6; the right half is the left half
# mirrored (sources outward), so that both devices have one finger on each side of the centre line
# and the same orientation against it (common centroid in one row)
proc pair {x0 yb w src drainA drainB gateA gateB} {
    global SLOT0 COLW
    dummy [expr {$x0 + $SLOT0 + 1}] $yb $w [expr {$x0 + 0.45}]
    finger [expr {$x0 + $SLOT0 + 2}] $yb $w $src $drainA $gateA
    finger [expr {$x0 + $SLOT0 + 3}] $yb $w $src $drainB $gateB
    finger [expr {$x0 + $SLOT0 + 4}] $yb $w $drainB $src $gateB
    finger [expr {$x0 + $SLOT0 + 5}] $yb $w $drainA $src $gateA
    dummy [expr {$x0 + $SLOT0 + 6}] $yb $w [expr {$x0 + $COLW + 0.05}]
}

# a matched pair of one finger each: dummy, A, B, dummy in slots 2 to 5, B the mirror of A about the
# column's centre line (sources inward). The data devices are one finger of the schematic's width: two
# fingers of half the width would fall into the kit's narrower model bin and carry a quarter less
# current at the same gate voltage (doc/design-notes.md)
proc pair1 {x0 yb w src drainA drainB gateA gateB} {
    global SLOT0 COLW
    dummy [expr {$x0 + $SLOT0 + 2}] $yb $w [expr {$x0 + 0.45}]
    finger [expr {$x0 + $SLOT0 + 3}] $yb $w $drainA $src $gateA
    finger [expr {$x0 + $SLOT0 + 4}] $yb $w $src $drainB $gateB
    dummy [expr {$x0 + $SLOT0 + 5}] $yb $w [expr {$x0 + $COLW + 0.05}]
}

# ---------------------------------------------------------------------------------------------------
# metal3 straps, x from the column's edge. Inputs left of outputs, so that the link from one column's
# outputs to the next column's inputs runs on one track pair without overlap; the P and N straps of a
# pair have another strap or 0.7 um of space between them
array set SX { net2 1.2  net1 2.0  in1P 2.8  in2P 3.5  in1N 4.2  in2N 4.9  QP 6.3  n2 7.0  QN 7.7 }
proc strap {x0 name y1 y2} {
    global SX
    set x [expr {$x0 + $SX($name)}]
    rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}
proc strapvia {x0 name track} {
    global SX
    via2 [expr {$x0 + $SX($name)}] [ymid $track]
    if {![string match T?? $track]} { use $track [expr {$x0 + $SX($name)}] }
}

# an input pair: straps inP and inN from the gate tracks gP and gN up to the link pair t, one length
proc inputs {x0 in gP gN t} {
    set top [expr {[yhi ${t}b] + 0.05}]
    strap $x0 ${in}P [expr {[ylo $gP] - 0.05}] $top
    strap $x0 ${in}N [expr {[ylo $gP] - 0.05}] $top
    strapvia $x0 ${in}P $gP
    strapvia $x0 ${in}N $gN
    strapvia $x0 ${in}P ${t}a
    strapvia $x0 ${in}N ${t}b
}

# one latch column at x0. kind: plain, nor or and. ckS and ckH: the CK tracks of the sensing and the
# holding clock devices (CKP and CKN in a master, the other way round in a slave). inT: the link pairs
# of the inputs {in1 in2}; outT: the link pair of the output
proc latch {x0 kind ckS ckH inT outT} {
    global SLOT0 COLW YB_A YB_B YB_B2 YB_C Y_RES VDD_LO

    # VSS strap with ties on the column's left edge, from the bottom rail up to below the VDD rail
    tie $x0 0 [expr {$x0 + 0.5}] [expr {$VDD_LO - 0.3}]

    # CLOCK ROW: the holding device (2 fingers of 2 um, H) and the sensing device (1 finger of 2 um, S)
    # in the order H S H, common centroid, sources on the VSS rail, with a dummy at each end; the
    # fingers are the schematic's 2 um, not split further (a 1 um finger is in a narrower model bin and
    # carries a quarter less current). Under it, net2 (holding drains) on A_t1 and net1 (sensing
    # drain) on A_t2
    set x [expr {$x0 + $SLOT0}]
    dummy [expr {$x + 2}] $YB_A 2 [expr {$x0 + 0.45}]
    finger [expr {$x + 3}] $YB_A 2 rail A_t1 $ckH
    finger [expr {$x + 4}] $YB_A 2 A_t2 rail $ckS
    finger [expr {$x + 5}] $YB_A 2 A_t1 rail $ckH
    dummy [expr {$x + 6}] $YB_A 2 [expr {$x0 + $COLW + 0.05}]

    # DATA ROWS, gate tracks g1 (A) and g2 (B) 1 um apart
    switch $kind {
        plain {
            # MS1 (A, drain QN, gate DP) and MS2 (B, drain QP, gate DN), one finger of 1.5 each;
            # channel QN, net1, QP. In the upper data row, next to the latch pair: the Q straps and
            # the input straps are then 6 um shorter than from the lower row, which stays empty here
            # (up to 1.4 fF less on a Q node, doc/design-notes.md)
            pair1 $x0 $YB_B2 1.5 B2_t2 B2_t1 B2_t3 B2_g1 B2_g2
            set net1B B2_t2
            set qrow B2
        }
        nor {
            # MB1 (A, drain QP, gate BP) and MB2 (B, drain n2, gate BN), channel net1, n2, QP; above,
            # MA1 (A, drain QP, gate AP) and MA2 (B, drain QN, gate AN) from n2, channel QN, n2, QP;
            # one finger of 2 each
            pair1 $x0 $YB_B 2 B_t1 B_t3 B_t2 B_g1 B_g2
            pair1 $x0 $YB_B2 2 B2_t2 B2_t3 B2_t1 B2_g1 B2_g2
            set net1B B_t1
            set qrow B
        }
        and {
            # MA1 (A, drain n2, gate AP) and MA2 (B, drain QP, gate AN), channel net1, n2, QP; above,
            # MM1 (A, drain QN, gate MC5P) and MM2 (B, drain QP, gate MC5N) from n2, channel QN, n2, QP;
            # one finger of 2 each
            pair1 $x0 $YB_B 2 B_t1 B_t2 B_t3 B_g1 B_g2
            pair1 $x0 $YB_B2 2 B2_t2 B2_t1 B2_t3 B2_g1 B2_g2
            set net1B B_t1
            set qrow B
        }
    }

    # LATCH PAIR: MH1 (A, drain QN, gate QP) and MH2 (B, drain QP, gate QN) from net2, 2 fingers of
    # 2 um each; channel QN, net2, QP; its gate tracks are QP (g1) and QN (g2) themselves
    pair $x0 $YB_C 2 C_t2 C_t1 C_t3 C_g1 C_g2

    # LOADS: RP and RN side by side, 1 um either side of the pair's centre line (x0 + 4.665), above
    # the link channel; their lower heads drop between the latch pair's gate contacts to QP and QN,
    # their upper heads are under the VDD rail
    foreach xc [list [expr {$x0 + 3.665}] [expr {$x0 + 5.665}]] gt {C_g1 C_g2} {
        rhigh [expr {$xc - 0.345}] $Y_RES 3.5
        rect m1 [expr {$xc - 0.145}] [expr {[ylo $gt] - 0.03}] [expr {$xc + 0.145}] [expr {$Y_RES + 0.5}]
        via1 $xc [ymid $gt]
        use $gt $xc
    }

    # STRAPS. net2: clock row to latch pair; net1: clock row to data row
    strap $x0 net2 [expr {[ylo A_t1] - 0.05}] [expr {[yhi C_t2] + 0.05}]
    strapvia $x0 net2 A_t1
    strapvia $x0 net2 C_t2
    strap $x0 net1 [expr {[ylo A_t2] - 0.05}] [expr {[yhi $net1B] + 0.05}]
    strapvia $x0 net1 A_t2
    strapvia $x0 net1 $net1B

    # outputs: QP and QN from the lowest data row's channel up to the output pair; both straps of one
    # length
    set outTop [expr {[yhi ${outT}b] + 0.05}]
    set qBottom [expr {[ylo ${qrow}_t1] - 0.05}]
    strap $x0 QP $qBottom $outTop
    strap $x0 QN $qBottom $outTop
    strapvia $x0 QP C_t3
    strapvia $x0 QP C_g1
    strapvia $x0 QN C_t1
    strapvia $x0 QN C_g2
    strapvia $x0 QP ${outT}a
    strapvia $x0 QN ${outT}b
    strapvia $x0 QP ${qrow}_t3
    if {$kind eq "plain"} {
        strapvia $x0 QN B2_t1
    } else {
        strapvia $x0 QP B2_t3
        strapvia $x0 QN B2_t1
        # n2: the lower data row's n2 track to the upper row's
        strap $x0 n2 [expr {[ylo B_t2] - 0.05}] [expr {[yhi B2_t2] + 0.05}]
        strapvia $x0 n2 B_t2
        strapvia $x0 n2 B2_t2
    }

    # inputs: in1 to the lowest data row's gates, in2 to the upper data row's gates, from their link
    # pairs
    lassign $inT t1 t2
    inputs $x0 in1 ${qrow}_g1 ${qrow}_g2 $t1
    if {$kind ne "plain"} { inputs $x0 in2 B2_g1 B2_g2 $t2 }

    if {$kind eq "and"} { keeper [expr {$x0 + 6.7}] $x0 }
    tracks
}

# the AND latch's keeper MK (0.42/1, drain QP, source n2, gate VDD) beside the loads, 0.69 from RN
# (0.525 at least from the precision resistor marker, which overhangs it): its gate contact runs straight up to the VDD rail, its
# stripes over metal2 to the QP and n2 straps. The QP strap goes on up to meet it, and the QN strap as
# far, so that the two halves keep equal wires; the n2 strap goes up from the data rows
proc keeper {xk x0} {
    global Y_MK VDD_LO SX
    nfet $xk [expr {$Y_MK - 0.13}] 0.42 1
    set yc [expr {$Y_MK + 0.21}]
    # left stripe (x+0.03..0.26) to QP at the stripe's height; the stripes of a 0.42 um finger are
    # short, so the via gets metal1 of its own
    rect m1 [expr {$xk - 0.02}] [expr {$yc - 0.13}] [expr {$xk + 0.31}] [expr {$yc + 0.13}]
    via1 [expr {$xk + 0.145}] $yc
    rect m2 [expr {$x0 + $SX(QP) - 0.2}] [expr {$yc - 0.15}] [expr {$xk + 0.32}] [expr {$yc + 0.15}]
    via2 [expr {$x0 + $SX(QP)}] $yc
    # right stripe (x+1.32..1.56) drawn on down 0.6 to n2, below the QP wire
    set yn [expr {$yc - 0.55}]
    rect m1 [expr {$xk + 1.32}] [expr {$yn - 0.16}] [expr {$xk + 1.56}] $yc
    via1 [expr {$xk + 1.44}] $yn
    rect m2 [expr {$x0 + $SX(n2) - 0.2}] [expr {$yn - 0.15}] [expr {$xk + 1.62}] [expr {$yn + 0.15}]
    via2 [expr {$x0 + $SX(n2)}] $yn
    strap $x0 n2 [expr {[yhi B2_t2]}] [expr {$yn + 0.2}]
    strap $x0 QP [expr {[yhi T1b]}] [expr {$yc + 0.2}]
    strap $x0 QN [expr {[yhi T1b]}] [expr {$yc + 0.2}]
    rect m1 [expr {$xk + 0.31}] [expr {$Y_MK + 0.58}] [expr {$xk + 1.27}] [expr {$VDD_LO + 0.1}]
}

# ---------------------------------------------------------------------------------------------------
# the core

# ring order, kinds and clocks; each column's input pairs {in1 in2} and its output pair
#   M3: in1 = Q2 (T2), in2 = MC5 (T1 from the port); S3: M3's output; M1: in1 = Q3 from S3 (T1),
#   in2 = Q2 (T2); S1: M1's; M2: Q1 from S1; S2: M2's, its output Q2 on T2
set COLS {
    M3 and   CKP CKN {T2 T1} T1
    S3 plain CKN CKP {T1 -}  T1
    M1 nor   CKP CKN {T1 T2} T1
    S1 plain CKN CKP {T1 -}  T1
    M2 plain CKP CKN {T1 -}  T1
    S2 plain CKN CKP {T1 -}  T2
}
set k 0
foreach {name kind ckS ckH inT outT} $COLS {
    latch [expr {$k * $COLW}] $kind $ckS $ckH $inT $outT
    incr k
}

# GUARD RING: substrate ties all round, the bottom row being the VSS rail of the clock rows' sources
tie 0 0 $WIDTH 0.5
tie 0 $TOP_LO $WIDTH $TOP_HI
tie 0 0.5 0.5 $TOP_LO
tie [expr {$WIDTH - 0.5}] 0.5 $WIDTH $TOP_LO

# VDD rail over the loads' upper heads, inside the ring
rect m1 0.7 $VDD_LO [expr {$WIDTH - 0.7}] $VDD_HI

# CKP and CKN the whole width, 1.7 apart, each with a VSS shield on its other side; the shields are
# tied to every column's VSS strap and to the ring
foreach t {CKP CKN} { track $t 0 [expr {$WIDTH - 0.6}] }
foreach t {shield1 shield2} { track $t 0 $WIDTH }
for {set k 0} {$k <= $NCOL} {incr k} {
    set xs [expr {$k == $NCOL ? $WIDTH - 0.25 : $k * $COLW + 0.25}]
    foreach t {shield1 shield2} { via1 $xs [ymid $t] }
}

# T1: MC5 from the port to M3's second input, then each column's output to the next one's input,
# both tracks of a pair over the same span
proc link {t x1 x2} { track ${t}a $x1 $x2; track ${t}b $x1 $x2 }
link T1 0 [expr {$SX(in2N) + 0.25}]
for {set k 0} {$k < $NCOL - 1} {incr k} {
    link T1 [expr {$k * $COLW + $SX(QP) - 0.25}] [expr {($k + 1) * $COLW + $SX(in1N) + 0.25}]
}
# T2: Q2 from S2 back to M1 and M3, and out at the right edge
link T2 [expr {$SX(in1P) - 0.25}] $WIDTH

# PORTS, labelled on metal in the top cell, in the schematic's order
set QX [expr {$WIDTH - 0.3}]
pin VDD  m1 1.0 $VDD_LO 2.0 $VDD_HI 1
pin VSS  m1 1.0 0 2.0 0.5 2
pin CKP  m2 0 [ylo CKP] 0.3 [yhi CKP] 3
pin CKN  m2 0 [ylo CKN] 0.3 [yhi CKN] 4
pin MC5P m2 0 [ylo T1a] 0.3 [yhi T1a] 5
pin MC5N m2 0 [ylo T1b] 0.3 [yhi T1b] 6
pin Q2P  m2 $QX [ylo T2a] $WIDTH [yhi T2a] 7
pin Q2N  m2 $QX [ylo T2b] $WIDTH [yhi T2b] 8

# inner nets labelled (not ports), so that benches can set and probe them by the schematic's names:
# each column's output on its QP and QN straps
set k 0
foreach {name kind ckS ckH inT outT} $COLS {
    if {$name ne "S2"} {
        set net [dict get {M3 M3 S3 Q3 M1 M1 S1 Q1 M2 M2} $name]
        foreach s {P N} strapname {QP QN} {
            set x [expr {$k * $COLW + $SX($strapname)}]
            box [expr {$x - 0.17}]um [expr {$YB_C}]um [expr {$x + 0.17}]um [expr {$YB_C + 0.34}]um
            label $net$s c m3
        }
    }
    incr k
}

select top cell
gds write div45.gds
puts "div45: $ndev devices, written to [pwd]/div45.gds"
quit -noprompt
