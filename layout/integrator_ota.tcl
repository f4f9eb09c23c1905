# integrator_ota layout for IHP SG13G2, drawn as plain geometry in Magic.
# make runs it in build/layout with the kit's magicrc; it writes integrator_ota.gds there.
#
# Floorplan (um, about 145 x 58): the resistor Rz along the bottom; above it, bottom to top, the
# nMOS loads in a substrate ring, the input pair in its own well (bulk on tail) and the pMOS mirror
# in the avdd well; right of them a channel of vertical Metal3 trunks, one a net, then M10 in a
# substrate ring and Cc.
# Source/drain columns are Metal1, each row's nets run over it as horizontal Metal2 buses with Via1
# where a column belongs to the bus, and every bus ends on its trunk with Via2.
#
# Matching:
# - input pair: D A A B B B B A A D in one diffusion, A = M4 (inn, drains on mirror) and B = M5
#   (inp, drains on first), each as two equal 2-finger halves; all sources on tail: common
#   centroid, with a dummy at each end (gate, source and drain on tail).
# - loads: cross-quad of the two stacks, M6 M8 over M9 M7, so the diode stack (M6+M7) and the
#   output stack (M8+M9) share one centroid; a dummy at each end of both rows, all on avss.
# - current mirror M1:M2:M3 = 1:3:8 unit fingers of 4u/4u in one row (a break after M1, whose drain
#   is ib) with a dummy at each end.
# Every dummy has gate, source and drain on one net, so that LVS drops it; one whose gate sat on
# another net than its source and drain would count as a device of its own.

drc off
load integrator_ota
box 0 0 0 0

proc r {v} {format %.3f $v}
proc rect {type x1 y1 x2 y2} {
    box [r $x1]um [r $y1]um [r $x2]um [r $y2]um
    paint $type
}

# One diffusion island of n fingers of w x l with lower left corner (x, y). Source/drain columns
# are 0.16 contacts, 0.19 from each gate (finger pitch l + 0.38), under 0.3 Metal1.
# Returns the column centres.
proc mos {kind x y w l n} {
    if {$kind eq "p"} {lassign {hvpdiff hvpdc hvpmos} diff dc gate} \
    else {lassign {hvndiff hvndc hvnmos} diff dc gate}
    set xs {}
    for {set i 0} {$i <= $n} {incr i} {lappend xs [expr {$x + 0.15 + $i * ($l + 0.38)}]}
    rect $diff $x $y [expr {[lindex $xs end] + 0.15}] [expr {$y + $w}]
    for {set i 0} {$i < $n} {incr i} {
        set g [expr {[lindex $xs $i] + 0.19}]
        rect $gate $g $y [expr {$g + $l}] [expr {$y + $w}]
        rect poly $g [expr {$y - 0.18}] [expr {$g + $l}] $y
        rect poly $g [expr {$y + $w}] [expr {$g + $l}] [expr {$y + $w + 0.18}]
    }
    foreach c $xs {
        rect metal1 [expr {$c - 0.15}] [expr {$y + 0.07}] [expr {$c + 0.15}] [expr {$y + $w - 0.07}]
        rect $dc [expr {$c - 0.08}] [expr {$y + 0.07}] [expr {$c + 0.08}] [expr {$y + $w - 0.07}]
    }
    return $xs
}

# Left edges of the gates of the islands whose columns are given.
proc fingers {args} {
    set gx {}
    foreach xs $args {foreach c [lrange $xs 0 end-1] {lappend gx [expr {$c + 0.19}]}}
    return $gx
}

# Poly contacts of the gates gx (left edges) on side t (top) or b (bottom) of a row at y, joined
# by a Metal1 bar from 0.40 to 0.80 beyond the diffusion edge. Returns {x1 x2 y1 y2} of the bar.
proc gates {gx y w l side} {
    if {$side eq "t"} {set e [expr {$y + $w}]; set s 1} else {set e $y; set s -1}
    foreach g $gx {
        rect poly $g $e [expr {$g + $l}] [expr {$e + $s * 0.70}]
        rect pc [expr {$g + 0.11}] [expr {$e + $s * 0.45}] [expr {$g + $l - 0.11}] [expr {$e + $s * 0.61}]
    }
    set x1 [expr {[lindex $gx 0] + 0.06}]
    set x2 [expr {[lindex $gx end] + $l - 0.06}]
    set y1 [expr {min($e + $s * 0.40, $e + $s * 0.80)}]
    set y2 [expr {max($e + $s * 0.40, $e + $s * 0.80)}]
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $x2 $y1 $y2]
}

# Tie ring of band 0.6 with outer edges x1 y1 x2 y2: n = well tie (inside an nwell drawn 1.0
# beyond it), p = substrate tie. Contacts stop short of the corners.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        lassign {hvnsubdiff hvnsc} diff ct
        rect nwell [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    } else {lassign {hvpsubdiff hvpsc} diff ct}
    set bands [list [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach b $bands {rect $diff {*}$b; rect metal1 {*}$b}
    rect $ct [expr {$x1 + 0.9}] [expr {$y1 + 0.15}] [expr {$x2 - 0.9}] [expr {$y1 + 0.45}]
    rect $ct [expr {$x1 + 0.9}] [expr {$y2 - 0.45}] [expr {$x2 - 0.9}] [expr {$y2 - 0.15}]
    rect $ct [expr {$x1 + 0.15}] [expr {$y1 + 0.9}] [expr {$x1 + 0.45}] [expr {$y2 - 0.9}]
    rect $ct [expr {$x2 - 0.45}] [expr {$y1 + 0.9}] [expr {$x2 - 0.15}] [expr {$y2 - 0.9}]
}

# Dummy gate: poly contact on the gate at g, side t/b, tied by Metal1 to the ring edge at xring.
proc dummy {g y w l side xring} {
    lassign [gates [list $g] $y $w $l $side] x1 x2 y1 y2
    rect metal1 [expr {min($x1, $xring)}] $y1 [expr {max($x2, $xring)}] $y2
}

# Via between Metal(k) and Metal(k+1), 0.26 square at centre (x, y), with 0.5 pads on both.
proc via {k x y} {
    set lo [lindex {metal1 metal2 metal3 metal4} [expr {$k - 1}]]
    set hi [lindex {metal2 metal3 metal4 metal5} [expr {$k - 1}]]
    rect $lo [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $hi [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via$k [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Trunks: net -> x; taps collect the heights where a bus meets its trunk.
set trunk_nets {mirror_low first_low mirror first inn inp tail ib avdd out avss}
set chan_x 70.0
set i 0
foreach n $trunk_nets {set X($n) [expr {$chan_x + 0.7 + 1.4 * $i}]; set T($n) {}; incr i}
proc tap {net y} {
    global X T
    lappend T($net) $y
    via 2 $X($net) $y
}

# Metal2 bus of one net at height yb (0.4 tall) over columns xs whose nets are cols: Via1 on each
# of its columns, then on to the trunk. ring_x: x of ring bands the bus also contacts.
proc bus {net xs cols yb {ring_x {}}} {
    global X
    set x1 [expr {min([lindex $xs 0] - 0.15, $X($net) - 0.3)}]
    set x2 [expr {max([lindex $xs end] + 0.15, $X($net) + 0.3)}]
    rect metal2 $x1 $yb $x2 [expr {$yb + 0.4}]
    foreach c $xs n $cols {
        if {$n eq $net} {rect via1 [expr {$c - 0.1}] [expr {$yb + 0.07}] [expr {$c + 0.1}] [expr {$yb + 0.33}]}
    }
    foreach xr $ring_x {rect via1 [expr {$xr - 0.13}] [expr {$yb + 0.07}] [expr {$xr + 0.13}] [expr {$yb + 0.33}]}
    tap $net [expr {$yb + 0.2}]
}

# A gate bar's way to its trunk: Via1 at the bar's end near the trunk, Metal2 on to the trunk.
proc gatebus {net bar} {
    global X
    lassign $bar x1 x2 y1 y2
    if {$X($net) > $x2} {set xv [expr {$x2 - 0.3}]} else {set xv [expr {$x1 + 0.3}]}
    rect via1 [expr {$xv - 0.13}] [expr {$y1 + 0.07}] [expr {$xv + 0.13}] [expr {$y2 - 0.07}]
    rect metal2 [expr {min($xv - 0.2, $X($net) - 0.3)}] $y1 [expr {max($xv + 0.2, $X($net) + 0.3)}] $y2
    tap $net [expr {($y1 + $y2) / 2.0}]
}

# A row's end dummies (first and last finger, tied to the ring at x1 and x2) and its source/drain
# buses at the given offsets above y; the net strap also reaches the ring's right side
proc ends_and_buses {gx y w l x1 x2 xs cols nets offs strap} {
    dummy [lindex $gx 0] $y $w $l t [expr {$x1 + 0.3}]
    dummy [lindex $gx end] $y $w $l t [expr {$x2 - 0.3}]
    foreach net $nets off $offs {
        bus $net $xs $cols [expr {$y + $off}] [expr {$net eq $strap ? [expr {$x2 - 0.3}] : ""}]
    }
}

# ---------------------------------------------------------------- Rz: rppd 1u x 140u, b=0
set rx 2.0
set ry 0.6
rect rppd $rx $ry [expr {$rx + 140.0}] [expr {$ry + 1.0}]
foreach {p0 s} [list $rx -1 [expr {$rx + 140.0}] 1] {
    rect poly $p0 $ry [expr {$p0 + $s * 0.43}] [expr {$ry + 1.0}]
    rect metal1 [expr {$p0 + $s * 0.095}] [expr {$ry + 0.02}] [expr {$p0 + $s * 0.405}] [expr {$ry + 0.98}]
    rect pc [expr {$p0 + $s * 0.2}] [expr {$ry + 0.07}] [expr {$p0 + $s * 0.36}] [expr {$ry + 0.93}]
}
# Magic writes no EXTBlock (111/0) for rppd: give it as a mask hint on the top cell (in um, as
# the magicrc sets units microns), the resistor's poly grown by 0.18 along its heads and 0.2
# beside its body, as the kit's PCell draws it.
property MASKHINTS_EXTBLOCK [join [list [r [expr {$rx - 0.61}]] [r [expr {$ry - 0.2}]] \
    [r [expr {$rx + 140.61}]] [r [expr {$ry + 1.2}]]]]
# first end: Via1 up to a Metal2 link at 2.4 that runs to the first trunk
set xr1 [expr {$rx - 0.25}]
rect metal1 [expr {$xr1 - 0.25}] $ry [expr {$xr1 + 0.25}] 2.8
via 1 $xr1 2.6
rect metal2 [expr {$xr1 - 0.25}] 2.4 [expr {$X(first) + 0.3}] 2.8
tap first 2.6

# ---------------------------------------------------------------- nMOS loads, cross-quad
# Lower row: dummy M9 | M7 dummy, sources and dummies on avss in shared diffusion, drains facing
# the gap. Upper row: M6 | M8 in single-finger islands aligned over M9 and M7, drains facing the
# gap, with dummies on avss in islands of their own 0.6 beyond.
set nw 5.0
set nl 10.0
set fp [expr {$nl + 0.38}]
set rnx 1.0
set rny 3.5
set xa [expr {$rnx + 0.6 + 1.2 + 0.9}]
set xb [expr {$xa + 2 * $fp + 0.3 + 1.2}]
set y2 [expr {$rny + 0.6 + 1.2}]
set y1 [expr {$y2 + $nw + 1.2}]
set rnx2 [expr {$xb + 2 * $fp + 0.3 + 0.9 + 1.2 + 0.6}]
set rny2 [expr {$y1 + $nw + 1.2 + 0.6}]
ring p $rnx $rny $rnx2 $rny2
set isl {}
foreach x0 [list [expr {$xa - 0.9}] [expr {$xa + $fp}] $xb [expr {$xb + $fp + 0.3 + 0.6}]] {
    lappend isl [mos n $x0 $y1 $nw $nl 1]
}
set xs [concat {*}$isl]
set cols {avss avss mirror_low mirror first first_low avss avss}
set gx [fingers {*}$isl]
gatebus mirror [gates [lrange $gx 1 2] $y1 $nw $nl t]
dummy [lindex $gx 0] $y1 $nw $nl t [expr {$rnx + 0.3}]
dummy [lindex $gx 3] $y1 $nw $nl t [expr {$rnx2 - 0.3}]
foreach net {mirror_low mirror first first_low avss} off {0.3 1.2 2.1 3.0 3.9} {
    bus $net $xs $cols [expr {$y1 + $off}] [expr {$net eq "avss" ? [expr {$rnx2 - 0.3}] : ""}]
}
set a [mos n $xa $y2 $nw $nl 2]
set b [mos n $xb $y2 $nw $nl 2]
set xs [concat $a $b]
set cols {avss avss first_low mirror_low avss avss}
set gx [fingers $a $b]
gatebus mirror [gates [lrange $gx 1 2] $y2 $nw $nl b]
dummy [lindex $gx 0] $y2 $nw $nl b [expr {$rnx + 0.3}]
dummy [lindex $gx 3] $y2 $nw $nl b [expr {$rnx2 - 0.3}]
foreach net {first_low avss mirror_low} off {0.5 2.0 3.5} {
    bus $net $xs $cols [expr {$y2 + $off}] [expr {$net eq "avss" ? [expr {$rnx2 - 0.3}] : ""}]
}

# ---------------------------------------------------------------- input pair, well on tail
set pw 20.0
set pl 4.0
set rpx 1.0
set rpy [expr {$rny2 + 2.0 + 1.0}]
set xp [expr {$rpx + 0.6 + 1.2}]
set yp [expr {$rpy + 0.6 + 1.2}]
set xs [mos p $xp $yp $pw $pl 10]
set rpx2 [expr {[lindex $xs end] + 0.15 + 1.2 + 0.6}]
set rpy2 [expr {$yp + $pw + 1.2 + 0.6}]
ring n $rpx $rpy $rpx2 $rpy2
set cols {tail tail mirror tail first tail first tail mirror tail tail}
set gx [fingers $xs]
gatebus inn [gates [concat [lrange $gx 1 2] [lrange $gx 7 8]] $yp $pw $pl t]
gatebus inp [gates [lrange $gx 3 6] $yp $pw $pl b]
ends_and_buses $gx $yp $pw $pl $rpx $rpx2 $xs $cols {tail mirror first tail} {2.0 7.0 12.0 17.0} tail

# ---------------------------------------------------------------- pMOS mirror, well on avdd
set mw 4.0
set ml 4.0
set rmx 1.0
set rmy [expr {$rpy2 + 1.0 + 3.0 + 1.0}]
set xm [expr {$rmx + 0.6 + 1.2}]
set ym [expr {$rmy + 0.6 + 0.6}]
set a [mos p $xm $ym $mw $ml 2]
set b [mos p [expr {[lindex $a end] + 0.15 + 1.2}] $ym $mw $ml 12]
set xs [concat $a $b]
set cols {avdd avdd ib tail avdd tail avdd out avdd out avdd out avdd out avdd avdd}
set rmx2 [expr {[lindex $xs end] + 0.15 + 1.2 + 0.6}]
set rmy2 [expr {$ym + $mw + 1.2 + 0.6}]
ring n $rmx $rmy $rmx2 $rmy2
# fingers: a = dummy M1, b = M2 x3, M3 x8, dummy
set gx [fingers $a $b]
gatebus ib [gates [lrange $gx 1 12] $ym $mw $ml t]
ends_and_buses $gx $ym $mw $ml $rmx $rmx2 $xs $cols {avdd ib tail out} {0.4 1.3 2.2 3.1} avdd
# ---------------------------------------------------------------- M10, output device
set rox 87.0
set roy 3.5
set xo [expr {$rox + 0.6 + 1.2}]
set yo [expr {$roy + 0.6 + 1.2}]
set xs [mos n $xo $yo 10.0 2.0 2]
set rox2 [expr {[lindex $xs end] + 0.15 + 1.2 + 0.6}]
set roy2 [expr {$yo + 10.0 + 1.2 + 0.6}]
ring p $rox $roy $rox2 $roy2
# gate contacts at the bottom: the way to the first trunk runs below every bus of the loads
gatebus first [gates [fingers $xs] $yo 10.0 2.0 b]
set cols {avss out avss}
bus out $xs $cols [expr {$yo + 3.0}]
bus avss $xs $cols [expr {$yo + 6.0}] [list [expr {$rox + 0.3}]]

# ---------------------------------------------------------------- Cc, cap_cmim 38u x 38u
# Metal5 bottom plate on out, MIM 0.6 inside it, top plate contact (TopVia1 to TopMetal1) 0.2
# inside the MIM, on zero. Magic's full DRC asks for slits in TopMetal1 wider than 30 um (Slt.c);
# the kit's KLayout deck requires none on MIM (Slt.e1) and passes.
set cx 102.8
set cy 18.0
rect metal5 $cx $cy [expr {$cx + 39.2}] [expr {$cy + 39.2}]
rect mimcap [expr {$cx + 0.6}] [expr {$cy + 0.6}] [expr {$cx + 38.6}] [expr {$cy + 38.6}]
rect mimcc [expr {$cx + 0.8}] [expr {$cy + 0.8}] [expr {$cx + 38.4}] [expr {$cy + 38.4}]
# out: a Metal5 tab to the out trunk, down through Via4 and Via3
rect metal5 [expr {$X(out) - 0.3}] [expr {$cy + 2.0}] $cx [expr {$cy + 3.0}]
via 4 $X(out) [expr {$cy + 2.5}]
via 3 $X(out) [expr {$cy + 2.5}]
lappend T(out) [expr {$cy + 2.5}]
# zero: from Rz's right head a via stack up to TopMetal1, which runs up into the top plate
set zx 144.0
set zy [expr {$ry + 0.5}]
rect metal1 [expr {$rx + 140.1}] [expr {$ry + 0.02}] [expr {$zx + 0.25}] [expr {$ry + 0.98}]
foreach k {1 2 3 4} {via $k $zx $zy}
rect metal5 [expr {$zx - 0.8}] [expr {$zy - 0.8}] [expr {$zx + 0.8}] [expr {$zy + 0.8}]
rect via5 [expr {$zx - 0.6}] [expr {$zy - 0.6}] [expr {$zx + 0.6}] [expr {$zy + 0.6}]
rect metal6 [expr {$zx - 1.0}] [expr {$zy - 1.0}] [expr {$zx + 1.0}] [expr {$cy + 12.0}]
rect metal6 [expr {$cx + 30.0}] [expr {$cy + 10.0}] [expr {$zx + 1.0}] [expr {$cy + 12.0}]

# ---------------------------------------------------------------- trunks and ports
# The trunks of the ports run up to the top edge, where the level above meets them.
set ytop [expr {$rmy2 + 1.0}]
foreach n $trunk_nets {
    set ys [lsort -real $T($n)]
    set y1 [expr {[lindex $ys 0] - 0.3}]
    set y2 [expr {[lindex $ys end] + 0.3}]
    if {$n in {avdd avss inp inn out ib}} {set y2 $ytop}
    rect metal3 [expr {$X($n) - 0.3}] $y1 [expr {$X($n) + 0.3}] $y2
    if {$n in {avdd avss inp inn out ib}} {
        box [r [expr {$X($n) - 0.3}]]um [r [expr {$y2 - 0.6}]]um [r [expr {$X($n) + 0.3}]]um [r $y2]um
        label $n n metal3
    }
}

gds write integrator_ota
quit -noprompt
