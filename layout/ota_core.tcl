# ota_core: the drawn core of PeggedOffsetOTA (IHP SG13G2, sg13_lv), from spice/ota_core.sp.
# Magic in batch (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota_core.tcl
# Writes build/layout/ota_core.gds; layout/fix_gds.py then adds EXTBlock and nSD to the rppd and
# rhigh bodies. Every device is one of the kit's generators; every wire is a box computed here
# from the devices' positions: M1 taps and source drops, M2 stripes and gate jogs, M3 tracks
# along the rows, M4 straps across them, M5/TopMetal1 at the MIM caps.
#
# Floorplan, bottom to top, mirror-symmetric about x = 0 (P side left, N side right):
#   row A  composite sink bottoms XM7PB | reference XMRB | XM7NB          (NMOS)
#   row B  composite sink tops    XM7PT | reference XMRT | XM7NT          (NMOS)
#   row C  tail XM5 | pair bottoms  D A B B A D | XM10 XM8 XM9            (NMOS)
#   row D  pair tops  D A B B A B A A B D                                 (NMOS)
#   row E  XM6P | loads D 11 3 4 12 12 4 3 11 D | XM6N                    (PMOS, one n-well)
#   row F  XCCP  XRZP | XRZN  XCCN                                        (MIM, rppd)
#   sides  rhigh XRSP (left) and XRSN (right) as series pieces, XCSP / XCSN below them
# A = XM1x (inp), B = XM2x (inn): common centroid in each row; D = dummies (gate, source and
# drain on the rail). Row D's order is its own mirror image with A and B exchanged, so that the
# d1p and d1n tracks (and x1, x2, inp, inn) are mirror images of equal length. Loads: XM3/XM4/XM11/XM12 each split in two halves about the centre.

# ---------------- device sizes: keep equal to spice/ota_core.sp ----------------
# MOS: {w of one finger (um), l (um), fingers}; the schematic's w is fingers x finger w.
set XMRB  {4    1   1}   ;# reference bottom 4u/1u: the unit of the composite sinks
set XMRT  {8    1   1}   ;# reference top 8u/1u
set XM1B  {14   1   2}   ;# pair bottom 28u/1u ng=2: two 14u halves, A B B A
set XM2B  {14   1   2}   ;# pair bottom, inn side 28u/1u ng=2
set XM1T  {14   0.7 8}   ;# pair top 112u/0.7u ng=8: four 2-finger units, A B B A B A A B
set XM2T  {14   0.7 8}   ;# pair top, inn side 112u/0.7u ng=8
set XM5   {6.25 1.5 2}   ;# first-stage tail 12.5u/1.5u ng=2
set XM10  {6.25 1.5 2}   ;# CM amplifier tail 12.5u/1.5u ng=2
set XM8   {10   1   1}   ;# CM pair, cmi side 10u/1u
set XM9   {10   1   1}   ;# CM pair, vcm side 10u/1u
set XM3   {7.5  1   2}   ;# first-stage load 15u/1u: two halves
set XM4   {7.5  1   2}   ;# first-stage load 15u/1u: two halves
set XM11  {7.5  1   2}   ;# CM amplifier diode 15u/1u: two halves
set XM12  {7.5  1   2}   ;# CM amplifier diode 15u/1u: two halves
set XM6P  {13   0.25 10} ;# second stage 130u/0.25u ng=10
set XM6N  {13   0.25 10} ;# second stage, N side 130u/0.25u ng=10
set XM7PB {4    1   22}  ;# composite sink bottom 88u/1u ng=22
set XM7NB {4    1   22}  ;# composite sink bottom, N side 88u/1u ng=22
set XM7PT {8    1   22}  ;# composite sink top 176u/1u ng=22
set XM7NT {8    1   22}  ;# composite sink top, N side 176u/1u ng=22
# passives
set CC    {26 26}        ;# XCCP/XCCN Miller caps cap_cmim w x l (um)
set RZ    {1 5.4}        ;# XRZP/XRZN nulling resistors rppd w l (um)
set RS    {0.5 580 10}   ;# XRSP/XRSN rhigh w, total l (um), series pieces
set CS    {5 5}          ;# XCSP/XCSN bypass caps cap_cmim w x l (um)

# the floorplan's fixed counts: change the rows below before these
foreach {dev nf} [list XM1B 2 XM2B 2 XM1T 8 XM2T 8 XM3 2 XM4 2 XM11 2 XM12 2 XMRB 1 XMRT 1 XM8 1 XM9 1] {
    if {[lindex [set $dev] 2] != $nf} { error "ota_core.tcl: $dev is drawn with $nf fingers (rows C-E)" }
}

set OUT  [expr {[info exists ::env(OTA_GDS)] ? $::env(OTA_GDS) : "build/layout/ota_core.gds"}]

# drawing primitives and MOS placement shared by the block scripts
source [file join [file dirname [info script]] prims.tcl]


# ---------------- placement ----------------
load ota_core -quiet
set GAP 0.6          ;# between NMOS units
set GAPP 0.5         ;# between PMOS units (bounding boxes hold the n-well margin)
set TK 0.8           ;# track pitch inside a row
set tracks {}


# ---- row A: sink bottoms and the reference bottom (gate ibn) ----
set yA 0.0
set unitsA [list [list M7PB $XM7PB 0] [list MRB $XMRB 0] [list M7NB $XM7NB 1]]
set wA [span n $unitsA]
set xA0 [expr {-$wA / 2.0}]
lay n $xA0 $yA $unitsA
set yaA $YA(MRB)
set gA [expr {$yaA + [maxw $XM7PB $XMRB] + 0.9}]        ;# ibn gate track
# ---- row B: sink tops and the reference top ----
set yB [expr {$gA + 1.4}]
set unitsB [list [list M7PT $XM7PT 0] [list MRT $XMRT 0] [list M7NT $XM7NT 1]]
set wB [span n $unitsB]
lay n [expr {-$wB / 2.0}] $yB $unitsB
set yaB $YA(MRT)
set gB [expr {$yaB + [maxw $XM7PT $XMRT] + 0.9}]
# ---- row C: tail, pair bottoms (D A B B A D), CM tail and pair ----
set yC [expr {$gB + 1.4}]
set pairC [list [list DC1 [list [lindex $XM1B 0] [lindex $XM1B 1] 1] 0] [list M1Ba [list [lindex $XM1B 0] [lindex $XM1B 1] 1] 0] \
    [list M2Ba [list [lindex $XM2B 0] [lindex $XM2B 1] 1] 0] [list M2Bb [list [lindex $XM2B 0] [lindex $XM2B 1] 1] 1] \
    [list M1Bb [list [lindex $XM1B 0] [lindex $XM1B 1] 1] 1] [list DC2 [list [lindex $XM1B 0] [lindex $XM1B 1] 1] 1]]
set wPC [span n $pairC]
set xPC0 [expr {-$wPC / 2.0}]
lay n $xPC0 $yC $pairC
set xPC1 [expr {$xPC0 + $wPC}]
set wM5 [mos_width n $XM5]
mos M5 n [expr {$xPC0 - $GAP - $wM5}] $yC $XM5
lay n [expr {$xPC1 + $GAP}] $yC [list [list M10 $XM10 0] [list M8 $XM8 0] [list M9 $XM9 0]]
set yaC $YA(M1Ba)
set gC [expr {$yaC + [maxw $XM1B $XM2B $XM8 $XM9 $XM5] + 0.9}]
# ---- row D: pair tops (D A B B A B A A B D), 2-finger units ----
set yD [expr {$gC + 0.6 + 1.4}]
set u1 [list [lindex $XM1T 0] [lindex $XM1T 1] 2]
set u2 [list [lindex $XM2T 0] [lindex $XM2T 1] 2]
set pairD [list [list DD1 [list [lindex $XM1T 0] [lindex $XM1T 1] 1] 0] \
    [list M1Ta $u1] [list M2Ta $u2] [list M2Tb $u2] [list M1Tb $u1] \
    [list M2Tc $u2] [list M1Tc $u1] [list M1Td $u1] [list M2Td $u2] [list DD2 [list [lindex $XM1T 0] [lindex $XM1T 1] 1] 1]]
set wPD [span n $pairD]
set xPD0 [expr {-$wPD / 2.0}]
lay n $xPD0 $yD $pairD
set yaD $YA(M1Ta)
set gD [expr {$yaD + [maxw $XM1T $XM2T] + 0.9}]
# ---- row E: PMOS, second stages outside, loads in the middle ----
set yE [expr {$gD + 0.6 + 2.2}]
set hl3 [list [lindex $XM3 0] [lindex $XM3 1] 1]
set hl4 [list [lindex $XM4 0] [lindex $XM4 1] 1]
set hl11 [list [lindex $XM11 0] [lindex $XM11 1] 1]
set hl12 [list [lindex $XM12 0] [lindex $XM12 1] 1]
set DUMP [list [lindex $XM3 0] [lindex $XM3 1] 1]
set loads [list [list DE1 $DUMP 0] [list M11a $hl11 0] [list M3a $hl3 0] [list M4a $hl4 0] [list M12a $hl12 0] \
    [list M12b $hl12 1] [list M4b $hl4 1] [list M3b $hl3 1] [list M11b $hl11 1] [list DE2 $DUMP 1]]
set wL [span p $loads]
set xL0 [expr {-$wL / 2.0}]
lay p $xL0 $yE $loads
set xL1 [expr {$xL0 + $wL}]
set w6 [mos_width p $XM6P]
mos M6P p [expr {$xL0 - 1.2 - $w6}] $yE $XM6P 0
mos M6N p [expr {$xL1 + 1.2}] $yE $XM6N 1
set yaE $YA(M6P)
set gE [expr {$yaE + [maxw $XM6P $XM6N $XM3] + 0.9}]

# x extent of the transistor rows
set xmax [expr {max($wA, $wB, $wPD, 2 * ($xL1 + 1.2 + $w6)) / 2.0 + 0.8}]

# ---------------- taps ----------------
# substrate strips under each NMOS row, joined by M1 at both ends; n-well strip under row E
foreach y0 [list $yA $yB $yC $yD] {
    tap p [expr {-$xmax}] $xmax [expr {$y0 - 0.8}]
}
set ytA [expr {$yA - 0.8}]; set ytB [expr {$yB - 0.8}]; set ytC [expr {$yC - 0.8}]; set ytD [expr {$yD - 0.8}]
foreach sx [list -1 1] {
    vw metal1 [expr {$sx * ($xmax - 0.2)}] [expr {$ytA + 0.05}] [expr {$ytD + 0.31}] 0.3
}
set ytE [expr {$yE - 0.8}]
tap n [expr {-$xmax}] $xmax $ytE
set yNW1 [expr {$gE - 0.3}]
pb nwell [expr {-$xmax - 0.3}] [expr {$ytE - 0.4}] [expr {$xmax + 0.3}] $yNW1

# ---------------- row A wiring ----------------
set tA [expr {$yaA + 0.7}]
s2t M7PB [drains M7PB] $tA           ;# x7p
s2t MRB {0} $tA                      ;# xr
s2t M7NB [drains M7NB] $tA           ;# x7n
foreach u {M7PB MRB M7NB} { s2tap $u [sources $u] $ytA; g2t $u $gA }
hw metal3 $gA $S(M7PB,0) $S(M7NB,0)  ;# ibn gate track across the row

# ---------------- row B wiring ----------------
set tB0 [expr {$yaB + 0.7}]          ;# drains: outp (odd stripes) | ibn | outn
set tB1 [expr {$tB0 + $TK}]          ;# sources: x7p (even stripes) | xr | x7n
s2t M7PT [sources M7PT] $tB0
s2t M7NT [sources M7NT] $tB0
s2t M7PT [drains M7PT] $tB1
s2t M7NT [drains M7NT] $tB1
s2t MRT {1} $tB1
set tB2 [expr {$tB1 + $TK}]          ;# ibn (reference drain)
s2t MRT {0} $tB2
foreach u {M7PT MRT M7NT} { g2t $u $gB }
hw metal3 $gB $S(M7PT,0) $S(M7NT,0)
# x7p / x7n: M4 straps from row A drains to row B sources, every fourth stripe, clear of the
# centre (reference and ibn trunk)
foreach side {P N} {
    for {set i 2} {$i <= $NF(M7${side}B) - 2} {incr i 4} {
        set x $S(M7${side}B,$i)
        vw metal4 $x $tA $tB1
        via 3 $x $tA
        via 3 $x $tB1
    }
}
# xr: reference bottom drain to reference top source
set xxr [expr {$S(MRB,0) - 0.0}]
vw metal4 $xxr $tA $tB1
via 3 $xxr $tA
hw metal3 $tB1 $xxr $S(MRT,1)
via 3 $xxr $tB1
# ibn trunk: over the reference's gate
set xibn [expr {($S(MRT,0) + $S(MRT,1)) / 2.0}]
hw metal3 $tB2 $S(MRT,0) $xibn
vw metal4 $xibn $gA [expr {$yaC + [lindex $XM5 0] + 0.9}]
foreach y [list $gA $gB $tB2] { via 3 $xibn $y }

# ---------------- row C wiring ----------------
set tC0 [expr {$yaC + 0.7}]          ;# tl (left) | tc (right)
set tC1 [expr {$tC0 + $TK}]          ;# x1
set tC2 [expr {$tC1 + $TK}]          ;# x2
set tC3 [expr {$tC2 + $TK}]          ;# cmfb (XM8 drain)
set tC4 [expr {$tC3 + $TK}]          ;# dcm (XM9 drain)
set tCi [expr {$yaC + [lindex $XM5 0] + 0.9}]   ;# ibn to the tails' gates
foreach u {M1Ba M2Ba M2Bb M1Bb} { s2t $u {1} $tC0 }
s2t M5 [drains M5] $tC0
hw metal3 $tC0 $S(M5,0) $S(M1Bb,1)
s2t M1Ba {0} $tC1; s2t M1Bb {0} $tC1; hw metal3 $tC1 $S(M1Ba,0) $S(M1Bb,0)
s2t M2Ba {0} $tC2; s2t M2Bb {0} $tC2; hw metal3 $tC2 $S(M2Ba,0) $S(M2Bb,0)
s2t M10 [drains M10] $tC0; s2t M8 {1} $tC0; s2t M9 {1} $tC0
hw metal3 $tC0 $S(M10,0) $S(M9,1)   ;# tc
s2t M8 {0} $tC3
s2t M9 {0} $tC4
foreach u {M5 M10} { s2tap $u [sources $u] $ytC; g2t $u $tCi }
hw metal3 $tCi $G(M5,0) $xibn
hw metal3 $tCi $xibn $G(M10,1)
via 3 $xibn $tCi
foreach u {DC1 DC2} { dummy $u $ytC }
# gates: inp on A, inn on B, cmi on XM8, vcm on XM9
set xinp $S(M5,1); set xinn $S(M10,1)
g2t M1Ba $gC; g2t M1Bb $gC; hw metal3 $gC $xinp $G(M1Bb,0)
g2t M2Ba [expr {$gC + 0.6}]; g2t M2Bb [expr {$gC + 0.6}]; hw metal3 [expr {$gC + 0.6}] $G(M2Ba,0) $xinn
g2t M8 $gC
g2t M9 [expr {$gC + 0.6}]

# ---------------- row D wiring ----------------
# d1p and d1n on the outer tracks, x1 and x2 between them (less d1p-d1n coupling)
set tD0 [expr {$yaD + 0.7}]          ;# d1p
set tD1 [expr {$tD0 + $TK}]          ;# x1
set tD2 [expr {$tD1 + $TK}]          ;# x2
set tD3 [expr {$tD2 + $TK}]          ;# d1n
set A {M1Ta M1Tb M1Tc M1Td}; set B {M2Ta M2Tb M2Tc M2Td}
# each unit: drain (d1p/d1n) on the shared middle stripe, sources (x1/x2) outside, so that
# neighbouring units face each other with x1/x2 and not with d1p against d1n
foreach u $A { s2t $u {0 2} $tD1; s2t $u {1} $tD0; g2t $u $gD }
foreach u $B { s2t $u {0 2} $tD2; s2t $u {1} $tD3; g2t $u [expr {$gD + 0.6}] }
hw metal3 $tD1 $S(M1Ta,0) $S(M1Td,2)
hw metal3 $tD2 $S(M2Ta,0) $S(M2Td,2)
hw metal3 $gD $G(M1Ta,0) $G(M1Td,1)
hw metal3 [expr {$gD + 0.6}] $G(M2Ta,0) $G(M2Td,1)
set xd1 [expr {-$S(M1Ta,1)}]         ;# d1p / d1n straps over the outermost A / B units' drains
hw metal3 $tD0 [expr {-$xd1}] $S(M1Td,1)
hw metal3 $tD3 $S(M2Ta,1) $xd1
foreach u {DD1 DD2} { dummy $u $ytD }
# x1, x2: straps from row C to row D
set xx1 [expr {$S(M1Ba,0) + 0.6}]; set xx2 [expr {-$xx1}]
hw metal3 $tC1 $xx1 $S(M1Ba,0); hw metal3 $tC2 $S(M2Bb,0) $xx2
vw metal4 $xx1 $tC1 $tD1; via 3 $xx1 $tC1; via 3 $xx1 $tD1
vw metal4 $xx2 $tC2 $tD2; via 3 $xx2 $tC2; via 3 $xx2 $tD2
# inp, inn: straps joining the gate tracks of rows C and D
hw metal3 $gD $xinp $G(M1Td,1)
hw metal3 [expr {$gD + 0.6}] $G(M2Ta,0) $xinn
vw metal4 $xinp $gC $gD; via 3 $xinp $gC; via 3 $xinp $gD
vw metal4 $xinn [expr {$gC + 0.6}] [expr {$gD + 0.6}]; via 3 $xinn [expr {$gC + 0.6}]; via 3 $xinn [expr {$gD + 0.6}]

# ---------------- row E wiring ----------------
set tE0 [expr {$yaE + 0.7}]          ;# outp (XM6P) | d1p (loads) | outn (XM6N)
set tE1 [expr {$tE0 + $TK}]          ;# cmfb, between d1p and d1n
set tE2 [expr {$tE1 + $TK}]          ;# d1n
set tE3 [expr {$tE2 + $TK}]          ;# dcm
s2t M6P [sources M6P] $tE0          ;# outputs on the odd stripes, vdd on the even ones
s2t M6N [sources M6N] $tE0
s2t M3a {0} $tE0; s2t M3b {0} $tE0
s2t M4a {0} $tE2; s2t M4b {0} $tE2
s2t M11a {0} $tE1; s2t M11b {0} $tE1
s2t M12a {0} $tE3; s2t M12b {0} $tE3
foreach u {M6P M6N} { s2tap $u [drains $u] $ytE }
foreach u {M11a M3a M4a M12a M12b M4b M3b M11b} { s2tap $u [sources $u] $ytE }
foreach u {DE1 DE2} { dummy $u $ytE }
foreach u {M11a M3a M4a M4b M3b M11b} { g2t $u $gE }
foreach u {M12a M12b} { g2t $u [expr {$gE + 0.6}] }
set gE6 [expr {$gE + 1.2}]
g2t M6P $gE6; g2t M6N $gE6
# straps: d1p/d1n from row D up to the second-stage gates; cmfb, dcm from row C
set xcmfb [expr {$S(M8,0) + 0.75}]
set xdcm  [expr {$S(M9,0) + 0.67}]
hw metal3 $tE0 [expr {-$xd1}] $S(M3b,0)
hw metal3 $tE2 $S(M4a,0) $xd1
hw metal3 $tE1 $S(M11a,0) $xcmfb
hw metal3 $tE3 $S(M12a,0) $xdcm
hw metal3 $gE $G(M11a,0) $xcmfb
hw metal3 [expr {$gE + 0.6}] $G(M12a,0) $xdcm
hw metal3 $gE6 $G(M6P,0) [expr {-$xd1}]
hw metal3 $gE6 $G(M6N,0) $xd1
hw metal3 $tC3 $S(M8,0) $xcmfb
hw metal3 $tC4 $S(M9,0) $xdcm
vw metal4 $xcmfb $tC3 $gE; foreach y [list $tC3 $tE1 $gE] { via 3 $xcmfb $y }
vw metal4 $xdcm $tC4 [expr {$gE + 0.6}]; foreach y [list $tC4 $tE3 [expr {$gE + 0.6}]] { via 3 $xdcm $y }

# ---------------- row F: Miller caps and nulling resistors ----------------
lassign $CC ccw ccl
set ccm [expr {$ccw + 1.2}]                  ;# bottom plate (M5) side
set yF [expr {$gE6 + 3.0}]
set xrz [expr {0.5 + ([lindex $RZ 0] + 2.04) / 2.0}]   ;# centres of the rppd (guard ring included)
set xccin [expr {2 * $xrz + 0.2}]            ;# inner edges of the caps' bottom plates
foreach side {P N} sx {-1 1} {
    set xc [expr {$sx * ($xccin + $ccm / 2.0)}]
    set yc [expr {$yF + $ccm / 2.0}]
    bx [expr {$xc - $ccm / 2.0}] $yF [expr {$xc - $ccm / 2.0}] $yF
    magic::gencell sg13g2::cap_cmim XCC$side w $ccw l $ccl m 1
    select cell XCC$side; lassign [box values] c1 c2 c3 c4; select clear
    set CCX($side) [expr {($c1 + $c3) / 2.0}]; set CCY($side) [expr {($c2 + $c4) / 2.0}]
    # nulling resistor between the caps, body vertical
    lassign $RZ rzw rzl
    bx [expr {$sx * $xrz}] [expr {$yF + 1.0}] [expr {$sx * $xrz}] [expr {$yF + 1.0}]
    magic::gencell sg13g2::rppd XRZ$side w $rzw l $rzl m 1 bar 0
    select cell XRZ$side; lassign [box values] r1 r2 r3 r4
    set dx [expr {$sx * $xrz - ($r1 + $r3) / 2.0}]; set dy [expr {$yF + 1.0 - $r2}]
    move [q $dx]um [q $dy]um; lassign [box values] r1 r2 r3 r4; select clear
    set RX($side) [expr {($r1 + $r3) / 2.0}]; set RY($side) [expr {($r2 + $r4) / 2.0}]
}
# output of each side: TopMetal1 from the cap's top plate down past its bottom plate to a
# TopVia1, then M5 and a via to the M4 output trunk (x of the first sink drain)
set xout [expr {-$S(M7PT,0)}]
foreach side {P N} sx {-1 1} {
    set x [expr {$sx * $xout}]
    vw metal6 $CCX($side) [expr {$yF - 2.2}] $CCY($side) 2.0
    via5 $CCX($side) [expr {$yF - 1.3}]
    hw metal5 [expr {$yF - 1.3}] $CCX($side) $x 0.6
    via 4 $x [expr {$yF - 1.3}]
    vw metal4 $x $tB0 [expr {$yF - 1.3}]
    foreach y [list $tB0 $tE0] { via 3 $x $y }
}
hw metal3 $tE0 $S(M6P,1) [expr {-$xout}]
hw metal3 $tE0 $S(M6N,1) $xout
hw metal3 $tB0 $S(M7PT,1) [expr {-$xout}]
hw metal3 $tB0 $S(M7NT,1) $xout
# Rz: top end (zp) up to the cap's bottom plate in M5; bottom end (d1p) to the d1 strap
set rzh [expr {[lindex $RZ 1] / 2.0 + 0.28}]
foreach side {P N} sx {-1 1} {
    set x $RX($side)
    set yt [expr {$RY($side) + $rzh}]; set yb [expr {$RY($side) - $rzh}]
    stack 2 5 $x $yt
    hw metal5 $yt $x [expr {$sx * ($xccin + 0.6)}] 0.5
    via 2 $x $yb
    hw metal3 $yb $x [expr {$sx * $xd1}]
    vw metal4 [expr {$sx * $xd1}] [expr {$sx < 0 ? $tD0 : $tD3}] $yb
    foreach y [list [expr {$sx < 0 ? $tD0 : $tD3}] [expr {$sx < 0 ? $tE0 : $tE2}] $gE6 $yb] { via 3 [expr {$sx * $xd1}] $y }
}

# ---------------- sides: rhigh sense resistors and their bypass caps ----------------
lassign $RS rsw rsl rsn
set rsp [expr {$rsl / $rsn}]                 ;# length of one piece
set rspitch [expr {$rsw + 0.48}]
set rsbw [expr {($rsn - 1) * $rspitch + $rsw + 2.04}]
set ycms [expr {$ytA - 1.6}]
lassign $CS csw csl
set csm [expr {$csw + 1.2}]
foreach side {P N} sx {-1 1} {
    # resistor: inner piece's bottom end level with the row B output track
    set xin [expr {$xmax + 1.2}]
    set xcen [expr {$sx * ($xin + $rsbw / 2.0)}]
    set ycen [expr {$tB0 + $rsp / 2.0 + 0.28}]
    bx $xcen $ycen $xcen $ycen
    magic::gencell sg13g2::rhigh XRS$side w $rsw l $rsp m 1 nx $rsn bar 0
    select cell XRS$side; lassign [box values] r1 r2 r3 r4; select clear
    set dx [expr {$xcen - ($r1 + $r3) / 2.0}]; set dy [expr {$ycen - ($r2 + $r4) / 2.0}]
    select cell XRS$side; move [q $dx]um [q $dy]um; lassign [box values] r1 r2 r3 r4; select clear
    set rcx [expr {($r1 + $r3) / 2.0}]; set rcy [expr {($r2 + $r4) / 2.0}]
    set ytop [expr {$rcy + $rsp / 2.0 + 0.28}]; set ybot [expr {$rcy - $rsp / 2.0 - 0.28}]
    # pieces from the inner one (k = 0) outwards, joined in series by M1 at alternate ends
    for {set k 0} {$k < $rsn} {incr k} {
        set RSX($k) [expr {$rcx - $sx * ((($rsn - 1) / 2.0) - $k) * $rspitch}]
    }
    for {set k 0} {$k < $rsn - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $ytop : $ybot}]
        hw metal1 $y $RSX($k) $RSX([expr {$k + 1}]) 0.29
    }
    # the end contacts' own M2 is under the minimum area (M2.d)
    for {set k 0} {$k < $rsn} {incr k} {
        foreach y [list $ytop $ybot] { pb metal2 [expr {$RSX($k) - 0.2}] [expr {$y - 0.2}] [expr {$RSX($k) + 0.2}] [expr {$y + 0.2}] }
    }
    # inner end: the output track of row B
    via 2 $RSX(0) $ybot
    hw metal3 $ybot $RSX(0) [expr {$sx * $xout}]
    via 3 [expr {$sx * $xout}] $ybot
    # outer end: down to the cms track
    set kl [expr {$rsn - 1}]
    set yend [expr {$kl % 2 == 0 ? $ytop : $ybot}]
    via 2 $RSX($kl) $yend
    vw metal3 $RSX($kl) $yend $ycms
    # bypass cap below the resistor
    set xcs [expr {$sx * ($xin + $csm / 2.0 + 1.5)}]
    bx [expr {$xcs - $csm / 2.0}] [expr {$ycms + 1.2}] [expr {$xcs - $csm / 2.0}] [expr {$ycms + 1.2}]
    magic::gencell sg13g2::cap_cmim XCS$side w $csw l $csl m 1
    select cell XCS$side; lassign [box values] c1 c2 c3 c4; select clear
    set cx [expr {($c1 + $c3) / 2.0}]; set cy [expr {($c2 + $c4) / 2.0}]
    # bottom plate (cms) down to the cms track
    vw metal5 $cx $c2 [expr {$ycms - 0.3}] 1.0
    stack 3 5 $cx $ycms
    # top plate (output): TopMetal1 inwards past the bottom plate, TopVia1, M5, via to M4
    set xv [expr {$sx * ($xin - 0.2)}]
    hw metal6 $cy $cx [expr {$xv - $sx * 1.0}] 2.0
    via5 $xv $cy
    via 4 $xv $cy
    vw metal4 $xv $cy $ybot
    via 3 $xv $ybot
}
hw metal3 $ycms [expr {-$xmax - 1.2 - $rsbw}] [expr {$xmax + 1.2 + $rsbw}]

# ---------------- labels (ports, then probed inner nets) ----------------
set lw 0.1
lab vdd   metal1 -1 [expr {$ytE + 0.1}] 1 [expr {$ytE + 0.26}]
lab vss   metal1 -1 [expr {$ytA + 0.1}] 1 [expr {$ytA + 0.26}]
lab inp   metal4 [expr {$xinp - $lw}] [expr {$gC + 1}] [expr {$xinp + $lw}] [expr {$gC + 1.2}]
lab inn   metal4 [expr {$xinn - $lw}] [expr {$gC + 1.6}] [expr {$xinn + $lw}] [expr {$gC + 1.8}]
lab outp  metal4 [expr {-$xout - $lw}] [expr {$tE0 + 1}] [expr {-$xout + $lw}] [expr {$tE0 + 1.2}]
lab outn  metal4 [expr {$xout - $lw}] [expr {$tE0 + 1}] [expr {$xout + $lw}] [expr {$tE0 + 1.2}]
lab d1p   metal4 [expr {-$xd1 - $lw}] [expr {$tE0 + 1}] [expr {-$xd1 + $lw}] [expr {$tE0 + 1.2}]
lab d1n   metal4 [expr {$xd1 - $lw}] [expr {$tE0 + 1}] [expr {$xd1 + $lw}] [expr {$tE0 + 1.2}]
lab vcm   metal3 [expr {$G(M9,0) - $lw}] [expr {$gC + 0.6 - $lw}] [expr {$G(M9,0) + $lw}] [expr {$gC + 0.6 + $lw}]
lab ibn   metal4 [expr {$xibn - $lw}] [expr {$gA + 1}] [expr {$xibn + $lw}] [expr {$gA + 1.2}]
lab cms   metal3 -1 [expr {$ycms - $lw}] 1 [expr {$ycms + $lw}]
lab cmi   metal3 [expr {$G(M8,0) - $lw}] [expr {$gC - $lw}] [expr {$G(M8,0) + $lw}] [expr {$gC + $lw}]
lab tl    metal3 [expr {$S(M5,0) - $lw}] [expr {$tC0 - $lw}] [expr {$S(M5,0) + $lw}] [expr {$tC0 + $lw}] 0
lab x1    metal4 [expr {$xx1 - $lw}] [expr {$tC1 + 2}] [expr {$xx1 + $lw}] [expr {$tC1 + 2.2}] 0
lab x2    metal4 [expr {$xx2 - $lw}] [expr {$tC2 + 2}] [expr {$xx2 + $lw}] [expr {$tC2 + 2.2}] 0
lab cmfb  metal4 [expr {$xcmfb - $lw}] [expr {$tC3 + 2}] [expr {$xcmfb + $lw}] [expr {$tC3 + 2.2}] 0

# ---------------- write ----------------
write_block ota_core $OUT
