# replica core: two 8-row replica bitlines, INV1 and the SAE driver

units internal
snap internal
drc off
file mkdir build/layout
cd build/layout

proc u {x} { return [expr {round($x * 200)}] }

proc r {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc sq {layer x y half} { r $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc lab {name layer x y {port 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    if {$port} { port make }
}

# via1 and via2 with 0.05 um of metal around the cut
proc via1 {x y} { sq m1 $x $y 0.15; sq m2 $x $y 0.15; sq via1 $x $y 0.1 }
proc via2 {x y} { sq m2 $x $y 0.15; sq m3 $x $y 0.15; sq via2 $x $y 0.1 }
proc via12 {x y} { via1 $x $y; via2 $x $y; sq m2 $x $y 0.19 }

# bitcell geometry, shared with the straps of the parent
set W 3.75
set H 3.25
set c0 0.6
set g1 0.885
set c1 1.17
set g2 1.455
set c2 1.875
set g3 2.295
set c3 2.58
set g4 2.865
set c4 3.15
set yn 1.05
set yp 2.55
set ya 1.55
set yb 2.05
set ywl 0.465

# bitcell
cellname rename (UNNAMED) bitcell
load bitcell

# nmos diffusion: pass gates 0.20, pull-downs 0.30
foreach c [list $c0 $c1 $c3 $c4] { r ndiff [expr {$c - 0.15}] [expr {$yn - 0.15}] [expr {$c + 0.15}] [expr {$yn + 0.15}] }
r ndiff [expr {$c1 - 0.15}] [expr {$yn - 0.15}] [expr {$c3 + 0.15}] [expr {$yn + 0.15}]
r ndiff $c0 [expr {$yn - 0.1}] $c1 [expr {$yn + 0.1}]
r ndiff $c3 [expr {$yn - 0.1}] $c4 [expr {$yn + 0.1}]

# pmos diffusion: pull-ups 0.15
foreach c [list $c1 $c2 $c3] { r pdiff [expr {$c - 0.15}] [expr {$yp - 0.15}] [expr {$c + 0.15}] [expr {$yp + 0.15}] }
r pdiff $c1 [expr {$yp - 0.075}] $c3 [expr {$yp + 0.075}]
r nwell [expr {$c1 - 0.46}] [expr {$yp - 0.51}] [expr {$c3 + 0.46}] [expr {$H + 0.4}]

# gates, wordline bar and the cross-coupling stubs
foreach g [list $g1 $g4] { r poly [expr {$g - 0.065}] [expr {$ywl - 0.065}] [expr {$g + 0.065}] [expr {$yn + 0.33}] }
foreach g [list $g2 $g3] { r poly [expr {$g - 0.065}] [expr {$yn - 0.33}] [expr {$g + 0.065}] [expr {$yp + 0.33}] }
r poly 0.1 [expr {$ywl - 0.065}] [expr {$g4 + 0.065}] [expr {$ywl + 0.065}]
sq poly 0.25 $ywl 0.15
sq pc 0.25 $ywl 0.08
r poly [expr {$g2 - 0.065}] [expr {$yb - 0.15}] [expr {$c2 + 0.15}] [expr {$yb + 0.15}]
r poly [expr {$c2 - 0.15}] [expr {$ya - 0.15}] [expr {$g3 + 0.065}] [expr {$ya + 0.15}]
sq pc $c2 $ya 0.08
sq pc $c2 $yb 0.08

# contacts
foreach c [list $c0 $c1 $c2 $c3 $c4] { sq ndc $c $yn 0.08 }
foreach c [list $c1 $c2 $c3] { sq pdc $c $yp 0.08 }

# taps: substrate on the lower edge, well on the upper edge (shared with the mirrored neighbour)
r psd [expr {$c2 - 0.5}] -0.15 [expr {$c2 + 0.5}] 0.15
sq psc $c2 0 0.08
r nsd [expr {$c2 - 0.25}] [expr {$H - 0.15}] [expr {$c2 + 0.25}] [expr {$H + 0.15}]
sq nsc $c2 $H 0.08

# metal1: storage nodes, cross-coupling, rails
r m1 [expr {$c1 - 0.13}] [expr {$yn - 0.13}] [expr {$c1 + 0.13}] [expr {$yp + 0.13}]
r m1 [expr {$c3 - 0.13}] [expr {$yn - 0.13}] [expr {$c3 + 0.13}] [expr {$yp + 0.13}]
r m1 [expr {$c1 - 0.13}] [expr {$ya - 0.13}] [expr {$c2 + 0.13}] [expr {$ya + 0.13}]
r m1 [expr {$c2 - 0.13}] [expr {$yb - 0.13}] [expr {$c3 + 0.13}] [expr {$yb + 0.13}]
r m1 [expr {$c2 - 0.13}] [expr {$yp - 0.13}] [expr {$c2 + 0.13}] $H
r m1 0 [expr {$H - 0.15}] $W [expr {$H + 0.15}]
r m1 0.1 [expr {$ywl - 0.15}] 0.4 [expr {$ywl + 0.15}]
sq m1 $c2 0 0.15

# bitline, ground and blb contacts up to metal2
foreach c [list $c0 $c2 $c4] { via1 $c $yn }
via1 $c2 0
r m2 [expr {$c0 - 0.13}] [expr {$yn - 0.3}] [expr {$c0 + 0.13}] [expr {$yn + 0.3}]
r m2 [expr {$c2 - 0.13}] -0.15 [expr {$c2 + 0.13}] $H
r m2 [expr {$c4 - 0.13}] -0.15 [expr {$c4 + 0.13}] [expr {$H + 0.15}]

lab bl m2 $c0 [expr {$yn + 0.22}]
lab blb m2 $c4 [expr {$yn + 0.5}]
lab wl m1 0.12 $ywl
lab q m1 $c1 [expr {($yn + $yp) / 2}]
lab qb m1 $c3 [expr {($yn + $yp) / 2}]
lab VDD m1 0.3 $H
lab VSS m2 $c2 [expr {$H / 2}]
save bitcell

# inverter stages of the periphery: contact pitch 0.57 um, nmos from yb + 0.6,
# one poly bar and the output line at ym between the nmos and pmos rows
set pitch 0.57

proc diffusion {type x0 npos wf ybot} {
    # returns the centre line of the strip
    set h [expr {max($wf, 0.3)}]
    set yc [expr {$ybot + $h / 2.0}]
    set xl [expr {$x0 + ($npos - 1) * $::pitch}]
    if {$wf >= 0.3} {
        r $type [expr {$x0 - 0.15}] $ybot [expr {$xl + 0.15}] [expr {$ybot + $wf}]
    } else {
        r $type $x0 [expr {$yc - $wf / 2.0}] $xl [expr {$yc + $wf / 2.0}]
        for {set j 0} {$j < $npos} {incr j} {
            set x [expr {$x0 + $j * $::pitch}]
            r $type [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] [expr {$ybot + 0.3}]
        }
    }
    set ctype [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
    for {set j 0} {$j < $npos} {incr j} {
        set x [expr {$x0 + $j * $::pitch}]
        if {$wf >= 0.3} {
            r $ctype [expr {$x - 0.08}] [expr {$ybot + 0.07}] [expr {$x + 0.08}] [expr {$ybot + $wf - 0.07}]
            r m1 [expr {$x - 0.13}] [expr {$ybot + 0.02}] [expr {$x + 0.13}] [expr {$ybot + $wf - 0.02}]
        } else {
            sq $ctype $x $yc 0.08
            sq m1 $x $yc 0.13
        }
    }
    return $yc
}

# one inverter (or a lone pmos with wn = 0): finger width w/nf, source at even positions
proc stage {x0 yb ym ytop wn nfn wp nfp} {
    set npos [expr {max($nfn, $nfp) + 1}]
    set xl [expr {$x0 + ($npos - 1) * $::pitch}]
    set ydn [expr {$yb + 0.6}]
    set ydp [expr {$ym + 0.4}]
    set hp [expr {max($wp / $nfp, 0.3)}]
    if {$nfn > 0} {
        set hn [expr {max($wn / $nfn, 0.3)}]
        diffusion ndiff $x0 [expr {$nfn + 1}] [expr {$wn / $nfn}] $ydn
    }
    diffusion pdiff $x0 [expr {$nfp + 1}] [expr {$wp / $nfp}] $ydp

    # gates and the poly bar with the input contact on the left
    for {set j 0} {$j < $nfp} {incr j} {
        set g [expr {$x0 + ($j + 0.5) * $::pitch}]
        set bottom [expr {$j < $nfn ? $ydn - 0.18 : $ym}]
        r poly [expr {$g - 0.065}] $bottom [expr {$g + 0.065}] [expr {$ydp + $hp + 0.18}]
    }
    set xg [expr {$x0 - 0.5}]
    r poly [expr {$xg - 0.15}] [expr {$ym - 0.15}] [expr {$x0 + ($nfp - 0.5) * $::pitch + 0.065}] [expr {$ym + 0.15}]
    sq pc $xg $ym 0.08
    sq m1 $xg $ym 0.13

    # sources to the rails, drains to the output line
    for {set j 0} {$j < $npos} {incr j} {
        set x [expr {$x0 + $j * $::pitch}]
        if {$j % 2 == 0} {
            if {$j <= $nfn} { r m1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] [expr {$ydn + 0.1}] }
            if {$j <= $nfp} { r m1 [expr {$x - 0.13}] [expr {$ydp + 0.1}] [expr {$x + 0.13}] $ytop }
        } else {
            set bottom [expr {$j <= $nfn ? $ydn + 0.1 : $ym - 0.13}]
            r m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$ydp + 0.2}]
        }
    }
    r m1 [expr {$x0 + $::pitch - 0.13}] [expr {$ym - 0.13}] [expr {$x0 + (2 * (($npos - 2) / 2) + 1) * $::pitch + 0.13}] [expr {$ym + 0.13}]
    return [list $xg [expr {$x0 + $::pitch}] $xl]
}

# rails, taps and well of a block of stages from x1 to x2
proc block {x1 x2 yb ym ytop} {
    r m1 $x1 [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
    r psd [expr {$x1 + 0.2}] [expr {$yb - 0.15}] [expr {$x2 - 0.2}] [expr {$yb + 0.15}]
    r psc [expr {$x1 + 0.3}] [expr {$yb - 0.08}] [expr {$x2 - 0.3}] [expr {$yb + 0.08}]
    r m1 $x1 [expr {$ytop - 0.2}] $x2 [expr {$ytop + 0.2}]
    r nsd [expr {$x1 + 0.3}] [expr {$ytop - 0.15}] [expr {$x2 - 0.3}] [expr {$ytop + 0.15}]
    r nsc [expr {$x1 + 0.4}] [expr {$ytop - 0.08}] [expr {$x2 - 0.4}] [expr {$ytop + 0.08}]
    r nwell $x1 [expr {$ym + 0.09}] $x2 [expr {$ytop + 0.45}]
}

cellname create replica_core
load replica_core

# column: rows 0-7 are rbl1, rows 8-15 rbl2, odd rows mirrored. The replica cell is the second row of
# each half, so that it has the same dummy rows on both sides in both halves.
proc cell_y {row y} {
    if {$row % 2 == 0} { return [expr {$row * $::H + $y}] }
    return [expr {($row + 1) * $::H - $y}]
}

set xvss -0.4
set xrwl -1.25
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [u [expr {$row * $H}]]
    } else {
        getcell bitcell v child 0 0 parent 0 [u [expr {($row + 1) * $H}]]
    }

    # qb and blb to VDD
    set yq [cell_y $row $yp]
    set yr [cell_y $row $H]
    via1 $c3 $yq
    via1 $c3 $yr
    r m2 [expr {$c3 - 0.13}] [expr {min($yq, $yr)}] [expr {$c3 + 0.13}] [expr {max($yq, $yr)}]
    via1 $c4 $yr

    # wordline to ground, or to rwl on the replica rows
    set yw [cell_y $row $ywl]
    if {$row % 8 == 1} {
        r m1 [expr {$xrwl - 0.15}] [expr {$yw - 0.15}] 0.4 [expr {$yw + 0.15}]
        via1 $xrwl $yw
    } else {
        r m1 [expr {$xvss - 0.15}] [expr {$yw - 0.15}] 0.4 [expr {$yw + 0.15}]
        via1 $xvss $yw
    }
}
set top [expr {16 * $H}]
set mid [expr {8 * $H}]

# replica bitlines, split between rows 7 and 8
r m2 [expr {$c0 - 0.13}] [expr {$yn - 0.3}] [expr {$c0 + 0.13}] [expr {$mid - $yn + 0.3}]
r m2 [expr {$c0 - 0.13}] [expr {$mid + $yn - 0.3}] [expr {$c0 + 0.13}] [expr {$top - $yn + 0.3}]

# ground line beside the column for the dummy wordlines
r m2 [expr {$xvss - 0.13}] -0.95 [expr {$xvss + 0.13}] [expr {$top + 0.95}]

# periphery blocks left of the column
set xp -14.6
set xs -15.4
set x1 -15.7

# block A: precharge of rbl1
set ybA 0.3
set ymA [expr {$ybA + 1.0}]
set ytA [expr {$ymA + 0.4 + 0.5 + 0.6}]
set pA [stage -5.7 $ybA $ymA $ytA 0 0 0.5 1]
block $x1 -2.2 $ybA $ymA $ytA

# block B: precharge of rbl2, then INV1
set ybB 23.6
set ymB [expr {$ybB + 0.6 + 0.3 + 0.4}]
set ytB [expr {$ymB + 0.4 + 0.45 + 0.6}]
set pB [stage -5.7 $ybB $ymB $ytB 0 0 0.5 1]
set iB [stage -3.4 $ybB $ymB $ytB 0.15 1 0.45 1]
block $x1 -2.2 $ybB $ymB $ytB

# block C: SAE driver
set ybC 44.3
set ymC [expr {$ybC + 0.6 + 2.5 + 0.4}]
set ytC [expr {$ymC + 0.4 + 2.5 + 0.6}]
set x0 -13.0
set stages {}
foreach {wn nfn wp nfp} {0.15 1 0.45 1  0.3 1 0.6 1  0.75 1 1.5 1  2.0 1 4.0 2  5.0 2 10.0 4} {
    set s [stage $x0 $ybC $ymC $ytC $wn $nfn $wp $nfp]
    lappend stages $s
    set x0 [expr {[lindex $s 2] + 1.0}]
}
block $x1 -2.2 $ybC $ymC $ytC

# stage outputs on to the next input
for {set i 0} {$i < 4} {incr i} {
    set out [lindex $stages $i 1]
    set next [lindex $stages [expr {$i + 1}] 0]
    r m1 [expr {$out - 0.13}] [expr {$ymC - 0.13}] [expr {$next + 0.13}] [expr {$ymC + 0.13}]
}

# supplies of the periphery
foreach {yb yt} [list $ybA $ytA $ybB $ytB $ybC $ytC] {
    via1 $xs $yb
    via1 $xp $yt
}
r m2 [expr {$xp - 0.13}] [expr {$ytA - 0.15}] [expr {$xp + 0.13}] [expr {$ytC + 0.15}]
r m2 [expr {$xs - 0.13}] -0.95 [expr {$xs + 0.13}] [expr {$top + 0.95}]

# ground straps below and above the column
foreach y [list -0.8 [expr {$top + 0.8}]] {
    r m1 [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$c2 + 0.15}] [expr {$y + 0.15}]
    via1 $xs $y
    via1 $xvss $y
    via1 $c2 $y
}
r m2 [expr {$c2 - 0.13}] -0.95 [expr {$c2 + 0.13}] 0
r m2 [expr {$c2 - 0.13}] $top [expr {$c2 + 0.13}] [expr {$top + 0.95}]

# VDD on blb
r m2 [expr {$c4 - 0.13}] $top [expr {$c4 + 0.13}] [expr {$top + 1.6}]

# rbl1: precharge drain and INV1 input
via12 [lindex $pA 1] $ymA
r m3 [lindex $pA 1] [expr {$ymA - 0.15}] [expr {$c0 + 0.15}] [expr {$ymA + 0.15}]
via2 $c0 $ymA
set xin [expr {[lindex $iB 0] - 0.4}]
r m1 $xin [expr {$ymB - 0.15}] [lindex $iB 0] [expr {$ymB + 0.15}]
via12 $xin $ymB
r m3 $xin [expr {$ymB - 0.15}] [expr {$c0 + 0.15}] [expr {$ymB + 0.15}]
via2 $c0 $ymB

# rbl2: precharge drain and SAE driver input
set yP2 [expr {$mid + $ymA}]
via1 [lindex $pB 1] $ymB
r m2 [expr {[lindex $pB 1] - 0.13}] $ymB [expr {[lindex $pB 1] + 0.13}] $yP2
via2 [lindex $pB 1] $yP2
r m3 [lindex $pB 1] [expr {$yP2 - 0.15}] [expr {$c0 + 0.15}] [expr {$yP2 + 0.15}]
via2 $c0 $yP2
set xin [expr {[lindex $stages 0 0] - 0.4}]
r m1 $xin [expr {$ymC - 0.15}] [lindex $stages 0 0] [expr {$ymC + 0.15}]
via12 $xin $ymC
r m3 $xin [expr {$ymC - 0.15}] [expr {$c0 + 0.15}] [expr {$ymC + 0.15}]
via2 $c0 $ymC

# rwl2: INV1 output to the replica row of the second half
r m1 [lindex $iB 1] [expr {$ymB - 0.13}] $xrwl [expr {$ymB + 0.13}]
via1 $xrwl $ymB
r m2 [expr {$xrwl - 0.13}] $ymB [expr {$xrwl + 0.13}] [cell_y 9 $ywl]

# rwl1: port below the first half
r m2 [expr {$xrwl - 0.13}] -1.6 [expr {$xrwl + 0.13}] [cell_y 1 $ywl]

# rpre_n: both precharge gates
set xr [expr {[lindex $pA 0] - 0.4}]
foreach y [list $ymA $ymB] {
    r m1 $xr [expr {$y - 0.15}] [lindex $pA 0] [expr {$y + 0.15}]
    via1 $xr $y
}
r m2 [expr {$xr - 0.13}] -1.6 [expr {$xr + 0.13}] $ymB

# sae: driver output up to the upper edge
set xo [expr {[lindex $stages 4 2] + 0.6}]
r m1 [lindex $stages 4 1] [expr {$ymC - 0.13}] $xo [expr {$ymC + 0.13}]
via1 $xo $ymC
r m2 [expr {$xo - 0.13}] $ymC [expr {$xo + 0.13}] [expr {$top + 1.6}]

# ports
lab rwl1 m2 $xrwl -1.4 1
lab rpre_n m2 $xr -1.4 1
lab sae m2 $xo [expr {$top + 1.4}] 1
lab VDD m2 $c4 [expr {$top + 1.4}] 1
lab VDDP m2 $xp [expr {($ytA + $ytC) / 2}] 1
lab VSS m2 $xs [expr {$top / 2}] 1

save replica_core
select top cell
drc on
drc check
drc catchup
puts "magic drc: [drc list count total]"
foreach {why boxes} [drc listall why] { foreach b $boxes { puts "$why: [lmap v $b {expr {$v * 0.005}}]" } }
gds write replica_core.gds
quit -noprompt
