# trim_dac: the drawn trim DAC of PeggedOffsetOTA (IHP SG13G2, sg13_lv), from spice/trim_dac.sp.
# Magic in batch (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trim_dac.tcl
# Writes build/layout/trim_dac.gds and its LEF. Every device is one of the kit's generators;
# every wire is a box computed here from the devices' positions.
#
# Floorplan, bottom to top:
#   array    17 rows x 5 slots: 3 columns of 15 active slots inside a ring of dummy slots. A slot
#            is one unit cell laid flat: mu (1.6u/48u) with mc (4u/1u) beside it on its drain
#            side, both gates on the row's idac track. Right of each active column, a channel of
#            M4 lines (idac and the weights' x nets) runs up to the buses.
#   buses    M3: idac, x4, x3, x2, x1, x0, xh across the array.
#   tracks   M3: d1p, vdd, d1n, and each weight's own y and its inverter's output.
#   steer    NMOS row: XMcvb, then per weight (16, 8, 4, 2, 1, half) its four switches
#            (dump, enable, s, sb) and its inverter's NMOS; the sign line's inverter last.
#   gates    M3: t5, t5b, and each weight's enable and its complement.
#   PMOS     the inverters' PMOS in one n-well, inputs (ports) on the track above them.
# Slot map (rows 0-14 bottom to top, columns 0-2): every weight is point-symmetric about the
# centre slot (column 1, row 7), which holds the 1-unit weight (column 2 repeats column 0, which
# is its own mirror image). The diode (ten cells and its half cell) sits around the centre. A
# half cell takes two slots (A: mu1 + mc2, B: mu2 + mc1) on the two sides of the centre in
# column 1 (XUh rows 6 and 8, the diode's rows 5 and 9); its series nodes run on channel lines.

# ---------------- device sizes: keep equal to spice/trim_dac.sp ----------------
# MOS: {w of one finger (um), l (um), fingers}
set MU   {1.6 48 1}      ;# cell source device 1.6u/48u (long L, gm/ID about 10)
set MC   {4   1  1}      ;# cell cascode 4u/1u on the same gate
set MCVB {4   4  1}      ;# gate-line decoupling XMcvb 4u/4u
set LSW  0.5             ;# routing switches' L
set INVP {0.6 0.13 1}    ;# local inverter PMOS
set INVN {0.4 0.13 1}    ;# local inverter NMOS

# ---------------- routing of each weight (trim_dac_steer instances) ----------------
# name, switch w (um), x net (the cells' drains), en, enb, s, sb, pos (sunk when s = 1), neg.
# s / sb are the weight's sign lines: t5 = 1 must sink the units from d1n, the half cell from d1p.
set STEER {
    4 6.4 x4 t4  t4b  t5 t5b d1n d1p
    3 3.2 x3 t3  t3b  t5 t5b d1n d1p
    2 1.6 x2 t2  t2b  t5 t5b d1n d1p
    1 0.8 x1 t1  t1b  t5 t5b d1n d1p
    0 0.4 x0 t0  t0b  t5 t5b d1n d1p
    h 0.2 xh cal calb t5 t5b d1p d1n
}

# ---------------- slot map ----------------
# one string per column, rows 0..14 bottom to top: 4 3 2 1 0 = the unit of weight 16 8 4 2 1
# (drain on x4 .. x0), D = a diode cell (drain on idac), DA/DB = the diode's half cell,
# HA/HB = the half unit XUh (drain on xh).
set MAP {
    {4 4 4 3 4 2 D D D 2 4 3 4 4 4}
    {3 1 3 D D DA HA 0 HB DB D D 3 1 3}
    {4 4 4 3 4 2 D D D 2 4 3 4 4 4}
}
set NCOL 3
set NROW 15

set OUT  [expr {[info exists ::env(DAC_GDS)] ? $::env(DAC_GDS) : "build/layout/trim_dac.gds"}]

# drawing primitives and MOS placement shared by the block scripts
source [file join [file dirname [info script]] prims.tcl]

load trim_dac -quiet
set GAP 0.6
set TK 0.8               ;# track pitch
set RP 5.6               ;# row pitch of the array
set WMU [mos_width n $MU]
set WMC [mos_width n $MC]
set WS [expr {$WMU + $GAP + $WMC}]   ;# slot width

# x net of a slot's drain (mc's S1) for each map entry
proc slot_net {e} {
    switch -- $e {
        D - DA { return idac }
        HA { return xh }
        4 - 3 - 2 - 1 - 0 { return x$e }
        default { return "" }
    }
}

# ---------------- column origins and channel lines ----------------
# lines of each active column: idac first, then the x nets in the column, then the half cells'
# series nodes (hn1, hnc: XUh; dn1, dnc: the diode's half cell)
set NETORDER {idac x4 x3 x2 x1 x0 xh hn1 hnc dn1 dnc}
for {set c 0} {$c < $NCOL} {incr c} {
    set nets {}
    foreach e [lindex $MAP $c] {
        set n [slot_net $e]
        if {$n ne "" && [lsearch $nets $n] < 0} { lappend nets $n }
        if {$e eq "HA"} { lappend nets hn1 hnc }
        if {$e eq "DA"} { lappend nets dn1 dnc }
    }
    if {[lsearch $nets idac] < 0} { lappend nets idac }
    set LINES($c) {}
    foreach n $NETORDER { if {[lsearch $nets $n] >= 0} { lappend LINES($c) $n } }
}
set X(-1) 0.0
set X(0) [expr {$WS + 1.0}]
for {set c 0} {$c < $NCOL} {incr c} {
    set k 0
    foreach n $LINES($c) {
        set LX($c,$n) [expr {$X($c) + $WS + 0.8 + $k * $TK}]
        incr k
    }
    set X([expr {$c + 1}]) [expr {$X($c) + $WS + 0.8 + $k * $TK + 0.6}]
}
set XEND [expr {$X($NCOL) + $WS}]     ;# right edge of the right dummy column
set xL -0.8
set xR [expr {$XEND + 0.8}]

# ---------------- array: slots, rows -1 .. NROW (ring of dummies) ----------------
proc rowy {r} { global RP; return [expr {($r + 1) * $RP}] }
for {set r -1} {$r <= $NROW} {incr r} {
    set y0 [rowy $r]
    tap p $xL $xR [expr {$y0 - 0.8}]
    for {set c -1} {$c <= $NCOL} {incr c} {
        set u "U${c}_$r"
        mos ${u}mu n $X($c) $y0 $MU
        mos ${u}mc n [expr {$X($c) + $WMU + $GAP}] $y0 $MC
    }
}
# vss: the tap strips joined at both ends (and on up to the switch row's strip, below)
set ytap0 [expr {[rowy -1] - 0.8}]

# per-row tracks: T0 drains (x), T1 and T2 the half cells' series nodes, TG the gate line idac
proc tracks {r} {
    global YA
    set ya $YA(U0_${r}mu)
    return [list [expr {$ya + 0.5}] [expr {$ya + 1.2}] [expr {$ya + 2.6}] [expr {$ya + 4.9}]]
}
# lowest y each channel line reaches (its top is its bus)
proc reach {c n y} {
    global LY
    if {![info exists LY($c,$n)] || $y < $LY($c,$n)} { set LY($c,$n) $y }
}
# a stub on M3 at y from stripe x to channel line (c, n), via2 at the stripe, via3 at the line
proc stub {c n xs y} {
    global LX
    via 2 $xs $y
    hw metal3 $y $xs $LX($c,$n)
    via 3 $LX($c,$n) $y
    reach $c $n $y
}
# a link's end: from stripe x on M3 to the line; links run between their two rows only
proc link {c n xs y} {
    global LX LINK
    via 2 $xs $y
    hw metal3 $y $xs $LX($c,$n)
    via 3 $LX($c,$n) $y
    lappend LINK($c,$n) $y
}

for {set r -1} {$r <= $NROW} {incr r} {
    set ytap [expr {[rowy $r] - 0.8}]
    for {set c -1} {$c <= $NCOL} {incr c} {
        set mu "U${c}_${r}mu"; set mc "U${c}_${r}mc"
        if {$c < 0 || $c >= $NCOL || $r < 0 || $r >= $NROW} {
            dummy $mu $ytap; dummy $mc $ytap
            continue
        }
        lassign [tracks $r] t0 t1 t2 tg
        set e [lindex $MAP $c $r]
        g2t $mu $tg; g2t $mc $tg
        switch -- $e {
            HA - DA {
                # A: mu1 (vss | n1), mc2 (nc | x)
                set p [expr {$e eq "HA" ? "h" : "d"}]
                s2tap $mu {0} $ytap
                link $c ${p}n1 $S($mu,1) $t1
                link $c ${p}nc $S($mc,0) $t2
                stub $c [slot_net $e] $S($mc,1) $t0
            }
            HB - DB {
                # B: mu2 (n1 | nu), mc1 (nu | nc)
                set p [expr {$e eq "HB" ? "h" : "d"}]
                link $c ${p}n1 $S($mu,0) $t1
                hw metal1 [expr {$YA($mu) + 0.8}] $S($mu,1) $S($mc,0)
                link $c ${p}nc $S($mc,1) $t2
            }
            default {
                # a unit or diode cell: mu (vss | nu), mc (nu | x)
                s2tap $mu {0} $ytap
                hw metal1 [expr {$YA($mu) + 0.8}] $S($mu,1) $S($mc,0)
                stub $c [slot_net $e] $S($mc,1) $t0
            }
        }
    }
    if {$r >= 0 && $r < $NROW} {
        # the row's gate line, joined to every channel's idac line
        lassign [tracks $r] t0 t1 t2 tg
        hw metal3 $tg $G(U0_${r}mu,0) $LX([expr {$NCOL - 1}],idac)
        for {set c 0} {$c < $NCOL} {incr c} { via 3 $LX($c,idac) $tg; reach $c idac $tg }
    }
}
# the half cells' series nodes: M4 between their two rows
foreach key [array names LINK] {
    lassign [split $key ,] c n
    set ys $LINK($key)
    vw metal4 $LX($c,$n) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
set ytopA [expr {[rowy $NROW] + 4.6}]     ;# top of the dummy row's devices

# ---------------- buses ----------------
set BUSES {idac x4 x3 x2 x1 x0 xh}
set k 0
foreach n $BUSES {
    set BY($n) [expr {$ytopA + 1.0 + $k * $TK}]
    incr k
}
set yb_top [expr {$BY(xh)}]
# switch-side tracks below the switch row
# (vdd between d1p and d1n: adjacent, they coupled 6.7 fF)
set yt0 [expr {$yb_top + 1.0}]
set TY(d1p) $yt0
set TY(vdd) [expr {$yt0 + $TK}]
set TY(d1n) [expr {$yt0 + 2 * $TK}]
set TY(y)   [expr {$yt0 + 3 * $TK}]           ;# each weight's y (local)
set TY(ob)  [expr {$yt0 + 4 * $TK}]           ;# inverter outputs (local)
set ytapS [expr {$TY(ob) + 0.7}]
set yS [expr {$ytapS + 0.8}]

# Small devices: the kit's generator widens the contact ends of a finger narrower than its
# contacts (the half cell's 0.2 um switches: a dog-bone 1.24 um wide; `mos` reads its stripes
# from the box) and then puts the gate contact 0.15 um from the stripes' metal1, under M1.b:
# such a device gets its gate contact 0.08 um further out (gate_to_polycont 0.30). The
# inverters' 0.13 um devices get no via1 on source and drain (their metal2 would sit 0.12 um
# from the gate contact's, under M2.b): they are joined in metal1.
# a switch: the plain generator placement where the width allows it
proc mos_sw {name x y dev} {
    if {[lindex $dev 0] < 0.3} { return [mos $name n $x $y $dev 0 gate_to_polycont 0.30] }
    return [mos $name n $x $y $dev]
}

# ---------------- switch row ----------------
set xs [expr {$XEND / 2.0 - 40.0}]
set x $xs
# XMcvb: source and drain on vss, gate down to the idac bus in M2
mos Mcvb n $x $yS $MCVB
set x [expr {$x + [mos_width n $MCVB] + 2.0}]
foreach {w ww xn en enb s sb pos neg} $STEER {
    set GRP($w) $x
    foreach d {dmp en sp sn} {
        set x [expr {$x + [mos_sw "S${w}$d" $x $yS [list $ww $LSW 1]] + $GAP}]
    }
    set x [expr {$x + [mos "I${w}n" n $x $yS $INVN 0 viasrc 0 viadrn 0] + 3.0}]
}
set GRP(5) $x
mos I5n n $x $yS $INVN 0 viasrc 0 viadrn 0
set yaS $YA(Mcvb)
set hmax [lindex $MCVB 0]
foreach {w ww xn en enb s sb pos neg} $STEER { set hmax [expr {max($hmax, $ww)}] }
set GY(t5)  [expr {$yaS + $hmax + 0.9}]
set GY(t5b) [expr {$GY(t5) + $TK}]
set GY(en)  [expr {$GY(t5) + 2 * $TK}]
set GY(enb) [expr {$GY(t5) + 3 * $TK}]
# PMOS row above the gate tracks
set ytapP [expr {$GY(enb) + 0.8}]
set yP [expr {$ytapP + 0.8}]
# stripe drop in M2 from the device's bottom to a track, via2 there
proc drop {u i y} {
    global S YA
    vw metal2 $S($u,$i) [expr {$YA($u) + 0.1}] $y 0.2
    via 2 $S($u,$i) $y
}

# metal1 from a stripe to the tap strip at ytap, up to 0.2 um into the active (clear of the gate
# contact of a short device)
proc s2tap_short {u i ytap} {
    global S YA
    vw metal1 $S($u,$i) [expr {$ytap + 0.1}] [expr {$YA($u) + 0.2}]
}
# a stripe's output taken out sideways in metal1 to a via1 0.5 um beyond it (away from the gate
# contact); returns its x
proc s2side {u i} {
    global S YA
    set xv [expr {$S($u,$i) + 0.5}]
    hw metal1 [expr {$YA($u) + 0.2}] $S($u,$i) $xv 0.2
    via 1 $xv [expr {$YA($u) + 0.2}]
    return $xv
}
# inverter of weight w (NMOS I${w}n placed in the switch row): its PMOS above it, input on the
# M3 track yin (M4 up to the input track over the PMOS, the port), output on the track yout
# (NMOS side: M2 down to a local track below the row, M4 up; PMOS side: M2 down)
proc inverter {w yin yout} {
    global S G YA yP ytapS ytapP INVP TY INPIN
    set iv I${w}n
    s2tap_short $iv 0 $ytapS
    set xo [s2side $iv 1]
    vw metal2 $xo [expr {$YA($iv) + 0.2}] $TY(ob)
    via 2 $xo $TY(ob)
    g2t $iv $yin
    set ip I${w}p
    mos $ip p [expr {$S($iv,0) - 0.46 + 0.15}] $yP $INVP 0 viasrc 0 viadrn 0
    s2tap_short $ip 0 $ytapP
    set xq [s2side $ip 1]
    vw metal2 $xq [expr {$YA($ip) + 0.2}] $yout
    via 2 $xq $yout
    set TP [expr {$YA($ip) + [lindex $INVP 0] + 0.9}]
    g2t $ip $TP
    set xj [expr {$S($iv,1) + 1.6}]
    hw metal3 $TY(ob) $xo $xj
    vw metal4 $xj $TY(ob) $yout
    via 3 $xj $TY(ob); via 3 $xj $yout
    hw metal3 $yout $xq $xj
    set xi [expr {$G($iv,0) - 0.7}]
    vw metal4 $xi $yin $TP
    via 3 $xi $yin; via 3 $xi $TP
    hw metal3 $yin $xi $G($iv,0)
    hw metal3 $TP $xi $G($ip,0)
    set INPIN [list $xi $TP]
}
# metal1 below the stripes of a narrow switch (M1.d: a 0.4 um stripe's metal1 is 0.08 um^2)
proc m1pad {u} {
    global S YA NF
    for {set i 0} {$i <= $NF($u)} {incr i} {
        pb metal1 [expr {$S($u,$i) - 0.15}] [expr {$YA($u) - 0.25}] [expr {$S($u,$i) + 0.15}] [expr {$YA($u) + 0.2}]
    }
}

# XMcvb
s2tap Mcvb {0 1} $ytapS
vw metal2 $G(Mcvb,0) [expr {$YG(Mcvb) - 0.1}] $BY(idac)
via 2 $G(Mcvb,0) $BY(idac)
# each weight
set XBUS(idac) [list $G(Mcvb,0)]
foreach {w ww xn en enb s sb pos neg} $STEER {
    # drains: dump (vdd | x), enable (x | y), s (y | pos), sb (y | neg)
    drop S${w}dmp 0 $TY(vdd)
    drop S${w}dmp 1 $BY($xn)
    drop S${w}en 0 $BY($xn)
    lappend XBUS($xn) $S(S${w}dmp,1) $S(S${w}en,0)
    drop S${w}en 1 $TY(y)
    drop S${w}sp 0 $TY(y)
    drop S${w}sn 0 $TY(y)
    hw metal3 $TY(y) $S(S${w}en,1) $S(S${w}sn,0)
    drop S${w}sp 1 $TY($pos)
    drop S${w}sn 1 $TY($neg)
    # gates
    g2t S${w}dmp $GY(enb)
    g2t S${w}en $GY(en)
    g2t S${w}sp $GY($s)
    g2t S${w}sn $GY($sb)
    if {$ww < 0.6} { foreach d {dmp en sp sn} { m1pad S${w}$d } }
    # inverter: input on the enable track, output on its complement
    inverter $w $GY(en) $GY(enb)
    hw metal3 $GY(enb) $G(S${w}dmp,0) [expr {$S(I${w}n,1) + 1.6}]
    hw metal3 $GY(en) $G(S${w}en,0) $G(I${w}n,0)
    set PIN($en) $INPIN
}
# the sign line's inverter: input t5 (full track), output t5b (full track)
inverter 5 $GY(t5) $GY(t5b)
set PIN(t5) $INPIN
set xj [expr {$S(I5n,1) + 1.6}]
set xg_end [expr {$xj + 0.3}]
hw metal3 $GY(t5) $GRP(4) $xg_end
hw metal3 $GY(t5b) $GRP(4) $xg_end
# full tracks below the row
set xt0 [expr {$xs - 1.5}]
foreach n {vdd d1p d1n} { hw metal3 $TY($n) $xt0 $xg_end }

# ---------------- buses: channel lines up, switch drains down ----------------
for {set c 0} {$c < $NCOL} {incr c} {
    foreach n $LINES($c) {
        if {[lsearch $BUSES $n] < 0} continue
        vw metal4 $LX($c,$n) $LY($c,$n) $BY($n)
        via 3 $LX($c,$n) $BY($n)
        lappend XBUS($n) $LX($c,$n)
    }
}
foreach n $BUSES {
    hw metal3 $BY($n) [tcl::mathfunc::min {*}$XBUS($n)] [tcl::mathfunc::max {*}$XBUS($n)]
}

# ---------------- taps, wells, supplies ----------------
tap p $xL $xR $ytapS
foreach x [list [expr {$xL + 0.2}] [expr {$xR - 0.2}]] {
    vw metal1 $x [expr {$ytap0 + 0.05}] [expr {$ytapS + 0.31}]
}
set xn0 [expr {$xt0 - 0.5}]
tap n $xn0 [expr {$xg_end + 0.8}] $ytapP
pb nwell [expr {$xn0 - 0.3}] [expr {$ytapP - 0.4}] [expr {$xg_end + 1.1}] [expr {$YA(I5p) + [lindex $INVP 0] + 0.6}]
# vdd: the n-tap strip down to the vdd track
set xv [expr {$xt0 + 0.3}]
stack 1 4 $xv [expr {$ytapP + 0.18}]
vw metal4 $xv $TY(vdd) [expr {$ytapP + 0.18}]
via 3 $xv $TY(vdd)

# ---------------- labels ----------------
set lw 0.1
lab vss  metal1 [expr {$xL + 1}] [expr {$ytap0 + 0.1}] [expr {$xL + 2}] [expr {$ytap0 + 0.26}]
lab vdd  metal3 [expr {$xt0 + 0.8}] [expr {$TY(vdd) - $lw}] [expr {$xt0 + 1.0}] [expr {$TY(vdd) + $lw}]
lab d1p  metal3 [expr {$xt0 + 0.8}] [expr {$TY(d1p) - $lw}] [expr {$xt0 + 1.0}] [expr {$TY(d1p) + $lw}]
lab d1n  metal3 [expr {$xt0 + 0.8}] [expr {$TY(d1n) - $lw}] [expr {$xt0 + 1.0}] [expr {$TY(d1n) + $lw}]
set xi0 [tcl::mathfunc::min {*}$XBUS(idac)]
lab idac metal3 [expr {$xi0 + 0.2}] [expr {$BY(idac) - $lw}] [expr {$xi0 + 0.4}] [expr {$BY(idac) + $lw}]
foreach n {t5 t4 t3 t2 t1 t0 cal} {
    lassign $PIN($n) px py
    lab $n metal3 [expr {$px - $lw}] [expr {$py - $lw}] [expr {$px + $lw}] [expr {$py + $lw}]
}

# ---------------- write ----------------
write_block trim_dac $OUT
