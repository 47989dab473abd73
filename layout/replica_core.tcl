# replica core: two 8-row replica bitlines, INV1 and the SAE driver

# design point, each value overridable from the environment
proc setting {name default} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} { return [string trim $::env($name)] }
    return $default
}

# replica cells a half, at rows 1 to k of each half
set replica_cells [setting REPLICA_CELLS 6]

# INV1, then the SAE driver stages from rbl2 to sae: P width, P fingers, N width, N fingers
set stages [setting REPLICA_STAGES {{1.2 2 0.3 1} {1.2 2 0.3 1} {1.6 2 3.2 4} {16.0 8 2.0 2}}]
set precharge_width [setting REPLICA_PRECHARGE 0.5]

proc fail {message} {
    puts stderr "replica_core.tcl: $message"
    exit 1
}
if {![string is integer -strict $replica_cells] || $replica_cells < 1 || $replica_cells > 6} {
    fail "REPLICA_CELLS must be an integer from 1 to 6, not '$replica_cells'"
}
if {[llength $stages] < 2 || [llength $stages] % 2 != 0} {
    fail "REPLICA_STAGES must hold INV1 and an odd number of driver stages"
}
foreach stage $stages {
    lassign $stage wp nfp wn nfn
    if {[llength $stage] != 4 || ![string is double -strict $wp] || ![string is double -strict $wn]
        || ![string is integer -strict $nfp] || ![string is integer -strict $nfn]
        || $nfp < 1 || $nfn < 1 || $wp / $nfp < 0.15 || $wn / $nfn < 0.15} {
        fail "bad stage '$stage' in REPLICA_STAGES (P width, P fingers, N width, N fingers; fingers of 0.15 um or more)"
    }
}

units internal
snap internal
drc off
set here [file dirname [file normalize [info script]]]
file mkdir build/layout
cd build/layout
source [file join $here bitcell.tcl]

# periphery stages: contact pitch 0.57 um, nmos from yb + 0.6, one poly bar and the
# output line at ym between the nmos and pmos rows. A stage is drawn from its first
# source x0 in direction dir (1 to the right, -1 to the left), its gate contact on
# the other side of x0.
set pitch 0.57

proc at {x0 dir j} { return [expr {$x0 + $dir * $j * $::pitch}] }

proc positions {stage} {
    lassign $stage wp nfp wn nfn
    return [expr {max($nfp, $nfn) + 1}]
}

# x from the gate contact to the last contact column
proc span {stage} { return [expr {0.5 + ([positions $stage] - 1) * $::pitch}] }

proc diffusion {type x0 dir npos wf ybot} {
    set h [expr {max($wf, 0.3)}]
    set yc [expr {$ybot + $h / 2.0}]
    set xl [at $x0 $dir [expr {$npos - 1}]]
    if {$wf >= 0.3} {
        r $type [expr {$x0 - $dir * 0.15}] $ybot [expr {$xl + $dir * 0.15}] [expr {$ybot + $wf}]
    } else {
        r $type $x0 [expr {$yc - $wf / 2.0}] $xl [expr {$yc + $wf / 2.0}]
        for {set j 0} {$j < $npos} {incr j} {
            set x [at $x0 $dir $j]
            r $type [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] [expr {$ybot + 0.3}]
        }
    }
    set ctype [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
    for {set j 0} {$j < $npos} {incr j} {
        set x [at $x0 $dir $j]
        if {$wf >= 0.3} {
            r $ctype [expr {$x - 0.08}] [expr {$ybot + 0.07}] [expr {$x + 0.08}] [expr {$ybot + $wf - 0.07}]
            r m1 [expr {$x - 0.13}] [expr {$ybot + 0.02}] [expr {$x + 0.13}] [expr {$ybot + $wf - 0.02}]
        } else {
            sq $ctype $x $yc 0.08
            sq m1 $x $yc 0.13
        }
    }
}

# one inverter, or a lone pmos with nfn = 0; sources at even positions.
# Returns the gate contact, the first drain and the last contact column.
proc stage {x0 dir yb ym ytop wp nfp wn nfn} {
    set npos [expr {max($nfn, $nfp) + 1}]
    set gates [expr {$npos - 1}]
    set ydn [expr {$yb + 0.6}]
    set ydp [expr {$ym + 0.4}]
    set hp [expr {max($wp / $nfp, 0.3)}]
    if {$nfn > 0} { diffusion ndiff $x0 $dir [expr {$nfn + 1}] [expr {$wn / $nfn}] $ydn }
    diffusion pdiff $x0 $dir [expr {$nfp + 1}] [expr {$wp / $nfp}] $ydp

    # gates and the poly bar to the input contact
    for {set j 0} {$j < $gates} {incr j} {
        set g [at $x0 $dir [expr {$j + 0.5}]]
        set bottom [expr {$j < $nfn ? $ydn - 0.18 : $ym - 0.15}]
        set top [expr {$j < $nfp ? $ydp + $hp + 0.18 : $ym + 0.15}]
        r poly [expr {$g - 0.065}] $bottom [expr {$g + 0.065}] $top
    }
    set xg [expr {$x0 - $dir * 0.5}]
    r poly [expr {$xg - $dir * 0.15}] [expr {$ym - 0.15}] [expr {[at $x0 $dir [expr {$gates - 0.5}]] + $dir * 0.065}] [expr {$ym + 0.15}]
    sq pc $xg $ym 0.08
    sq m1 $xg $ym 0.13

    # sources to the rails, drains to the output line
    set last_drain 1
    for {set j 0} {$j < $npos} {incr j} {
        set x [at $x0 $dir $j]
        if {$j % 2 == 0} {
            if {$nfn > 0 && $j <= $nfn} { r m1 [expr {$x - 0.13}] $yb [expr {$x + 0.13}] [expr {$ydn + 0.1}] }
            if {$j <= $nfp} { r m1 [expr {$x - 0.13}] [expr {$ydp + 0.1}] [expr {$x + 0.13}] $ytop }
        } else {
            set bottom [expr {$nfn > 0 && $j <= $nfn ? $ydn + 0.1 : $ym - 0.13}]
            set top [expr {$j <= $nfp ? $ydp + 0.2 : $ym + 0.13}]
            r m1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
            set last_drain $j
        }
    }
    set first [at $x0 $dir 1]
    r m1 [expr {$first - $dir * 0.13}] [expr {$ym - 0.13}] [expr {[at $x0 $dir $last_drain] + $dir * 0.13}] [expr {$ym + 0.13}]
    return [list $xg $first [at $x0 $dir [expr {$npos - 1}]]]
}

# rails, taps and well of a band of stages from x1 to x2
proc block {x1 x2 yb ym ytop} {
    r m1 $x1 [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
    r psd [expr {$x1 + 0.2}] [expr {$yb - 0.15}] [expr {$x2 - 0.2}] [expr {$yb + 0.15}]
    r psc [expr {$x1 + 0.3}] [expr {$yb - 0.08}] [expr {$x2 - 0.3}] [expr {$yb + 0.08}]
    r m1 $x1 [expr {$ytop - 0.2}] $x2 [expr {$ytop + 0.2}]
    r nsd [expr {$x1 + 0.3}] [expr {$ytop - 0.15}] [expr {$x2 - 0.3}] [expr {$ytop + 0.15}]
    r nsc [expr {$x1 + 0.4}] [expr {$ytop - 0.08}] [expr {$x2 - 0.4}] [expr {$ytop + 0.08}]
    r nwell $x1 [expr {$ym + 0.09}] $x2 [expr {$ytop + 0.45}]
}

# rows of a band from the top rail down, for the largest nmos and pmos finger heights
proc band {ytop hn hp} {
    set ym [expr {$ytop - 0.6 - $hp - 0.4}]
    return [list [expr {$ym - 0.4 - $hn - 0.6}] $ym $ytop]
}

proc heights {list} {
    set hn 0.3
    set hp 0.3
    foreach stage $list {
        lassign $stage wp nfp wn nfn
        set hn [expr {max($hn, $wn / $nfn)}]
        set hp [expr {max($hp, $wp / $nfp)}]
    }
    return [list $hn $hp]
}

cellname create replica_core
load replica_core

# column: rows 0-7 are rbl1, rows 8-15 rbl2, odd rows mirrored, replica cells at rows 1 to k of each half
proc cell_y {row y} {
    if {$row % 2 == 0} { return [expr {$row * $::H + $y}] }
    return [expr {($row + 1) * $::H - $y}]
}

proc replica_row {row} { return [expr {$row % 8 >= 1 && $row % 8 <= $::replica_cells}] }

set xvss -0.4
set xrwl -1.25
set xr -2.0
set top [expr {16 * $H}]
set mid [expr {8 * $H}]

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
    r m2 [expr {$c3 - 0.13}] $yq [expr {$c3 + 0.13}] $yr
    via1 $c4 $yr

    # wordline to ground, or to rwl on the replica rows
    set yw [cell_y $row $ywl]
    if {[replica_row $row]} {
        r m1 [expr {$xrwl - 0.15}] [expr {$yw - 0.15}] 0.4 [expr {$yw + 0.15}]
        via1 $xrwl $yw
    } else {
        r m1 [expr {$xvss - 0.15}] [expr {$yw - 0.15}] 0.4 [expr {$yw + 0.15}]
        via1 $xvss $yw
    }
}

# highest replica wordline of the first half
set ytop_rwl 0
for {set row 1} {$row <= $replica_cells} {incr row} { set ytop_rwl [expr {max($ytop_rwl, [cell_y $row $ywl])}] }

# replica bitlines, split between rows 7 and 8
r m2 [expr {$c0 - 0.13}] [expr {$yn - 0.3}] [expr {$c0 + 0.13}] [expr {$mid - $yn + 0.3}]
r m2 [expr {$c0 - 0.13}] [expr {$mid + $yn - 0.3}] [expr {$c0 + 0.13}] [expr {$top - $yn + 0.3}]

# ground line beside the column for the dummy wordlines
r m2 [expr {$xvss - 0.13}] -0.95 [expr {$xvss + 0.13}] [expr {$top + 0.95}]

# periphery bands left of the column, between the link columns xl and xright;
# every driver stage after the first is packed into bands below the band of rbl2
set input [lindex $stages 0]
set driver [lrange $stages 1 end]
set rest [lrange $driver 1 end]
set xright -2.6
set widest 0
foreach stage $rest { set widest [expr {max($widest, [span $stage])}] }
set width [expr {max(3.7, $widest + 0.9)}]

# input bands: precharge against the column, then INV1 or the first driver stage
set xgp -2.55
set x0p [expr {$xgp - 0.5}]
set xdp [expr {$x0p - $pitch}]
set x0i -4.3
lassign [heights [list $input [lindex $driver 0] [list $precharge_width 1 0.3 1]]] hn_in hp_in
set ytopB [expr {$top - 1.35}]
lassign [band $ytopB $hn_in $hp_in] ybB ymB
set ytopA [expr {$ytopB - $mid}]
set ybA [expr {$ybB - $mid}]
set ymA [expr {$ymB - $mid}]
set xinput_end [expr {$x0i - ([positions $input] - 1) * $pitch}]
set xinput_end [expr {min($xinput_end, $x0i - ([positions [lindex $driver 0]] - 1) * $pitch)}]

# driver bands: fill each in turn, widen until they fit above the middle of the column
for {set tries 0} {$tries < 20} {incr tries} {
    set xl [expr {min($xright - $width, $xinput_end - 0.6)}]
    set capacity [expr {$xright - $xl - 0.9}]
    set rows {}
    set row {}
    set used 0
    foreach stage $rest {
        set need [expr {[llength $row] ? $used + 0.5 + [span $stage] : [span $stage]}]
        if {[llength $row] && $need > $capacity} {
            lappend rows $row
            set row [list $stage]
            set used [span $stage]
        } else {
            lappend row $stage
            set used $need
        }
    }
    if {[llength $row]} { lappend rows $row }
    set geometry {}
    set ytop [expr {$ybB - 1.1}]
    foreach row $rows {
        lassign [heights $row] hn hp
        set rowsof [band $ytop $hn $hp]
        lappend geometry $rowsof
        set ytop [expr {[lindex $rowsof 0] - 1.1}]
    }
    if {[llength $rows] == 0 || [lindex $geometry end 0] - 0.2 >= $mid + 0.3} { break }
    set width [expr {$width + $pitch}]
}
if {$tries == 20} { fail "the driver stages do not fit beside the second half" }

set xp [expr {$xl - 0.6}]
set xs [expr {$xl - 1.2}]
set x1 [expr {$xs - 0.3}]
set x2 -2.3

# input bands, identical in both halves
set outputs {}
foreach yb [list $ybA $ybB] ym [list $ymA $ymB] ytop [list $ytopA $ytopB] stage [list $input [lindex $driver 0]] {
    lassign $stage wp nfp wn nfn
    stage $x0p -1 $yb $ym $ytop $precharge_width 1 0 0
    lappend outputs [stage $x0i -1 $yb $ym $ytop $wp $nfp $wn $nfn]
    block $x1 $x2 $yb $ym $ytop

    # strap from the replica bitline to the precharge drain and the stage input
    via2 $c0 $ym
    r m3 [expr {$c0 + 0.15}] [expr {$ym - 0.15}] $xdp [expr {$ym + 0.15}]
    via12 $xdp $ym
    r m1 $xdp [expr {$ym - 0.15}] [lindex $outputs end 0] [expr {$ym + 0.15}]

    # precharge gate to rpre_n
    r m1 $xgp [expr {$ym - 0.15}] $xr [expr {$ym + 0.15}]
    via1 $xr $ym
}

# rwl2: INV1 output up past its band, over to the rwl line and up to the replica rows of the second half.
# It rises beyond the end of INV1, as the output of the first driver stage leaves it, to keep it off the INV1 gates.
set xo [expr {$xinput_end - 0.55}]
set yrwl2 [expr {$mid - 0.45}]
r m1 [lindex $outputs 0 1] [expr {$ymA - 0.13}] $xo [expr {$ymA + 0.13}]
via1 $xo $ymA
r m2 [expr {$xo - 0.13}] $ymA [expr {$xo + 0.13}] $yrwl2
via2 $xo $yrwl2
r m3 $xo [expr {$yrwl2 - 0.15}] $xrwl [expr {$yrwl2 + 0.15}]
via2 $xrwl $yrwl2
r m2 [expr {$xrwl - 0.13}] $yrwl2 [expr {$xrwl + 0.13}] [expr {$ytop_rwl + $mid}]

# driver bands, alternating direction so that each output links to the next input on the same side
set node [lindex $outputs 1 1]
set yfrom $ymB
set side -1
set rails [list $ybA $ytopA $ybB $ytopB]
foreach row $rows rowsof $geometry {
    lassign $rowsof yb ym ytop
    set dir [expr {-$side}]
    set xlink [expr {$side < 0 ? $xl : $xright}]

    # link from the previous output
    r m1 $node [expr {$yfrom - 0.13}] $xlink [expr {$yfrom + 0.13}]
    via1 $xlink $yfrom
    r m2 [expr {$xlink - 0.13}] $ym [expr {$xlink + 0.13}] $yfrom
    via1 $xlink $ym
    set x0 [expr {$xlink + $dir * 0.9}]
    r m1 $xlink [expr {$ym - 0.15}] [expr {$xlink + $dir * 0.4}] [expr {$ym + 0.15}]

    set previous {}
    foreach stage $row {
        lassign $stage wp nfp wn nfn
        set s [stage $x0 $dir $yb $ym $ytop $wp $nfp $wn $nfn]
        if {[llength $previous]} {
            r m1 [lindex $previous 1] [expr {$ym - 0.13}] [lindex $s 0] [expr {$ym + 0.13}]
        }
        set previous $s
        set x0 [expr {[lindex $s 2] + $dir * 1.0}]
    }
    block $x1 $x2 $yb $ym $ytop
    lappend rails $yb $ytop
    set node [lindex $previous 1]
    set yfrom $ym
    set side [expr {-$side}]
}

# sae: last output to a stub on the link column of its side
set xsae [expr {$side < 0 ? $xl : $xright}]
r m1 $node [expr {$yfrom - 0.13}] $xsae [expr {$yfrom + 0.13}]
via1 $xsae $yfrom
r m2 [expr {$xsae - 0.13}] [expr {$yfrom - 1.0}] [expr {$xsae + 0.13}] $yfrom

# supplies of the periphery
foreach {yb ytop} $rails {
    via1 $xs $yb
    via1 $xp $ytop
}
r m2 [expr {$xp - 0.13}] [expr {$ytopA - 0.15}] [expr {$xp + 0.13}] [expr {$ytopB + 0.15}]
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

# rwl1 from below, rpre_n along the whole height so that both straps cross it alike
r m2 [expr {$xrwl - 0.13}] -1.6 [expr {$xrwl + 0.13}] $ytop_rwl
r m2 [expr {$xr - 0.13}] -1.6 [expr {$xr + 0.13}] [expr {$top + 0.95}]

# ports
lab rwl1 m2 $xrwl -1.4 1
lab rpre_n m2 $xr -1.4 1
lab sae m2 $xsae [expr {$yfrom - 0.8}] 1
lab VDD m2 $c4 [expr {$top + 1.4}] 1
lab VDDP m2 $xp [expr {($ytopA + $ytopB) / 2}] 1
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
