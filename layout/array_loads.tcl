# array column and array row from the drawn bitcell, for the wire loads of spice/column.spice and spice/array.spice

units internal
snap internal
drc off
set here [file dirname [file normalize [info script]]]
file mkdir build/layout
cd build/layout
source [file join $here bitcell.tcl]

proc cell_y {row y} {
    if {$row % 2 == 0} { return [expr {$row * $::H + $y}] }
    return [expr {($row + 1) * $::H - $y}]
}

# column: 16 rows, odd rows mirrored, bl and blb over all of them, each wordline its own net
cellname create array_column
load array_column
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        getcell bitcell child 0 0 parent 0 [u [expr {$row * $H}]]
    } else {
        getcell bitcell v child 0 0 parent 0 [u [expr {($row + 1) * $H}]]
    }
    set yw [cell_y $row $ywl]
    sq m1 0.25 $yw 0.15
    lab wl$row m1 0.25 $yw 1
}
set top [expr {16 * $H}]
r m2 [expr {$c0 - 0.13}] 0 [expr {$c0 + 0.13}] $top
r m2 [expr {$c4 - 0.13}] 0 [expr {$c4 + 0.13}] $top
r m2 [expr {$c2 - 0.13}] 0 [expr {$c2 + 0.13}] $top

# the VDD rails of the row pairs joined beside the column
for {set pair 0} {$pair < 8} {incr pair} {
    set y [expr {(2 * $pair + 1) * $H}]
    r m1 -0.55 [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
    via1 -0.4 $y
}
r m2 -0.53 $H -0.27 [expr {15 * $H}]

lab bl m2 $c0 [expr {$top / 2}] 1
lab blb m2 $c4 [expr {$top / 2}] 1
lab VSS m2 $c2 [expr {$top / 2}] 1
lab VDD m2 -0.4 [expr {$top / 2}] 1
save array_column
gds write array_column.gds

# row: 16 cells side by side on one wordline strap of Metal1, each with its own bitlines
cellname create array_row
load array_row
for {set col 0} {$col < 16} {incr col} {
    set x [expr {$col * $W}]
    getcell bitcell child 0 0 parent [u $x] 0
    r m2 [expr {$x + $c0 - 0.13}] 0 [expr {$x + $c0 + 0.13}] $H
    r m2 [expr {$x + $c4 - 0.13}] 0 [expr {$x + $c4 + 0.13}] $H
    lab bl$col m2 [expr {$x + $c0}] [expr {$H / 2}] 1
    lab blb$col m2 [expr {$x + $c4}] [expr {$H / 2}] 1
}
set right [expr {16 * $W}]
r m1 0.1 [expr {$ywl - 0.115}] [expr {$right - $W + 0.4}] [expr {$ywl + 0.115}]

# the ground lines of the cells joined on Metal3, away from the wordline
for {set col 0} {$col < 16} {incr col} { via2 [expr {$col * $W + $c2}] [expr {$H / 2}] }
r m3 0 [expr {$H / 2 - 0.15}] $right [expr {$H / 2 + 0.15}]
r m1 0 [expr {$H - 0.15}] $right [expr {$H + 0.15}]
lab wl m1 0.25 $ywl 1
lab VDD m1 0.3 $H 1
lab VSS m3 [expr {$right / 2}] [expr {$H / 2}] 1
save array_row
gds write array_row.gds
quit -noprompt
