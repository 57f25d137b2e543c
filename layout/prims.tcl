# prims.tcl: the drawing primitives that the block scripts in layout/ share (Magic, IHP SG13G2).
# Sourced by ota_core.tcl, trim_dac.tcl, trim_ref.tcl and sa_latch.tcl. It draws nothing itself:
# boxes and wires in um on a 5 nm grid, vias with their landing pads, tap strips, labels, and
# the placement of one kit generator's MOS (sg13g2::sg13_lv_nmos/pmos, gate contacts on top)
# with the x of each source/drain stripe and gate contact recorded, so that each script can
# draw its own wires between them, and the block's GDS and LEF written at the end (write_block).
# Every placement and every wire stays in the block's script.
#
# After `mos NAME ...`: S(NAME,i) x of stripe i (0..nf), G(NAME,k) x of gate k's contact,
# YA/YB(NAME) bottom/top of the active area, YG(NAME) the gate contacts' y, NF(NAME) fingers,
# XR(NAME) the cell's x extent.
if {![info exists GAP]}  { set GAP 0.6 }    ;# between NMOS units in `lay`
if {![info exists GAPP]} { set GAPP 0.5 }   ;# between PMOS units (their boxes hold the n-well margin)

# ---------------- drawing primitives (um) ----------------
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc bx {x1 y1 x2 y2} { box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um }
proc pb {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# horizontal / vertical wire of width wd
proc hw {layer y x1 x2 {wd 0.3}} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    pb $layer $x1 [expr {$y - $wd/2}] $x2 [expr {$y + $wd/2}]
}
proc vw {layer x y1 y2 {wd 0.3}} {
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    pb $layer [expr {$x - $wd/2}] $y1 [expr {$x + $wd/2}] $y2
}
set ML {metal1 metal2 metal3 metal4 metal5 metal6}
# via n (1: M1-M2 ... 4: M4-M5) at (x, y), with landing pads on both metals
proc via {n x y} {
    global ML
    set lo [lindex $ML [expr {$n - 1}]]; set hi [lindex $ML $n]
    pb $lo [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    pb $hi [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    pb via$n [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# via stack from metal a up to metal b at (x, y)
proc stack {a b x y} { for {set n $a} {$n < $b} {incr n} { via $n $x $y } }
# TopVia1 (M5-TopMetal1) with its pads
proc via5 {x y} {
    pb metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pb metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    pb via5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
}
# substrate (p) or n-well (n) tap strip, y0 its bottom
proc tap {kind x1 x2 y0} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    pb $d $x1 $y0 $x2 [expr {$y0 + 0.36}]
    pb metal1 [expr {$x1 + 0.05}] [expr {$y0 + 0.05}] [expr {$x2 - 0.05}] [expr {$y0 + 0.31}]
    pb $c [expr {$x1 + 0.1}] [expr {$y0 + 0.1}] [expr {$x2 - 0.1}] [expr {$y0 + 0.26}]
}
# a label on metal: a port of the cell, or (port 0) an inner net that benches probe
proc lab {name layer x1 y1 x2 y2 {port 1}} { bx $x1 $y1 $x2 $y2; label $name c $layer; if {$port} { port make } }

# ---------------- MOS units ----------------
# mos NAME n|p x_ll y_ll {w l nf} ?flip? ?KEY VALUE ...?: places the kit's device with its gate
# contacts on top, and records the x of each source/drain stripe (index 0..nf, drains even), the
# gate contacts and the active area. KEY VALUE pairs go to the generator as they are (viagate 0,
# viasrc 0, viadrn 0, gate_to_polycont D); the gate contacts' y follows gate_to_polycont. A
# single finger narrower than its contacts comes out as a dog-bone, wider than the plain width:
# its two stripes are read from its box.
proc mos {name type x y dev {flip 0} args} {
    global S G YA YB YG NF XR
    lassign $dev w l nf
    bx $x $y $x $y
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l $l nf $nf m 1 topc 1 botc 0 {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set off [expr {$type eq "n" ? 0.15 : 0.46}]
    set ya  [expr {$by1 + ($type eq "n" ? 0.18 : 0.31)}]
    set p   [expr {$l + 0.38}]
    set wexp [expr {$nf * $p + 2 * $off}]
    set gtp 0.22
    if {[dict exists $args gate_to_polycont]} { set gtp [dict get $args gate_to_polycont] }
    if {abs($bx1 - $x) > 0.011 || abs($by1 - $y) > 0.011} {
        error "mos $name: box $bx1 $by1 $bx2 $by2, expected at $x $y"
    }
    if {abs(($bx2 - $bx1) - $wexp) > 0.011} {
        if {$nf != 1 || $bx2 - $bx1 < $wexp} {
            error "mos $name: box $bx1 $by1 $bx2 $by2, expected width $wexp at $x $y"
        }
        set p [expr {$bx2 - $bx1 - 2 * $off}]
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set S($name,$i) [expr {$flip ? $bx2 - $off - $i * $p : $bx1 + $off + $i * $p}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        set G($name,$k) [expr {($S($name,$k) + $S($name,[expr {$k + 1}])) / 2.0}]
    }
    set NF($name) $nf
    set YA($name) $ya
    set YB($name) [expr {$ya + $w}]
    set YG($name) [expr {$ya + $w + $gtp}]
    set XR($name) [list $bx1 $bx2]
    return [expr {$bx2 - $bx1}]
}
proc mos_width {type dev} {
    lassign $dev w l nf
    return [expr {$nf * ($l + 0.38) + ($type eq "n" ? 0.3 : 0.92)}]
}
# stripes of a unit: even (0, 2, ...) or odd; the generator's D/S names do not bind the nets.
# Where one terminal gets fewer stripes, it is the signal one (less junction capacitance).
proc drains {u} { global NF; set r {}; for {set i 0} {$i <= $NF($u)} {incr i 2} { lappend r $i }; return $r }
proc sources {u} { global NF; set r {}; for {set i 1} {$i <= $NF($u)} {incr i 2} { lappend r $i }; return $r }
# stripes idx of unit u onto an M3 track at y; returns the span {xmin xmax}
proc s2t {u idx y} {
    global S
    set xs {}
    foreach i $idx { via 2 $S($u,$i) $y; lappend xs $S($u,$i) }
    set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
    hw metal3 $y $x1 $x2
    return [list $x1 $x2]
}
# every gate contact of unit u up to an M3 track at y (M2 jog, via2)
proc g2t {u y} {
    global G YG NF
    set xs {}
    for {set k 0} {$k < $NF($u)} {incr k} {
        vw metal2 $G($u,$k) [expr {$YG($u) - 0.1}] [expr {$y + 0.15}]
        via 2 $G($u,$k) $y
        lappend xs $G($u,$k)
    }
    hw metal3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
# stripes idx of unit u down to the tap strip at ytap (M1)
proc s2tap {u idx ytap} {
    global S YA
    foreach i $idx { vw metal1 $S($u,$i) [expr {$ytap + 0.1}] [expr {$YA($u) + 0.5}] }
}
# a dummy: gate, source and drain joined in M1 and dropped to the tap strip
proc dummy {u ytap} {
    global S G YG NF
    pb metal1 [expr {$S($u,0) - 0.15}] [expr {$ytap + 0.1}] [expr {$S($u,$NF($u)) + 0.15}] [expr {$YG($u) + 0.2}]
    # the gate contact's own M2 is under the minimum area (M2.d) at short l
    for {set k 0} {$k < $NF($u)} {incr k} { vw metal2 $G($u,$k) [expr {$YG($u) - 0.1}] [expr {$YG($u) + 0.45}] }
}

# units laid left to right from x0; returns x after the last
proc lay {type x0 y units} {
    global GAP GAPP
    set g [expr {$type eq "n" ? $GAP : $GAPP}]
    set x $x0
    foreach u $units {
        lassign $u name dev flip
        if {$flip eq ""} { set flip 0 }
        set wd [mos $name $type $x $y $dev $flip]
        set x [expr {$x + $wd + $g}]
    }
    return [expr {$x - $g}]
}
proc span {type units} {
    global GAP GAPP
    set g [expr {$type eq "n" ? $GAP : $GAPP}]
    set t 0
    foreach u $units { set t [expr {$t + [mos_width $type [lindex $u 1]] + $g}] }
    return [expr {$t - $g}]
}
proc maxw {args} { set m 0; foreach d $args { set m [expr {max($m, [lindex $d 0])}] }; return $m }

# ---------------- write ----------------
# the block's GDS at out, its .mag cells beside it, and its LEF abstract (pins on their metal,
# the rest as obstruction) beside the GDS; prints the bounding box that `make layout` checks
proc write_block {cell out} {
    select top cell
    puts "$cell: bounding box [box values]"
    file mkdir [file dirname $out]
    cd [file dirname $out]
    writeall force
    gds write [file tail $out]
    lef write -hide
    quit -noprompt
}
