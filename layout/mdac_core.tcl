# capacitor array, top row first (D dummy, F feedback unit of Cf, S sampling unit of Cs)
#
#   D D D D D D
#   D F F F F D      the columns hold the top plates a_topp, b_topn, b_topp
#   D S S S S D      and a_topn, from left to right
#   D F F F F D
#   ...              each column alternates 8 F and 7 S, so Cs and Cf share
#   D S S S S D      a centroid, and the columns run ABBA with p mirrored onto n
#   D F F F F D
#   D D D D D D

drc off
snap internal
set ports {sump sumn outp outn a_topp a_topn a_csp a_csn a_cfp a_cfn b_topp b_topn b_csp b_csn b_cfp b_cfn
    vcm ck1 ck1b ck2 ck2b rst rstb ibias vdd vss}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# port rectangles of a cell, read from its .mag (lambda is 0.01 um unless magscale says otherwise)
proc mag_ports {path} {
    set scale 0.01
    set ports [dict create]
    set file [open $path]
    foreach line [split [read $file] \n] {
        regexp {^magscale (\d+) (\d+)} $line -> numerator denominator
        if {[info exists numerator]} { set scale [expr {0.01 * $numerator / $denominator}] }
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set ports $name [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]]
        }
    }
    close $file
    return $ports
}

proc level {layer} { string index $layer end }

# via stack between two metal levels
proc stack {from to x1 y1 x2 y2} {
    for {set n [expr {min($from, $to)}]} {$n < max($from, $to)} {incr n} {
        rect via$n $x1 $y1 $x2 $y2
    }
}

load mdac_core -silent
box values 0 0 0 0

# array geometry
set pitch 9.0
set half 3.7
set columns 6
set rows 17
set top [expr {$rows * $pitch + 1.8}]
set right [expr {$columns * $pitch + 2.6}]
set left -3.4
set bottom -3.4
proc cx {c} { global pitch half; expr {$c * $pitch + $half} }
proc cy {r} { global pitch half; expr {$r * $pitch + $half} }

# column nets: set, side, bus offset of the Cf bottom plate (mirrored on the n side)
set nets {1 {a p -2.2} 2 {b n 2.2} 3 {b p -2.2} 4 {a n 2.2}}

# units
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        if {$c == 0 || $r == 0 || $c == $columns - 1 || $r == $rows - 1} {
            set name dummy_${c}_$r
        } else {
            lassign [dict get $nets $c] set side
            set name [expr {$r % 2 ? "cf" : "cs"}]_${set}${side}_$r
        }
        box position [expr {[cx $c] - $half}]um [expr {[cy $r] - $half}]um
        magic::gencell sg13g2::cap_cmim $name w 6.2 l 6.2
    }
}

# grounded metal5 mesh in the gaps and a frame around the ring
for {set c 0} {$c <= $columns} {incr c} {
    set x [expr {$c * $pitch}]
    rect m5 [expr {$x - 1.2}] $bottom [expr {$x - 0.4}] $top
}
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $pitch}]
    rect m5 $left [expr {$y - 1.2}] $right [expr {$y - 0.4}]
}
rect m5 $left $bottom -0.4 $top
rect m5 [expr {$columns * $pitch - 1.2}] $bottom $right $top
rect m5 $left $bottom $right -0.4
rect m5 $left [expr {$rows * $pitch - 1.2}] $right $top

# dummies: bottom plates tied to the mesh, top plates to a metal6 band over the frame
for {set c 0} {$c < $columns} {incr c} {
    foreach r [list 0 [expr {$rows - 1}]] {
        set dy [expr {$r ? 1 : -1}]
        rect m5 [expr {[cx $c] - 1.0}] [expr {[cy $r] + $dy * 3.6}] [expr {[cx $c] + 1.0}] [expr {[cy $r] + $dy * 4.2}]
    }
}
for {set r 1} {$r < $rows - 1} {incr r} {
    foreach c [list 0 [expr {$columns - 1}]] {
        set dx [expr {$c ? 1 : -1}]
        rect m5 [expr {[cx $c] + $dx * 3.6}] [expr {[cy $r] - 1.0}] [expr {[cx $c] + $dx * 4.2}] [expr {[cy $r] + 1.0}]
    }
}
rect m6 $left $bottom [cx 0] $top
rect m6 [cx [expr {$columns - 1}]] $bottom $right $top
rect m6 $left $bottom $right [cy 0]
rect m6 $left [cy [expr {$rows - 1}]] $right $top
foreach {x1 x2} [list [expr {$left + 0.5}] -0.9 [expr {$columns * $pitch - 0.7}] [expr {$right - 0.5}]] {
    rect via5 $x1 [expr {$bottom + 0.5}] $x2 [expr {$top - 0.5}]
}

# top plates: metal6 down each column, up to metal7 at the last active unit
# bottom plates: two metal4 buses under each column, one via stack per unit
for {set c 1} {$c < $columns - 1} {incr c} {
    lassign [dict get $nets $c] set side offset
    set x [cx $c]
    set last [cy [expr {$rows - 2}]]
    rect m6 [expr {$x - 1.5}] [cy 1] [expr {$x + 1.5}] $last
    rect via6 [expr {$x - 1.0}] [expr {$last - 1.0}] [expr {$x + 1.0}] [expr {$last + 1.0}]
    rect m7 [expr {$x - 1.5}] [expr {$last - 1.0}] [expr {$x + 1.5}] $top
    pin ${set}_top$side m7 [expr {$x - 1.5}] [expr {$top - 2.0}] [expr {$x + 1.5}] $top
    foreach bus {cf cs} dx [list $offset [expr {-$offset}]] {
        set bx [expr {$x + $dx}]
        rect m4 [expr {$bx - 0.5}] [expr {[cy 1] - 1.0}] [expr {$bx + 0.5}] $top
        pin ${set}_$bus$side m4 [expr {$bx - 0.5}] [expr {$top - 2.0}] [expr {$bx + 0.5}] $top
        for {set r [expr {$bus eq "cf" ? 1 : 2}]} {$r < $rows - 1} {incr r 2} {
            rect via4 [expr {$bx - 0.5}] [expr {[cy $r] - 0.5}] [expr {$bx + 0.5}] [expr {[cy $r] + 0.5}]
        }
    }
}
pin vss m5 $left [expr {$top - 2.0}] [expr {$left + 3.0}] $top

# ota right of the array, tops aligned, with a routing channel between them
if {![file exists build/layout/ota.mag]} {
    error "build/layout/ota.mag is missing: run layout/ota.tcl first"
}
addpath build/layout
load ota
select top cell
lassign [box values] ota_left ota_bottom ota_right ota_top
load mdac_core
set dx [expr {$right + 10.0 - $ota_left}]
set dy [expr {$top - $ota_top}]
getcell ota child 0 0 parent ${dx}um ${dy}um
identify xota
set ota [dict map {name shape} [mag_ports build/layout/ota.mag] {
    lassign $shape layer x1 y1 x2 y2
    list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}]
set ota_left [expr {$ota_left + $dx}]

# ota inputs and outputs up the channel to the top edge, parted by a grounded track.
# The higher pair takes the tracks next to the ota, so that no stub crosses a track.
set track_level [expr {1 + [tcl::mathfunc::max {*}[lmap name {inp inn outp outn} {level [lindex [dict get $ota $name] 0]}]]}]
set track_layer m$track_level
set shield_x [expr {$ota_left - 4.5}]
set pairs {{inp sump inn sumn} {outp outp outn outn}}
if {[lindex [dict get $ota inp] 2] < [lindex [dict get $ota outp] 2]} { set pairs [lreverse $pairs] }
foreach {port net} [concat {*}$pairs] offset {1.5 2.7 6.3 7.5} {
    lassign [dict get $ota $port] layer x1 y1 x2 y2
    set x [expr {$ota_left - $offset}]
    rect $layer [expr {$x - 0.3}] [expr {$y1 - 0.1}] $ota_left [expr {$y2 + 0.1}]
    stack [level $layer] $track_level [expr {$x - 0.3}] [expr {$y1 - 0.1}] [expr {$x + 0.3}] [expr {$y2 + 0.1}]
    rect $track_layer [expr {$x - 0.3}] [expr {$y1 - 0.1}] [expr {$x + 0.3}] $top
    pin $net $track_layer [expr {$x - 0.3}] [expr {$top - 2.0}] [expr {$x + 0.3}] $top
}

# ota ground rail joined to the frame and to the shield track. The wire meets the rail at the
# ota's left edge, level with its vss label, so the rail must run out to that edge.
lassign [dict get $ota vss] layer x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
rect $layer [expr {$right - 3.0}] [expr {$y - 0.6}] $ota_left [expr {$y + 0.6}]
stack [level $layer] 5 [expr {$right - 2.8}] [expr {$y - 0.6}] [expr {$right - 0.8}] [expr {$y + 0.6}]
stack [level $layer] $track_level [expr {$shield_x - 0.3}] [expr {$y - 0.6}] [expr {$shield_x + 0.3}] [expr {$y + 0.6}]
rect $track_layer [expr {$shield_x - 0.3}] [expr {$y - 0.6}] [expr {$shield_x + 0.3}] $top

# other ota ports labelled where the ota has them
foreach port {vcm ck1 ck1b ck2 ck2b rst rstb ibias vdd} {
    pin $port {*}[dict get $ota $port]
}

# output
select top cell
puts "mdac_core: [box width] x [box height]"
file mkdir build/layout
set cells [list mdac_core {*}[lsearch -all -inline [cellname list children mdac_core] cap_cmim_*]]
foreach cell $cells { cellname filepath $cell build/layout }
writeall force {*}$cells
gds write build/layout/mdac_core.gds
quit -noprompt
