proc u {x} { return [expr {round($x * 200)}] }

proc r {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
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
