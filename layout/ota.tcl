file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) ota
box values 0 0 0 0

# helpers

# generated cells take the owner's name, so that a parent that generates
# its own devices cannot pick the same cell name
proc own {name} {
    set def [instance list celldef $name]
    if {![string match ota_* $def]} {cellname rename $def ota_$name}
}

proc snap {v} {expr {round($v / 0.005) * 0.005}}

# x is drawn from the symmetry axis, which lies 28.5 from the west edge
set axis 28.5

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::axis}]
    set x2 [expr {$x2 + $::axis}]
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {x y from to} {
    for {set k $from} {$k <= $to} {incr k} {
        rect metal$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set k $from} {$k < $to} {incr k} {
        rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# devices are placed by the center of their diffusion; only the top poly
# contact is drawn, and the cell's box reaches 0.18 (poly) or 0.62 (nwell)
# below the diffusion
proc mos {name type x y w l nf} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf viagate 0 botc 0
    own $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set below [expr {$type eq "nmos" ? 0.18 : 0.62}]
    move to [snap [expr {$x + $::axis - ($x2 - $x1) / 2.0}]] [snap [expr {$y - $w / 2.0 - $below}]]
    select clear
    set ::dev($name) [list $x $y $w $l $nf]
}

# x of source/drain stripe j and of finger j
proc sx {name j} {
    lassign $::dev($name) x y w l nf
    expr {$x + ($j - $nf / 2.0) * ($l + 0.38)}
}
proc fx {name j} {expr {[sx $name $j] + ([lindex $::dev($name) 3] + 0.38) / 2.0}}

proc top {name} {
    lassign $::dev($name) x y w
    expr {$y + $w / 2.0}
}

# metal1 bar over the top poly contacts of fingers first..last
proc gate {name first last} {
    set half [expr {[lindex $::dev($name) 3] / 2.0 - 0.02}]
    set t [top $name]
    rect metal1 [expr {[fx $name $first] - $half}] [expr {$t + 0.12}] \
        [expr {[fx $name $last] + $half}] [expr {$t + 0.32}]
}

# metal1 from a gate bar up to a via stack on metal3 at y
proc stub {name x y} {
    vwire metal1 $x [expr {[top $name] + 0.2}] $y
    via $x $y 1 3
}

# dummy finger j tied to its outer stripe s
proc tie {name j s} {
    set t [top $name]
    if {$s <= $j} {
        set a [expr {[sx $name $s] - 0.15}]
        set b [expr {[fx $name $j] + 0.1}]
    } else {
        set a [expr {[fx $name $j] - 0.1}]
        set b [expr {[sx $name $s] + 0.15}]
    }
    rect metal1 $a [expr {$t - 0.3}] $b [expr {$t + 0.32}]
}

# metal3 track at height dy over a device, with via2 on the listed stripes
proc track {name dy stripes {x1 ""} {x2 ""}} {
    lassign $::dev($name) x y w l nf
    set ty [expr {$y + $dy}]
    if {$x1 eq ""} {set x1 [expr {[sx $name 0] - 0.2}]}
    if {$x2 eq ""} {set x2 [expr {[sx $name $nf] + 0.2}]}
    hwire metal3 $ty $x1 $x2
    foreach j $stripes {
        set sxj [sx $name $j]
        rect metal2 [expr {$sxj - 0.15}] [expr {$ty - 0.2}] [expr {$sxj + 0.15}] [expr {$ty + 0.2}]
        rect via2 [expr {$sxj - 0.1}] [expr {$ty - 0.1}] [expr {$sxj + 0.1}] [expr {$ty + 0.1}]
    }
}

proc tapstrip {kind x1 x2 y} {
    if {$kind eq "p"} {set diff hvpsd; set cont hvpsc} else {set diff hvnsd; set cont hvnsc}
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}

proc pin {layer name x y} {
    set x [expr {$x + $::axis}]
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc stripes {from to step} {
    set list {}
    for {set j $from} {$j <= $to} {incr j $step} {lappend list $j}
    return $list
}

# rails
set west -28.5
set east 27.5
set edge 68.6
tapstrip p [expr {$west + 0.3}] [expr {$edge - 0.3}] 0.75
tapstrip n [expr {$west + 0.8}] [expr {$edge - 0.8}] 90.05
foreach layer {metal1 metal3} {
    rect $layer $west 0 $edge 1.5
    rect $layer $west 89.3 $edge 90.8
}
rect nwell $west 55.2 $east 91.3
rect nwell $east 88.8 $edge 91.3

# sinks M9 and M10 interdigitated, one dummy finger at each end
mos sink nmos 0 8.8 13 2 14
gate sink 1 12
tie sink 0 0
tie sink 13 14
foreach {dy net} {-4.8 vss -3.2 sp -1.6 sn 0 vss 1.6 sp 3.2 sn 4.8 vss} {
    set list [dict get {vss {0 1 3 5 7 9 11 13 14} sp {2 6 10} sn {4 8 12}} $net]
    if {$net eq "vss"} {track sink $dy $list -22.5 22.5} else {track sink $dy $list}
}
foreach x {-5 5} {stub sink $x 16.3}

# nmos cascodes M7 and M8
tapstrip p [expr {$west + 0.3}] $east 18.7
foreach {name x} {m7 -11.17 m8 11.17} {
    mos $name nmos $x 25.75 12.5 2 8
    gate $name 0 7
    foreach dy {-4.4 0 4.4} {track $name $dy {0 2 4 6 8}}
    foreach dy {-2.2 2.2} {track $name $dy {1 3 5 7}}
    stub $name $x 33.0
}

# input pair ABBA with dummies, tail source halves outside
tapstrip p [expr {$west + 0.3}] $east 35.4
mos pair nmos 0 44.2 16 1 16
gate pair 0 3
gate pair 4 11
gate pair 12 15
foreach {name x} {dummy_left -13.22 dummy_right 13.22} {
    mos $name nmos $x 44.2 16 1 2
    gate $name 0 1
}
tie dummy_left 0 0
tie dummy_right 1 2
mos m0_left nmos -21.85 44.2 12 2 5
mos m0_right nmos 21.85 44.2 12 2 5
gate m0_left 1 4
tie m0_left 0 0
gate m0_right 0 3
tie m0_right 4 5
foreach dy {-3.6 3.6} {
    track pair $dy [stripes 0 16 2] [sx m0_left 0] [sx m0_right 5]
    track m0_left $dy {2 4}
    track m0_right $dy {1 3}
}
foreach dy {-1.8 1.8} {track pair $dy {1 3 13 15}}
track pair 0 {5 7 9 11}
foreach dy {-5.4 5.4} {
    track m0_left $dy {0 1 3 5} [expr {[sx m0_left 0] - 0.2}] [sx dummy_left 2]
    track dummy_left $dy {0 1 2}
    track m0_right $dy {0 2 4 5} [sx dummy_right 0] [expr {[sx m0_right 5] + 0.2}]
    track dummy_right $dy {0 1 2}
}
stub pair -8.28 52.9
stub pair 8.28 52.9
stub pair 0 53.6
stub m0_left [fx m0_left 2] 55.0
stub m0_right [fx m0_right 2] 55.0

# pmos cascodes M3 and M4
tapstrip n [expr {$west + 0.8}] [expr {$east - 0.8}] 56.0
foreach {name x} {m3 -6.5 m4 6.5} {
    mos $name pmos $x 60.8 8 1 8
    gate $name 0 7
    foreach dy {-2.4 0.8} {track $name $dy {0 2 4 6 8}}
    foreach dy {-0.8 2.4} {track $name $dy {1 3 5 7}}
    stub $name $x 65.8
}

# folding sources M5 and M6 interdigitated, one dummy finger at each end
tapstrip n [expr {$west + 0.8}] [expr {$east - 0.8}] 68.2
mos fold pmos 0 78 18 2 22
gate fold 1 20
tie fold 0 0
tie fold 21 22
foreach {dy net} {-7.2 vdd -4.8 fp -2.4 fn 0 vdd 2.4 fp 4.8 fn 7.2 vdd} {
    track fold $dy [dict get {vdd {0 1 3 5 7 9 11 13 15 17 19 21 22} fp {2 6 10 14 18} fn {4 8 12 16 20}} $net]
}
foreach x {-10 10} {stub fold $x 88.0}

# vertical metal4 between rows
proc vert {x y1 y2 taps {stacks {}}} {
    vwire metal4 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    foreach y $taps {via $x $y 3 4}
    foreach y $stacks {via $x $y 1 4}
}
# risers for fp and fn, outp and outn, sp and sn, vss, vdd
foreach side {-1 1} {
    if {$side < 0} {set list {42.4 46.0 58.4 61.6 73.2 80.4}} else {set list {44.2 58.4 61.6 75.6 82.8}}
    foreach x {3.0 4.5} {vert [expr {$side * $x}] [lindex $list 0] [lindex $list end] $list}
    foreach x {9.5 10.7} {vert [expr {$side * $x}] 23.55 63.2 {23.55 27.95 60.0 63.2}}
    if {$side < 0} {set list {5.6 10.4 21.35 25.75 30.15}} else {set list {7.2 12.0 21.35 25.75 30.15}}
    foreach x {13.0 15.5} {vert [expr {$side * $x}] [lindex $list 0] 30.15 $list}
    vert [expr {$side * 22}] 0.75 49.6 {4.0 8.8 13.6 38.8 49.6} {0.75 18.7 35.4}
    vert [expr {$side * 25}] 56.0 90.05 {70.8 78 85.2} {56.0 68.2 90.05}
    vert [expr {$side * 15}] 70.8 90.05 {70.8 78 85.2} {90.05}
}
foreach {x y} {-9.5 33.8 -10.7 33.8 9.5 34.6 10.7 34.6} {via $x $y 3 4}

# lines in the channels, run east to the bus
set bus [dict create vss 29.0 vdd 29.8 inp 30.6 inn 31.4 vbp 32.2 vbpc 33.0 vbnc 33.8 \
    ibias 34.6 ctl 35.4 outp 36.2 outn 37.0 vcm 37.8 \
    ck1 63.8 ck2 64.6 rst 65.4 ck1b 66.2 ck2b 67.0 rstb 67.8]
proc line {net y x1 x2} {
    global bus busy
    if {[dict exists $bus $net]} {
        set xb [dict get $bus $net]
        set x1 [expr {min($x1, $xb)}]
        set x2 [expr {max($x2, $xb)}]
        lappend busy($net) $y
    }
    hwire metal3 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
}
line inp 52.9 [expr {$west + 0.2}] 8.28
line inn 53.6 [expr {$west + 0.2}] 0
# a grounded line parts the inputs from ibias, which the cmfb switches kick
line vss 54.3 [expr {$west + 0.2}] $east
line outp 33.8 [expr {$west + 0.2}] $east
line outn 34.6 [expr {$west + 0.2}] $east
line ctl 16.3 -5 $east
line vbnc 33.0 -11.17 $east
line ibias 55.0 [fx m0_left 2] $east
line vbpc 65.8 -6.5 $east
line vbp 88.0 -10 $east

# bias and switch rows east of the bus

# a row of devices on a common diffusion bottom yb; each entry gives the
# device, its stripe nets and its finger (gate) nets; sources and drains
# drop in metal2 to lines below, gates rise in metal1 to lines above
proc row {type yb devices lines gates} {
    global span
    set top $yb
    foreach d $devices {
        lassign $d name x w l nf nets fingers
        mos $name $type $x [expr {$yb + $w / 2.0}] $w $l $nf
        set top [expr {max($top, $yb + $w)}]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $nets $j]
            set y [dict get $lines $net]
            set xj [sx $name $j]
            vwire metal2 $xj $y [expr {$yb + 0.3}] 0.2
            rect metal2 [expr {$xj - 0.15}] [expr {$y - 0.2}] [expr {$xj + 0.15}] [expr {$y + 0.2}]
            rect via2 [expr {$xj - 0.1}] [expr {$y - 0.1}] [expr {$xj + 0.1}] [expr {$y + 0.1}]
            lappend span($net,$y) $xj
        }
        for {set j 0} {$j < $nf} {incr j} {
            set net [lindex $fingers $j]
            set y [dict get $gates $net]
            gate $name $j $j
            stub $name [fx $name $j] $y
            lappend span($net,$y) [fx $name $j]
        }
    }
    return $top
}

proc draw_lines {} {
    global span
    foreach key [array names span] {
        lassign [split $key ,] net y
        line $net $y [tcl::mathfunc::min {*}$span($key)] [tcl::mathfunc::max {*}$span($key)]
    }
    array unset span
}

proc tie_rail {kind x1 x2 y} {
    global bus busy
    tapstrip $kind $x1 $x2 $y
    set net [expr {$kind eq "p" ? "vss" : "vdd"}]
    set xb [dict get $bus $net]
    hwire metal1 $y $xb $x1
    via $xb $y 1 4
    lappend busy($net) $y
}

# nmos bias: MB1 (two fingers), MB2 and MB6 share one diffusion
tie_rail p 39.0 57.2 7.2
row nmos 8.0 {
    {mb126 44.41 6 2 4 {vbp vss ibias vss vbpc} {ibias ibias ibias ibias}}
    {mb5 51.66 8.4 2 1 {vbnc rn} {vbnc}}
    {mb8 55.34 1 2 1 {rn vss} {vbnc}}
} {vss 6.4 vbp 5.6 ibias 4.8 vbpc 4.0 vbnc 3.2 rn 2.4} {ibias 17.2 vbnc 18.0}
draw_lines

# pmos bias: MB3 and MB4 share one diffusion
tie_rail n 39.0 51.0 23.6
set top [row pmos 24.4 {
    {mb34 42.03 9 2 2 {vbp vdd vbnc} {vbp vbp}}
    {mb7 46.4 5.3 1 1 {vbpc rp} {vbpc}}
    {mb9 49.58 2 2 1 {rp vdd} {vbpc}}
} {rp 19.0 vbpc 19.8 vbnc 20.6 vbp 21.4 vdd 22.2} {vbp 35.8 vbpc 36.6}]
rect nwell 38.3 22.8 51.7 [expr {$top + 0.62}]
draw_lines

# nmos switches of set A and the input reset switches; in every row the
# input lines keep clear of the switched cmfb nodes
set switch_size {0.6 0.45 3}
tie_rail p 39.0 58.6 44.6
row nmos 45.4 [list \
    [list map147 40.9 {*}$switch_size {outp aop vcm aop} {ck1 ck2 rst}] \
    [list map369 44.69 {*}$switch_size {ctl acp ibias acp} {ck1 ck2 rst}] \
    {mr1 47.65 0.6 0.45 1 {inp outp} {rst}} \
    {mr3 49.78 0.6 0.45 1 {inn outn} {rst}} \
    [list man369 52.74 {*}$switch_size {ctl acn ibias acn} {ck1 ck2 rst}] \
    [list man147 56.53 {*}$switch_size {outn aon vcm aon} {ck1 ck2 rst}] \
] {outp 37.4 outn 38.2 ctl 39.0 ibias 39.8 inp 40.6 inn 41.4 vcm 42.2 aop 43.0 aon 43.0 acp 43.8 acn 43.8} \
  {ck1 46.8 ck2 47.6 rst 48.4}
lappend span(aop,43.0) 39.2 49.7
lappend span(acp,43.8) 40.9
lappend span(aon,43.0) 60.9 62.4
lappend span(acn,43.8) 52.1
draw_lines

# nmos switches of set B, the output reset switches and MR9
tapstrip p 39.0 58.6 54.8
vwire metal1 39.0 44.6 54.8
row nmos 55.6 [list \
    [list mbp147 40.9 {*}$switch_size {outp bop vcm bop} {ck2 ck1 rst}] \
    [list mbp369 44.69 {*}$switch_size {ctl bcp ibias bcp} {ck2 ck1 rst}] \
    {mr57 47.98 2 0.45 2 {outp vcm outn} {rst rst}} \
    {mr9 50.61 1 0.45 1 {ctl ibias} {rst}} \
    [list mbn369 53.24 {*}$switch_size {ctl bcn ibias bcn} {ck2 ck1 rst}] \
    [list mbn147 57.03 {*}$switch_size {outn bon vcm bon} {ck2 ck1 rst}] \
] {vcm 49.2 outp 50.0 outn 50.8 ctl 51.6 ibias 52.4 bop 53.2 bon 53.2 bcp 54.0 bcn 54.0} \
  {ck2 58.4 ck1 59.2 rst 60.0}
lappend span(bop,53.2) 38.6 49.7
lappend span(bcp,54.0) 40.9
lappend span(bon,53.2) 60.9 63.0
lappend span(bcn,54.0) 52.1
draw_lines

# pmos switches of both sets
tie_rail n 39.0 61.0 67.2
set top [row pmos 68.0 [list \
    [list map258 40.9 1.2 0.45 3 {outp aop vcm aop} {ck1b ck2b rstb}] \
    [list mbp258 44.69 1.2 0.45 3 {outp bop vcm bop} {ck2b ck1b rstb}] \
    {mr2 47.65 1.2 0.45 1 {inp outp} {rstb}} \
    {mr68 50.2 4 0.45 2 {outp vcm outn} {rstb rstb}} \
    {mr4 52.74 1.2 0.45 1 {inn outn} {rstb}} \
    [list mbn258 55.7 1.2 0.45 3 {outn bon vcm bon} {ck2b ck1b rstb}] \
    [list man258 59.49 1.2 0.45 3 {outn aon vcm aon} {ck1b ck2b rstb}] \
] {aop 60.8 aon 60.8 bop 61.6 bon 61.6 outn 62.4 outp 63.2 inp 64.0 inn 64.8 vcm 65.6} \
  {ck1b 72.8 ck2b 73.6 rstb 74.4}]
rect nwell 38.3 66.4 61.7 [expr {$top + 0.62}]
lappend span(aop,60.8) 39.2
lappend span(aon,60.8) 62.4
lappend span(bop,61.6) 38.6
lappend span(bon,61.6) 63.0
lappend span(outp,63.2) 50.3
lappend span(outn,62.4) 61.5
lappend span(ctl,66.4) 40.3 51.5
draw_lines

# local nodes of each set between its nmos and pmos switches
foreach {x y1 y2} {39.2 43.0 60.8 62.4 43.0 60.8 38.6 53.2 61.6 63.0 53.2 61.6} {
    vwire metal4 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    via $x $y1 3 4
    via $x $y2 3 4
}

# cmfb capacitors over the switches; the top plate leaves on TopMetal1 to the
# east, the bottom plate on a Metal5 tab to the west
proc cap {name x y a ytop ybot} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $a l $a
    own $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x + $::axis - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set xt [expr {$x + $a / 2.0 + 2.6}]
    rect metal6 [expr {$x + $a / 2.0 - 0.2}] [expr {$ytop - 0.9}] [expr {$xt + 0.71}] [expr {$ytop + 0.9}]
    rect metal5 [expr {$xt - 0.41}] [expr {$ytop - 0.41}] [expr {$xt + 0.41}] [expr {$ytop + 0.41}]
    rect via5 [expr {$xt - 0.31}] [expr {$ytop - 0.31}] [expr {$xt + 0.31}] [expr {$ytop + 0.31}]
    via $xt $ytop 3 5
    set xb [expr {$x - $a / 2.0 - 1.2}]
    rect metal5 [expr {$xb - 0.4}] [expr {$ybot - 0.4}] [expr {$x - $a / 2.0}] [expr {$ybot + 0.4}]
    via $xb $ybot 3 5
}
cap ca_p 44.6 43.4 5 43.0 43.8
cap ca_n 55.8 43.4 5 43.0 43.8
cap cb_p 44.6 53.6 5 53.2 54.0
cap cb_n 55.8 53.6 5 53.2 54.0
cap cc_p 44.6 63.4 6.2 63.2 66.4
cap cc_n 55.8 63.4 6.2 62.4 66.4

# pins on the east edge and the bus
set y 76.0
foreach net {ibias vcm ck1 ck2 rst ck1b ck2b rstb} {
    line $net $y [expr {$edge - 0.2}] [expr {$edge - 0.2}]
    pin metal3 $net [expr {$edge - 0.1}] $y
    set y [expr {$y + 0.8}]
}
lappend busy(vss) 0.75
lappend busy(vdd) 90.05
via 29.0 0.75 1 4
via 29.8 90.05 1 4
foreach net [array names busy] {
    set x [dict get $bus $net]
    set list [lsort -real $busy($net)]
    vert $x [lindex $list 0] [lindex $list end] $list
}
foreach {net y} {inp 52.9 inn 53.6 outp 33.8 outn 34.6} {pin metal3 $net [expr {$west + 0.1}] $y}
pin metal3 vss 0 0.75
pin metal3 vdd 0 90.05

writeall force
gds write ota
quit -noprompt
