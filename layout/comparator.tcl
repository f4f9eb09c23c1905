# comparator: Magic layout of xschem/comparator.sch (ports avdd avss inp inn clk out ib).
# Run in build/layout by `make build/layout/comparator.gds`; writes comparator.gds there.
#
# Floorplan, all thick-oxide devices with vertical gates and one finger each:
#   top     avdd rail (Metal1) over the N-taps of the three pMOS wells, all on avdd
#   pMOS    bias mirror | latch left | preamp well | latch right | NAND latch, inverter
#   channel one horizontal Metal2 track a net, and avss shields; pMOS reach it by Metal3, nMOS by
#           Metal1; M7 and M8 take their gates from a local line just under the pMOS row
#   nMOS    reset switches, latch, preamp switches and loads symmetric about the preamp's axis |
#           NAND latch, done inverters
#   bottom  avss rail (Metal1) over a P-tap strip, within 3 um of every nMOS (LU.b)
# Preamp input pair: M4 (inp) and M5 (inn), 8u/1u each, drawn as two 4u/1u units apiece in the
# order A B B A (common centroid, one orientation), with a 4u/1u dummy at each end, all in an
# N-well of their own tied to avdd: the body effect keeps the pair saturated when vint lies far
# below vcm, so that the latch and the preamplifier switches do not move tail (kickback on vint and
# vcm). Units in parallel merge in LVS.
# Latch, reset switches, preamp loads and the two preamp switches (M39 on done_p, M40 on done_n,
# each from preamp_p to preamp_n) are mirrored about the same axis; M6 (clk, 4u/1u) is drawn
# as two 2u/1u halves, one on each side, so that latch_tail reaches M7 and M8 alike.

drc off
load comparator
units microns

# Geometry of the kit's MOS generator (ihp-sg13g2-fet.tcl): contact centre 0.19 um from the gate,
# diffusion 0.07 um past the 0.16 um contact, poly contact centre 0.22 um from the diffusion.
set gcon 0.19
set dext 0.34
set gap  0.8
set pitch 0.6

proc um {v} {return [format %.3fum $v]}
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc sq {layer x y h} {rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}

# Vertical levels (um)
set yTap0  0.0          ;# P-tap strip under the avss rail
set yNB    1.3          ;# nMOS diffusion bottom
set yCh0   4.3          ;# lowest channel track
# Bottom to top. Each pair of the differential path sits mirrored about a middle net and between
# avss shields (sh1 to sh3), so that both halves see the same neighbours: extraction with the pairs on
# plain neighbouring tracks put 2.6 fF from clk on preamp_n against 0.45 fF on preamp_p, which
# decided a 1 mV input the wrong way.
set nets {done_p done_n out state_n_stack state_stack state_n state reset_n set_n ib latch_tail
          sh1 stack_p decide_p clk decide_n stack_n sh2 inp preamp_p tail preamp_n inn sh3}
set shields {sh1 sh2 sh3}
set pairs {{inp inn} {preamp_p preamp_n} {stack_p stack_n} {decide_p decide_n}}
set i 0
foreach n $nets {set track($n) [expr {$yCh0 + $i*$pitch}]; incr i}
set yPB    [expr {$yCh0 + ($i-1)*$pitch + 1.5}]   ;# pMOS diffusion bottom
set yLoc   [expr {$yPB - 0.8}]                    ;# local Metal2 under the pMOS row
set yNT    [expr {$yPB + 4.0 + 1.0}]              ;# N-tap strips, above the widest pMOS (4 um)
set yRail  [expr {$yNT + 1.1}]                    ;# avdd rail

# x extent of each net on its track
proc reach {net x} {
    global xmin xmax
    if {![info exists xmin($net)] || $x < $xmin($net)} {set xmin($net) $x}
    if {![info exists xmax($net)] || $x > $xmax($net)} {set xmax($net) $x}
}

# Via stack Metal1 to Metal3 at (x, y)
proc stack13 {x y} {
    sq m1 $x $y 0.15
    sq m2 $x $y 0.2
    sq via1 $x $y 0.1
    sq via2 $x $y 0.1
}

# Terminal of a pMOS to its track: via stack on the contact, Metal3 down, via2 on the track
proc ptrack {net x y} {
    global track
    stack13 $x $y
    rect m3 [expr {$x-0.15}] [expr {$track($net)-0.15}] [expr {$x+0.15}] [expr {$y+0.2}]
    sq via2 $x $track($net) 0.1
    reach $net $x
}
# Local Metal2 line under the pMOS row: a Metal3 stub from (x, y) down to it
proc plocal {net x y} {
    global yLoc lmin lmax
    stack13 $x $y
    rect m3 [expr {$x-0.15}] [expr {$yLoc-0.15}] [expr {$x+0.15}] [expr {$y+0.2}]
    sq via2 $x $yLoc 0.1
    lreach $net $x
}
proc lreach {net x} {
    global lmin lmax
    if {![info exists lmin($net)] || $x < $lmin($net)} {set lmin($net) $x}
    if {![info exists lmax($net)] || $x > $lmax($net)} {set lmax($net) $x}
}
# Terminal of an nMOS to its track: Metal1 up from y, via1 on the track
proc ntrack {net x y} {
    global track
    rect m1 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$track($net)+0.15}]
    sq via1 $x $track($net) 0.1
    reach $net $x
}

# One transistor, left edge of its diffusion at x. pol p or n; left and right are the nets of the
# two diffusion contacts; well is the net of the pMOS's N-tap above it (its Metal1 reaches yNT).
# local 1: the gate goes to a local line instead (M7, M8); local 2: the right contact reaches the local
# line as well as its track. Returns the right edge of the diffusion.
proc mos {pol x w l left gate right {well ""} {local 0}} {
    global gcon dext yPB yNB yNT yTap0 yLoc
    set len [expr {$l + 2*$dext}]
    set xc  [expr {$x + $dext + $l/2.0}]
    set xl  [expr {$x + 0.15}]
    set xr  [expr {$x + $len - 0.15}]
    if {$pol eq "p"} {
        set yb $yPB; set diff hvpdiff; set dc hvpdc
        set yg [expr {$yb - 0.22}]
        rect $diff $x $yb [expr {$x+$len}] [expr {$yb+$w}]
        rect poly [expr {$xc-$l/2.0}] [expr {$yg-0.15}] [expr {$xc+$l/2.0}] [expr {$yb+$w+0.18}]
    } else {
        set yb $yNB; set diff hvndiff; set dc hvndc
        set yg [expr {$yb + $w + 0.22}]
        rect $diff $x $yb [expr {$x+$len}] [expr {$yb+$w}]
        rect poly [expr {$xc-$l/2.0}] [expr {$yb-0.18}] [expr {$xc+$l/2.0}] [expr {$yg+0.15}]
    }
    # diffusion contacts with their Metal1
    foreach xt [list $xl $xr] {
        rect $dc [expr {$xt-0.08}] [expr {$yb+0.07}] [expr {$xt+0.08}] [expr {$yb+$w-0.07}]
        rect m1 [expr {$xt-0.13}] [expr {$yb+0.07}] [expr {$xt+0.13}] [expr {$yb+$w-0.07}]
    }
    # poly contact in the middle of the gate
    sq pc $xc $yg 0.08
    sq m1 $xc $yg 0.15
    if {$pol eq "p"} {
        if {$local == 1} {plocal $gate $xc $yg} else {ptrack $gate $xc $yg}
        foreach {xt net} [list $xl $left $xr $right] {
            if {$net eq $well} {
                rect m1 [expr {$xt-0.13}] [expr {$yb+0.07}] [expr {$xt+0.13}] [expr {$yNT+0.25}]
            } else {
                ptrack $net $xt [expr {$yb+0.27}]
            }
        }
        if {$local == 2} {
            sq via2 $xr $yLoc 0.1
            lreach $right $xr
        }
    } else {
        ntrack $gate $xc $yg
        foreach {xt net} [list $xl $left $xr $right] {
            if {$net eq "avss"} {
                rect m1 [expr {$xt-0.13}] [expr {$yTap0+0.25}] [expr {$xt+0.13}] [expr {$yb+$w-0.07}]
            } else {
                ntrack $net $xt [expr {$yb+0.07}]
            }
        }
    }
    return [expr {$x + $len}]
}

# N-well from x1 to x2 (diffusion edges) with its N-tap strip and Metal1 on it
proc nwell_tap {x1 x2} {
    global yPB yNT
    rect nwell [expr {$x1-0.62}] [expr {$yPB-0.62}] [expr {$x2+0.62}] [expr {$yNT+0.5+0.62}]
    rect hvnsd $x1 $yNT $x2 [expr {$yNT+0.5}]
    rect hvnsc [expr {$x1+0.17}] [expr {$yNT+0.17}] [expr {$x2-0.17}] [expr {$yNT+0.33}]
    rect m1 $x1 $yNT $x2 [expr {$yNT+0.5}]
}

# ---------------------------------------------------------------- pMOS row
# {W L left gate right}; left and right mirrored on the right of the axis
set x 0.0
set x0 $x
foreach d {
    {2 4 tail ib avdd}
    {2 4 ib ib avdd}
    {2 4 avdd ib tail}
    {2 1 avdd clk latch_tail}
    {2 1 decide_p decide_n stack_p}
    {1.2 1 stack_p preamp_p latch_tail 1}
} {
    lassign $d w l a g b loc
    if {$loc eq ""} {set loc 0}
    set x [expr {[mos p $x $w $l $a $g $b avdd $loc] + $gap}]
}
set xL2 [expr {$x - $gap}]
nwell_tap $x0 $xL2

# preamp well on avdd: dummy A B B A dummy, 4u/1u units, sources on the left, each to the tail track
set x [expr {$xL2 + 2.0}]
set xP1 $x
# The drains of the first A and the second B also reach the local lines of M7's and M8's gates, so
# that those gates need no stubs beside their drains' down to the channel: drawn at first with such
# stubs, preamp_p met stack_p over a longer run than preamp_n met stack_n (0.73 against 0.62 fF),
# a 0.5 mV offset in the extraction.
foreach {g dr loc} {tail tail 0 inp preamp_p 2 inn preamp_n 0 inn preamp_n 2 inp preamp_p 0 tail tail 0} {
    set x [expr {[mos p $x 4 1 tail $g $dr avdd $loc] + $gap}]
}
set xP2 [expr {$x - $gap}]
nwell_tap $xP1 $xP2
set axis [expr {($xP1 + $xP2)/2.0}]

set x [expr {$xP2 + 2.0}]
set xR1 $x
foreach d {
    {1.2 1 latch_tail preamp_n stack_n 1}
    {2 1 stack_n decide_p decide_n}
    {2 1 latch_tail clk avdd}
    {4 1 avdd decide_p set_n}
    {1.2 1 avdd set_n state}
    {1.2 1 state state_n avdd}
    {4 1 avdd decide_n reset_n}
    {1.2 1 avdd reset_n state_n}
    {1.2 1 state_n state avdd}
    {2 1 avdd state_n out}
    {0.5 1 avdd set_n done_p}
    {0.5 1 avdd reset_n done_n}
} {
    lassign $d w l a g b loc
    if {$loc eq ""} {set loc 0}
    set x [expr {[mos p $x $w $l $a $g $b avdd $loc] + $gap}]
}
set xR2 [expr {$x - $gap}]
nwell_tap $xR1 $xR2

# avdd rail over the three wells, joined to their N-tap Metal1
rect m1 $x0 $yNT $xL2 $yRail
rect m1 $xP1 $yNT $xP2 $yRail
rect m1 $xR1 $yNT $xR2 $yRail
rect m1 $x0 $yRail $xR2 [expr {$yRail+0.6}]

# ---------------------------------------------------------------- nMOS row
# reset switches, latch pair and loads mirrored about the preamp's axis
set left {
    {1 1 avss clk decide_p}
    {2 1 avss decide_n decide_p}
    {1 1 avss clk stack_p}
    {0.5 1 preamp_n done_p preamp_p}
    {0.3 5 avss preamp_p preamp_p}
    {0.3 7 avss preamp_n preamp_p}
}
set half 0.0
foreach d $left {lassign $d w l; set half [expr {$half + $l + 2*$dext + $gap}]}
set x [expr {$axis - $half + $gap/2.0}]
set xN1 $x
foreach d $left {
    lassign $d w l a g b
    set x [expr {[mos n $x $w $l $a $g $b] + $gap}]
}
foreach d {
    {0.3 7 preamp_n preamp_p avss}
    {0.3 5 preamp_n preamp_n avss}
    {0.5 1 preamp_n done_n preamp_p}
    {1 1 stack_n clk avss}
    {2 1 decide_n decide_p avss}
    {1 1 decide_n clk avss}
    {0.3 1 set_n decide_p avss}
    {1.2 1 state set_n state_stack}
    {1.2 1 state_stack state_n avss}
    {0.3 1 reset_n decide_n avss}
    {1.2 1 state_n reset_n state_n_stack}
    {1.2 1 state_n_stack state avss}
    {1 1 out state_n avss}
    {0.3 1 done_p set_n avss}
    {0.3 1 done_n reset_n avss}
} {
    lassign $d w l a g b
    set x [expr {[mos n $x $w $l $a $g $b] + $gap}]
}
set xN2 [expr {$x - $gap}]

# P-tap strip and avss rail
set xs1 [expr {min($x0, $xN1)}]
set xs2 [expr {max($xR2, $xN2)}]
rect hvpsd $xs1 $yTap0 $xs2 [expr {$yTap0+0.5}]
rect hvpsc [expr {$xs1+0.17}] [expr {$yTap0+0.17}] [expr {$xs2-0.17}] [expr {$yTap0+0.33}]
rect m1 $xs1 [expr {$yTap0-0.1}] $xs2 [expr {$yTap0+0.6}]

# local lines of preamp_p and preamp_n
foreach n {preamp_p preamp_n} {
    rect m2 [expr {$lmin($n)-0.2}] [expr {$yLoc-0.15}] [expr {$lmax($n)+0.2}] [expr {$yLoc+0.15}]
}
# ---------------------------------------------------------------- tracks and ports
# both nets of a pair run over the same length
foreach pr $pairs {
    lassign $pr a b
    set lo [expr {min($xmin($a), $xmin($b))}]
    set hi [expr {max($xmax($a), $xmax($b))}]
    foreach n $pr {set xmin($n) $lo; set xmax($n) $hi}
}
# avss shields over the whole width, joined to the avss rail by Metal1 left of the nMOS row
set xsh [expr {$xN1 - 1.0}]
set ysh 0.0
foreach n $shields {
    set xmin($n) $xsh
    set xmax($n) $xs2
    sq via1 $xsh $track($n) 0.1
    set ysh [expr {max($ysh, $track($n))}]
}
rect m1 [expr {$xsh-0.15}] $yTap0 [expr {$xsh+0.15}] [expr {$ysh+0.15}]
foreach n $nets {
    rect m2 [expr {$xmin($n)-0.2}] [expr {$track($n)-0.15}] [expr {$xmax($n)+0.2}] [expr {$track($n)+0.15}]
}
# signal ports on their tracks, at the left end
foreach n {inp inn clk out ib} {
    set xl [expr {$xmin($n)-0.2}]
    box [um $xl] [um [expr {$track($n)-0.15}]] [um [expr {$xl+0.3}]] [um [expr {$track($n)+0.15}]]
    label $n c m2
}
box [um $x0] [um $yRail] [um [expr {$x0+0.6}]] [um [expr {$yRail+0.6}]]
label avdd c m1
box [um $xs1] [um [expr {$yTap0-0.1}]] [um [expr {$xs1+0.6}]] [um [expr {$yTap0+0.6}]]
label avss c m1
set idx 1
foreach n {avdd avss inp inn clk out ib} {
    select clear
    findlabel $n
    port make $idx
    incr idx
}

select top cell
drc on
drc check
drc catchup
catch {puts "magic drc count: [drc list count total]"}
gds write comparator.gds
quit -noprompt
