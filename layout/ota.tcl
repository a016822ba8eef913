# ----------------------------------------------------------------------------
# ota.tcl: Magic layout of the two-stage Miller OTA
# ----------------------------------------------------------------------------

set otaRoot [file normalize [file join [file dirname [info script]] ..]]

namespace eval ota {
    variable root $::otaRoot
    variable magdir [file join $::otaRoot build layout mag]
    variable dev        ;# device -> {model nets params}
    variable geo        ;# kit cell -> contacts, gate strap, bounding box
    variable drops {}   ;# {net row x y}: one terminal's way down to its track
    variable rows       ;# row -> x0 x1 wells starts
    variable track      ;# zone,net -> y
    variable trunkx     ;# net -> x of its Metal5 trunks
    variable stubs {}   ;# {net x y}: a capacitor plate's way to its trunk
    variable lines {}   ;# {net layer x y}: a line along the centre line to its trunk
    variable avoid {}   ;# {x track net} drops of the P row in the shared zone
    variable zoneOf     ;# row -> zone, where two rows share one
    variable band {}    ;# {y0 y1} of every row's devices
    variable taken {}   ;# heights of capacitor stubs
    variable pinY       ;# heights of the left-edge output pins
    variable level      ;# heights fixed by the floorplan
    variable target ""  ;# origin wanted for the next item of an aligned row
    variable origin 0   ;# origin of the last item placed

    # capacitor and output nets of the CMFB, kept apart from switch controls,
    # in their track order
    variable cmfbNets {VCM OUTP STA RTA RBA VC RBB RTB VCB STB OUTN}
    # gate lines of the CMFB switches, first the one nearest its row
    variable nGates {S R PRE ACT TIE}
    variable pGates {SB RB PREB ACTB RDY}
    # Single-finger devices drawn as parallel fingers.  None are: the CMFB sink
    # diode XD0 folded into 4 um fingers shifted its mirror ratio to M7 enough
    # to move VC by 0.1 V and take the CMFB phase margin from 68 to 43 deg.
    variable fold [dict create]
    # source and drain stubs of a single-finger device
    variable stub 0.5
}

# ---------------------------------------------------------------- drawing helpers

proc ota::g {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }

proc ota::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

# one via centred on x y; its pads are long along dir (h or v), which keeps
# every pad above the minimum metal area
proc ota::via {n x y {dir v} {updir ""}} {
    if {$updir eq ""} { set updir $dir }
    foreach layer [list [lindex {- metal1 metal2 metal3 metal4} $n] [lindex {- metal2 metal3 metal4 metal5} $n]] \
            d [list $dir $updir] {
        set a [expr {$d eq "v" ? 0.13 : 0.26}]
        set b [expr {$d eq "v" ? 0.28 : 0.14}]
        rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 to Metal5 with via arrays, where a supply track meets its trunk
proc ota::powerStack {x y} {
    foreach layer {metal3 metal4 metal5} {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    }
    foreach layer {via3 via4} {
        rect $layer [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    }
}

proc ota::stack {from to x y {dir v}} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y $dir }
}

proc ota::hwire {layer x0 x1 y {w 0.3}} {
    rect $layer [expr {min($x0,$x1) - $w/2}] [expr {$y - $w/2}] [expr {max($x0,$x1) + $w/2}] [expr {$y + $w/2}]
}

proc ota::vwire {layer x y0 y1 {w 0.3}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y0,$y1) - $w/2}] [expr {$x + $w/2}] [expr {max($y0,$y1) + $w/2}]
}

proc ota::pin {name layer x y} {
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------- schematic

proc ota::spice2um {v} {
    regsub {u$} $v {} v
    return $v
}

proc ota::readSchematic {} {
    variable root
    variable dev
    set f [open [file join $root cells ota.spice]]
    foreach line [split [read $f] \n] {
        if {![regexp {^X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set params [dict create ng 1]
        set nets {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> k v]} {
                dict set params $k [spice2um $v]
            } elseif {[regexp {^(sg13_|cap_|rppd|cparasitic)} $word]} {
                set model $word
            } else {
                lappend nets $word
            }
        }
        if {$model eq "cparasitic"} continue
        set dev($name) [list $model $nets $params]
    }
    close $f
}

# ---------------------------------------------------------------- kit cells

proc ota::magRects {cell} {
    variable magdir
    set f [open [file join $magdir $cell.mag]]
    set text [read $f]
    close $f
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    set layer ""
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend out [list $layer [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        }
    }
    return $out
}

# Generate a kit cell and return its geometry: contact columns, gate strap,
# bounding box.
proc ota::kitCell {gen args} {
    variable geo
    set cell [magic::gencell_makecell sg13g2::$gen {*}$args]
    if {[info exists geo($cell)]} { return $cell }
    variable magdir
    file mkdir $magdir
    load $cell
    save [file join $magdir $cell]
    load ota
    set cx {}
    set cy0 1e9; set cy1 -1e9; set gy0 1e9; set gy1 -1e9; set gx {}
    set bx0 1e9; set by0 1e9; set bx1 -1e9; set by1 -1e9
    foreach r [magRects $cell] {
        lassign $r layer x0 y0 x1 y1
        if {$layer eq "checkpaint"} continue
        set bx0 [expr {min($bx0,$x0)}]; set by0 [expr {min($by0,$y0)}]
        set bx1 [expr {max($bx1,$x1)}]; set by1 [expr {max($by1,$y1)}]
        if {$layer in {ndiffc pdiffc}} {
            lappend cx [expr {($x0 + $x1) / 2.0}]
            set cy0 [expr {min($cy0,$y0)}]; set cy1 [expr {max($cy1,$y1)}]
        }
        if {$layer eq "polycont"} {
            lappend gx [expr {($x0 + $x1) / 2.0}]
            set gy0 [expr {min($gy0,$y0)}]; set gy1 [expr {max($gy1,$y1)}]
        }
    }
    set geo($cell) [dict create cx [lsort -real -unique $cx] cy0 $cy0 cy1 $cy1 \
        gx [lsort -real -unique $gx] gy0 $gy0 gy1 $gy1 bbox [list $bx0 $by0 $bx1 $by1]]
    return $cell
}

proc ota::mosCell {model wf l nf} {
    return [kitCell $model w $wf l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 \
        viasrc 100 viadrn 100 guard 0]
}

# place a cell with its origin at x y, flipped about the x axis when f is -1
proc ota::place {cell x y f name} {
    load ota
    box values 0 0 0 0
    if {$f < 0} {
        getcell $cell child 0 0 parent [g $x] [g $y] v
    } else {
        getcell $cell child 0 0 parent [g $x] [g $y]
    }
    identify $name
}

# ---------------------------------------------------------------- transistors

# cell, finger count and drop offsets {dx net} of one MOS
proc ota::plan {name {nets ""}} {
    variable dev
    variable geo
    variable fold
    variable stub
    lassign $dev([regsub {_[0-9]+$} $name {}]) model devnets params
    if {$nets eq ""} { set nets $devnets }
    set ng [dict get $params ng]
    set parts [expr {[regexp {_[0-9]+$} $name] && $ng > 1 ? 2 : 1}]
    set base [regsub {_[0-9]+$} $name {}]
    set k [expr {[dict exists $fold $base] ? [dict get $fold $base] : 1}]
    set nf [expr {$k * $ng / $parts}]
    set wf [expr {[dict get $params w] / ($k * $ng)}]
    set cell [mosCell $model $wf [dict get $params l] $nf]
    set gm $geo($cell)
    set cx [dict get $gm cx]
    set gx [dict get $gm gx]
    set gi [expr {$nf == 1 ? 0 : $nf / 2 - 1}]
    lassign $nets nd ngate ns
    if {$nf == 1} {
        set rel [list [list [expr {[lindex $cx 0] - $stub}] $nd] [list [expr {[lindex $cx 1] + $stub}] $ns] \
            [list [lindex $gx 0] $ngate]]
    } elseif {$nf == 2} {
        set rel [list [list [expr {[lindex $cx 0] - 0.55}] $nd] [list [expr {[lindex $cx end] + 0.55}] $ns] \
            [list [lindex $gx $gi] $ngate]]
    } else {
        set rel [list [list [lindex $cx 0] $nd] [list [lindex $cx end-1] $ns] [list [lindex $gx $gi] $ngate]]
    }
    set ext [expr {$nf == 1 ? $stub : ($nf == 2 ? 0.55 : 0)}]
    return [dict create cell $cell nf $nf gi $gi rel $rel nets $nets ext $ext]
}

# Draw one MOS from x with its diffusion's gate-side edge at edge (f = 1:
# gate above), record its drops and return its right end.
proc ota::mos {name x edge f row {nets ""}} {
    variable drops
    variable geo
    variable stub
    set p [plan $name $nets]
    dict with p {}
    set gm $geo($cell)
    lassign [dict get $gm bbox] bx0 by0 bx1 by1
    set cx [dict get $gm cx]
    set gx [dict get $gm gx]
    lassign $nets nd ngate ns
    set ox [expr {$x - $bx0 + $ext}]
    if {$ota::target ne ""} { set ox [expr {max($ox, $ota::target)}] }
    while {![clear $ox $rel]} { set ox [expr {$ox + 0.1}] }
    set ota::origin $ox
    if {$edge eq "centre"} {
        set oy [expr {-$f * ([dict get $gm cy0] + [dict get $gm cy1]) / 2.0}]
    } else {
        set oy [expr {$edge - $f * [dict get $gm cy1]}]
    }
    place $cell $ox $oy $f $name
    set mid [expr {$oy + $f * ([dict get $gm cy0] + [dict get $gm cy1]) / 2.0}]
    set xs {}
    foreach c $cx { lappend xs [expr {$ox + $c}] }

    if {$nf == 1} {
        lassign $xs xd xsrc
        if {[dict get $gm cy1] - [dict get $gm cy0] < 0.7} {
            set ylo [expr {$oy + $f * [dict get $gm cy1]}]
            set yfar [expr {$oy + $f * ([dict get $gm cy0] - 0.3)}]
            foreach xc $xs {
                rect metal1 [expr {$xc - 0.13}] $ylo [expr {$xc + 0.13}] $yfar
                rect metal2 [expr {$xc - 0.13}] $ylo [expr {$xc + 0.13}] $yfar
            }
        }
        via 2 $xd $mid
        hwire metal3 [expr {$xd - $stub}] $xd $mid
        via 2 $xsrc $mid
        hwire metal3 $xsrc [expr {$xsrc + $stub}] $mid
        lappend drops [list $nd $row [expr {$xd - $stub}] $mid]
        lappend drops [list $ns $row [expr {$xsrc + $stub}] $mid]
    } else {
        set w [expr {[dict get $gm cy1] - [dict get $gm cy0]}]
        set yd [expr {$mid + $f * $w / 4.0}]
        set ys [expr {$mid - $f * $w / 4.0}]
        set i 0
        foreach xc $xs {
            via 2 $xc [expr {$i % 2 ? $ys : $yd}]
            incr i
        }
        # the drops sit at the bars' ends; a two-finger device has them
        # outside its contacts, clear of its gate
        set xdd [expr {$ox + [lindex $rel 0 0]}]
        set xss [expr {$ox + [lindex $rel 1 0]}]
        set bw [expr {$w >= 4 ? 0.8 : 0.3}]
        hwire metal3 [expr {min($xdd, [lindex $xs 0])}] [lindex $xs end] $yd \
            [expr {[slot $nd] > 0.5 ? $bw : 0.3}]
        hwire metal3 [lindex $xs 1] [expr {max($xss, [lindex $xs end-1])}] $ys \
            [expr {[slot $ns] > 0.5 ? $bw : 0.3}]
        lappend drops [list $nd $row $xdd $yd]
        lappend drops [list $ns $row $xss $ys]

        # supply terminals drop from every contact clear of the gate drop
        set xgate [expr {$ox + [lindex $rel 2 0]}]
        if {$nf > 2} {
            set i 0
            foreach xc $xs {
                set net [expr {$i % 2 ? $ns : $nd}]
                set yb [expr {$i % 2 ? $ys : $yd}]
                if {[slot $net] > 0.5 && abs($xc - $xgate) > 0.7 && abs($xc - $xdd) > 0.1 \
                        && abs($xc - $xss) > 0.1} {
                    lappend drops [list $net $row $xc $yb]
                }
                incr i
            }
        }
    }

    # gate: M1 stub away from the diffusion, then a stack up to M3
    set xg [expr {$ox + [lindex $gx $gi]}]
    set gs [expr {$oy + $f * ([dict get $gm gy0] + [dict get $gm gy1]) / 2.0}]
    set gp [expr {$oy + $f * ([dict get $gm gy1] + 0.55)}]
    rect metal1 [expr {$xg - 0.15}] $gs [expr {$xg + 0.15}] [expr {$gp + $f * 0.25}]
    stack 1 3 $xg $gp
    lappend drops [list $ngate $row $xg $gp]

    return [expr {$ox + $bx1 + $ext}]
}

# True when no drop {dx net} at ox + dx of the N row crosses a drop
# {x track net} of the P row above it: the two meet only where the N drop's
# track lies above the P drop's.
proc ota::clear {ox rel} {
    variable avoid
    variable track
    foreach r $rel {
        lassign $r dx net
        if {![info exists track(L,$net)]} continue
        set t $track(L,$net)
        foreach a $avoid {
            lassign $a ax at anet
            if {$anet ne $net && abs($ox + $dx - $ax) < 0.65 && $t > $at - 0.05} { return 0 }
        }
    }
    return 1
}

# substrate or well tie: a column of contacts, with its drop point on the
# gate side
proc ota::tap {kind net x edge f row h} {
    variable drops
    if {$ota::target ne ""} { set x [expr {max($x, $ota::target)}] }
    while {![clear $x [list [list 0.3 $net]]]} { set x [expr {$x + 0.1}] }
    set ota::origin $x
    set y0 $edge
    set y1 [expr {$edge - $f * $h}]
    if {$kind eq "n"} {
        rect ntap [expr {$x - 0.07}] [expr {min($y0,$y1) - 0.07}] [expr {$x + 0.67}] [expr {max($y0,$y1) + 0.07}]
        rect ntapc $x [expr {min($y0,$y1)}] [expr {$x + 0.6}] [expr {max($y0,$y1)}]
    } else {
        rect ptap [expr {$x - 0.07}] [expr {min($y0,$y1) - 0.07}] [expr {$x + 0.67}] [expr {max($y0,$y1) + 0.07}]
        rect ptapc $x [expr {min($y0,$y1)}] [expr {$x + 0.6}] [expr {max($y0,$y1)}]
    }
    rect metal1 [expr {$x - 0.05}] [expr {min($y0,$y1) - 0.05}] [expr {$x + 0.65}] [expr {max($y0,$y1) + 0.05}]
    set yp [expr {$edge - $f * 0.3}]
    stack 1 3 [expr {$x + 0.3}] $yp
    lappend drops [list $net $row [expr {$x + 0.3}] $yp]
    return [expr {$x + 0.6}]
}

# ---------------------------------------------------------------- rows

# A row is a list of items placed left to right from x0: a device name,
# {dev NAME F} to set the gate side of one device in the centre row,
# {tap n|p NET}, {gap UM}, {well NET} and {wellend} around an N-well
# section, {res NAME}.
# A row aligned to another starts each item no left of that row's item.
proc ota::row {name x0 edge f items {h 0} {align {}}} {
    variable rows
    variable dev
    set x $x0
    set starts {}
    set wells {}
    foreach item $items {
        set kind [lindex $item 0]
        set ota::target ""
        if {$kind ni {gap well wellend}} {
            set i [llength $starts]
            if {$i < [llength $align]} { set ota::target [lindex $align $i] }
        }
        switch -- $kind {
            gap  { set x [expr {$x + [lindex $item 1]}] }
            well    { set wellnet [lindex $item 1]; set wellx $x }
            res     { set x [expr {[res [lindex $item 1] $x $edge $f $name] + 0.6}] }
            wellend { lappend wells [list $wellnet $wellx [expr {$x - 0.6}]] }
            tap  {
                set th [expr {$h > 0 ? $h : 1.0}]
                if {$edge ne "centre"} { set th [expr {$th + 1.54}] }
                set te [expr {$edge eq "centre" ? $th / 2.0 : $edge}]
                set x [tap [lindex $item 1] [lindex $item 2] $x $te \
                    [expr {$edge eq "centre" ? 1 : $f}] [expr {$edge eq "centre" ? "${name}u" : $name}] $th]
                lappend starts $ota::origin
                set x [expr {$x + 0.6}]
            }
            default {
                set d $item
                set df $f
                if {$kind eq "dev"} { lassign $item - d df }
                set rname [expr {$edge eq "centre" ? ($df > 0 ? "${name}u" : "${name}d") : $name}]
                set x [mos $d $x $edge $df $rname]
                set x [expr {$x + 0.6}]
                lappend starts $ota::origin
            }
        }
    }
    dict set rows($name) x0 $x0
    dict set rows($name) x1 $x
    dict set rows($name) wells $wells
    dict set rows($name) starts $starts
    if {$edge ne "centre"} { backStrip $x0 [expr {$x - 0.6}] $edge $f $h $wells }
    return $x
}

# Tie strip along the back of a row: N-well ties inside each well section,
# substrate ties elsewhere.  It keeps every device within the latch-up
# distance of a tie and, with the facing row's strip, guards the row.
proc ota::backStrip {xa xb edge f h wells} {
    set y0 [expr {$edge - $f * ($h + 0.8)}]
    set y1 [expr {$edge - $f * ($h + 1.54)}]
    set ya [expr {min($y0,$y1)}]
    set yb [expr {max($y0,$y1)}]
    set pieces {}
    set x $xa
    foreach well $wells {
        lassign $well net wa wb
        if {$wa - 1.1 - $x > 1.0} { lappend pieces [list p $x [expr {$wa - 1.1}]] }
        lappend pieces [list n [expr {$wa - 0.3}] [expr {$wb + 0.3}]]
        set x [expr {$wb + 1.1}]
    }
    if {$xb - $x > 1.0} { lappend pieces [list p $x $xb] }
    foreach piece $pieces {
        lassign $piece kind x0 x1
        rect ${kind}tap $x0 $ya $x1 $yb
        rect ${kind}tapc [expr {$x0 + 0.07}] [expr {$ya + 0.07}] [expr {$x1 - 0.07}] [expr {$yb - 0.07}]
        rect metal1 [expr {$x0 + 0.02}] [expr {$ya + 0.02}] [expr {$x1 - 0.02}] [expr {$yb - 0.02}]
    }
}

# N-well sections of a row, each covering y0..y1
proc ota::wells {name y0 y1} {
    variable rows
    foreach well [dict get $rows($name) wells] {
        lassign $well net xa xb
        rect nwell [expr {$xa - 0.7}] $y0 [expr {$xb + 0.7}] $y1
    }
}

# nets a row brings to its zone, in item order; side picks one gate side of a
# centred row
proc ota::itemNets {items {side 0}} {
    variable dev
    set nets {}
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind in {gap well wellend}} continue
        if {$kind eq "res"} {
            foreach net [lrange [resNets [lindex $item 1]] 0 1] { if {$net ni $nets} { lappend nets $net } }
            continue
        }
        if {$side != 0} {
            set df [expr {$kind eq "dev" ? [lindex $item 2] : 1}]
            if {$df != $side} continue
        }
        if {$kind eq "tap"} {
            set n [list [lindex $item 2]]
        } else {
            set d [lindex $item [expr {$kind eq "dev" ? 1 : 0}]]
            set n [lrange [lindex $dev([regsub {_[0-9]+$} $d {}]) 1] 0 2]
        }
        foreach net $n { if {$net ni $nets} { lappend nets $net } }
    }
    return $nets
}

# ---------------------------------------------------------------- routing

# nets of first, then the rest of nets
proc ota::lead {first nets} {
    return [concat $first [lsearch -all -inline -not -regexp $nets "^([join $first |])\$"]]
}

# Supply tracks are 0.6 um wide and take two slots; the others 0.2 um, one.
proc ota::slot {net} { return [expr {$net in {VSS VDDI VDDA} ? 1.0 : 0.5}] }

proc ota::zoneHeight {nets} {
    set h 0
    foreach net $nets { set h [expr {$h + [slot $net]}] }
    return $h
}

proc ota::zoneTracks {row y0 dir nets} {
    variable track
    set y 0.0
    foreach net $nets {
        set track($row,$net) [expr {$y0 + $dir * ($y + [slot $net] / 2.0 - 0.1)}]
        set y [expr {$y + [slot $net]}]
    }
    return [expr {$y0 + $dir * $y}]
}

# Every terminal goes down on Metal4 to its net's Metal3 track in its row's
# zone; nets in more than one zone meet on a Metal5 trunk.
proc ota::route {} {
    variable zoneOf
    variable drops
    variable track
    variable trunkx
    variable stubs
    variable lines
    array set span {}
    foreach d $drops {
        lassign $d net row x y
        if {[info exists zoneOf($row)]} { set row $zoneOf($row) }
        set ty $track($row,$net)
        vwire metal4 $x $y $ty 0.2
        via 3 $x $y
        via 3 $x $ty h
        lappend span($row,$net) $x
    }
    array set tys {}
    foreach key [array names span] {
        lassign [split $key ,] row net
        set xs [lsort -real $span($key)]
        # pads of one net that nearly touch are joined into one
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs [expr {$i - 1}]]
            set xb [lindex $xs $i]
            if {$xb - $xa < 0.8} {
                rect metal4 $xa [expr {$track($key) - 0.14}] $xb [expr {$track($key) + 0.14}]
            }
        }
        if {[info exists trunkx($net)]} {
            foreach tx $trunkx($net) {
                lappend xs $tx
                if {[slot $net] > 0.5} {
                    powerStack $tx $track($key)
                } else {
                    via 3 $tx $track($key) h v
                    via 4 $tx $track($key) v
                }
            }
            lappend tys($net) $track($key)
        }
        hwire metal3 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track($key) \
            [expr {[slot $net] > 0.5 ? 0.6 : 0.2}]
    }
    foreach s $stubs {
        lassign $s net x y
        set tx [lindex $trunkx($net) end]
        hwire metal4 $tx $x $y
        via 4 $tx $y h v
        via 4 $x $y h
        lappend tys($net) $y
    }
    foreach l $lines {
        lassign $l net layer x y
        set tx [lindex $trunkx($net) end]
        hwire metal$layer $tx $x $y
        stack $layer 5 $tx $y
        lappend tys($net) $y
    }
    return [array get tys]
}

# ---------------------------------------------------------------- stage-1 reset

# XX1N and XX1P lie across the centre line, turned so that drain (X1A) faces
# up and source (X1B) down, and X1A and X1B reach them as mirror images on
# TopMetal1 from the Miller capacitors' top plates.  S, SB and the well's
# VDDA come along the centre line itself, stacked on Metal4, Metal3 and
# Metal2, so both sides see the same edges.  xm is the x of the TopMetal1
# drops, the top plates' TopMetal1 is joined from xc, and xring is the
# centre of the guard ring's right side.
proc ota::resetSwitches {xm xc xring} {
    variable dev
    variable geo
    variable stubs
    variable lines
    set yl 2.2
    set xn [expr {$xm - 2.0}]
    set xp [expr {$xm + 2.0}]

    foreach name {XX1N XX1P} x [list $xn $xp] {
        lassign $dev($name) model nets params
        set cell [mosCell $model [dict get $params w] [dict get $params l] 1]
        set gm $geo($cell)
        load ota
        box values 0 0 0 0
        getcell $cell child 0 0 parent [g $x] 0um 90
        identify $name

        # drain and source rows, at y = -x of the cell's contact columns
        lassign [dict get $gm cx] cd cs
        foreach c [list $cd $cs] sign {1 -1} {
            set yc [expr {-$c}]
            via 2 [expr {$x - 0.1}] $yc h
            vwire metal3 [expr {$x - 0.1}] [expr {$sign * 0.4}] [expr {$sign * $yl}] 0.26
        }

        # gate: Metal1 along the centre line, out of the poly contact
        set xg [expr {$x + ([dict get $gm gy0] + [dict get $gm gy1]) / 2.0}]
        set gp [expr {$x + [dict get $gm gy1] + 0.55}]
        rect metal1 $xg -0.15 [expr {$gp + 0.25}] 0.15
        set gate [lindex $nets 1]
        if {$model eq "sg13_lv_nmos"} {
            stack 1 4 $gp 0 h
            lappend lines [list $gate 4 $gp 0]
        } else {
            stack 1 3 $gp 0 h
            lappend lines [list $gate 3 $gp 0]

            # well tie beyond the gate, the well widened to take it
            set xt [expr {$gp + 0.8}]
            rect ntap [expr {$xt - 0.07}] -0.57 [expr {$xt + 0.67}] 0.57
            rect ntapc $xt -0.5 [expr {$xt + 0.6}] 0.5
            rect metal1 [expr {$xt - 0.05}] -0.55 [expr {$xt + 0.65}] 0.55
            via 1 [expr {$xt + 0.3}] 0
            lappend lines [list [lindex $nets 3] 2 [expr {$xt + 0.3}] 0]
            # Keep the well over 2.28 um high: a narrower well with a tie
            # in it is read back as a pnpMPA.
            lassign [dict get $gm bbox] bx0 by0 bx1 by1
            rect nwell [expr {$x + $by0}] -1.4 [expr {$xt + 1.1}] 1.4

            # substrate tie for XX1N, on Metal1 to the guard ring
            set xs [expr {$xt + 1.8}]
            rect ptap [expr {$xs - 0.07}] -0.57 [expr {$xs + 0.67}] 0.57
            rect ptapc $xs -0.5 [expr {$xs + 0.6}] 0.5
            rect metal1 [expr {$xs - 0.05}] -0.55 [expr {$xs + 0.65}] 0.55
            hwire metal1 [expr {$xs + 0.3}] $xring 0
        }
    }

    # X1A above and X1B below: a Metal3 bar over both drains, then up to
    # TopMetal1 and along it to the top plate
    foreach net {X1A X1B} sign {1 -1} {
        set yt ""
        foreach s $stubs { if {[lindex $s 0] eq $net} { set yt [lindex $s 2] } }
        set y [expr {$sign * $yl}]
        hwire metal3 [expr {$xn - 0.1}] [expr {$xp - 0.1}] $y 0.3
        stack 3 5 $xm $y
        set yv [expr {$sign * ($yl + 0.7)}]
        rect metal5 [expr {$xm - 0.31}] $y [expr {$xm + 0.31}] [expr {$yv + $sign * 0.31}]
        rect via5 [expr {$xm - 0.31}] [expr {$yv - 0.31}] [expr {$xm + 0.31}] [expr {$yv + 0.31}]
        rect metal6 [expr {$xm - 0.82}] [expr {$yv - $sign * 0.82}] [expr {$xm + 0.82}] $yt
        rect metal6 $xc [expr {$yt - 0.9}] [expr {$xm + 0.82}] [expr {$yt + 0.9}]
    }
}

# ---------------------------------------------------------------- passives

# MIM capacitor centred on x y.  Both plates leave on the right on Metal5,
# the top plate first on TopMetal1 and down through TopVia1, at heights yt
# and yb, and run to xz, the edge of the trunk zone.
proc ota::mim {name x y yt yb xz} {
    variable dev
    variable stubs
    lassign $dev($name) model nets params
    lassign $nets top bottom
    set w [dict get $params w]
    set l [dict get $params l]
    set cell [kitCell cap_cmim w $w l $l wmax 75 lmax 75]
    place $cell $x $y 1 $name
    set hw [expr {$w / 2.0 + 0.6}]

    # bottom plate
    rect metal5 [expr {$x + $hw - 0.1}] [expr {$yb - 0.25}] $xz [expr {$yb + 0.25}]
    lappend stubs [list $bottom $xz $yb]

    # top plate
    set xv [expr {$x + $hw + 1.5}]
    rect metal6 [expr {$x + $w / 2.0 - 1.5}] [expr {$yt - 0.9}] [expr {$xv + 0.63}] [expr {$yt + 0.9}]
    rect via5 [expr {$xv - 0.31}] [expr {$yt - 0.31}] [expr {$xv + 0.31}] [expr {$yt + 0.31}]
    rect metal5 [expr {$xv - 0.31}] [expr {$yt - 0.31}] [expr {$xv + 0.31}] [expr {$yt + 0.31}]
    rect metal5 $xv [expr {$yt - 0.25}] $xz [expr {$yt + 0.25}]
    lappend stubs [list $top $xz $yt]
    return [expr {$x + $hw}]
}

# rppd resistor lying along its row; both ends drop to the row's zone and
# the body sits on the substrate (VSS)
proc ota::res {name x edge f row} {
    variable drops
    variable geo
    lassign [resNets $name] a b l w
    set cell [kitCell rppd w $w l $l bar 0 guard 0]
    set gm $geo($cell)
    lassign [dict get $gm bbox] bx0 by0 bx1 by1
    set t [expr {[dict get $gm gy1] - 0.08}]
    set x [expr {$x + 0.3}]
    while {![clear [expr {$x + $by1}] [list [list -$t $a] [list $t $b]]]} { set x [expr {$x + 0.1}] }
    set ox [expr {$x + $by1}]
    set oy [expr {$edge - $f * $bx1}]
    load ota
    box values 0 0 0 0
    getcell $cell child 0 0 parent [g $ox] [g $oy] 90
    identify $name
    foreach net [list $a $b] xx [list [expr {$ox - $t}] [expr {$ox + $t}]] {
        stack 2 3 $xx $oy
        lappend drops [list $net $row $xx $oy]
    }
    return [expr {$ox - $by0}]
}

# nets, length and width of one resistor
proc ota::resNets {name} {
    variable dev
    lassign $dev($name) model nets params
    lassign $nets a b
    return [list $a $b [dict get $params l] [dict get $params w]]
}

# ---------------------------------------------------------------- output

# Write the GDS with the resistors' marking layers (layout/mark_resistors.py).
proc ota::writeGds {cell path} {
    variable root
    load $cell
    gds write $path
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $root layout mark_resistors.py] $path
}

# ---------------------------------------------------------------- floorplan

proc ota::maxWidth {items} {
    variable dev
    set wmax 1.0
    foreach item $items {
        set d [lindex $item [expr {[lindex $item 0] eq "dev" ? 1 : 0}]]
        set d [regsub {_[0-9]+$} $d {}]
        if {![info exists dev($d)]} continue
        set p [lindex $dev($d) 2]
        set k [expr {[dict exists $ota::fold $d] ? [dict get $ota::fold $d] : 1}]
        set wmax [expr {max($wmax, [dict get $p w] / [dict get $p ng] / $k)}]
    }
    return $wmax
}

proc ota::floorplan {C PA PB NA NB BN LP LN} {
    variable dev
    variable rows
    variable track
    variable drops
    variable avoid
    variable zoneOf
    variable band {}

    set x0 4.5

    # centre row and its two zones
    set hC [expr {[maxWidth $C] / 2.0}]
    set nC [expr {max([zoneHeight [itemNets $C 1]], [zoneHeight [itemNets $C -1]])}]
    set nP [expr {max([zoneHeight [itemNets $PA]], [zoneHeight [itemNets $PB]])}]
    set nN [expr {max([zoneHeight [itemNets $NA]], [zoneHeight [itemNets $NB]])}]
    set wP [expr {max([maxWidth $PA], [maxWidth $PB])}]
    set wN [expr {max([maxWidth $NA], [maxWidth $NB])}]
    # summing nodes on the first tracks, next to the pair's gates
    zoneTracks Cu [expr {$hC + 1.5}] 1 [lead {INP FA TAIL} [itemNets $C 1]]
    zoneTracks Cd [expr {-$hC - 1.5}] -1 [lead {INN FB TAIL} [itemNets $C -1]]
    set cu [expr {$hC + 1.5 + $nC}]

    # stage rows, mirrored about y = 0
    set ePA [expr {$cu + 0.4 + $nP + 1.5}]
    zoneTracks PA [expr {$ePA - 1.5}] -1 [itemNets $PA]
    zoneTracks PB [expr {-$ePA + 1.5}] 1 [itemNets $PB]
    set eNA [expr {$ePA + $wP + 3.9 + $wN}]
    # VSS last, over the guard ring
    zoneTracks NA [expr {$eNA + 1.5}] 1 [concat [lsearch -all -inline -not -exact [itemNets $NA] VSS] VSS]
    zoneTracks NB [expr {-$eNA - 1.5}] -1 [concat [lsearch -all -inline -not -exact [itemNets $NB] VSS] VSS]
    set naEnd [expr {$eNA + 1.5 + $nN}]
    set ota::level [dict create cu $cu naEnd $naEnd hC $hC]
    set ota::pinY(NA) [expr {$eNA - $wN / 2.0}]

    # top: bias and clamps facing the stage, then the supply header
    set wBN [maxWidth $BN]
    set eBN [expr {$naEnd + 0.4 + [zoneHeight [itemNets $BN]] + 1.5}]
    zoneTracks BN [expr {$eBN - 1.5}] -1 [itemNets $BN]
    set top [expr {$eBN + $wBN + 2.0}]

    # bottom: switch logic, P over N around one shared zone
    set wLP [maxWidth $LP]
    set wLN [maxWidth $LN]
    set eLP [expr {-$naEnd - 2.4 - $wLP}]
    set zoneOf(LP) L
    set zoneOf(LN) L
    set order [sharedOrder $LP $LN]
    set lEnd [zoneTracks L [expr {$eLP - 1.5}] -1 $order]
    set eLN [expr {$lEnd - 1.5}]
    set bottom [expr {$eLN - $wLN - 2.0}]

    # place; the logic N row follows the P row item by item and keeps its
    # drops clear of the P row's
    set xr 0
    foreach {name edge f items w} [list C centre 1 $C [expr {2 * $hC}] PA $ePA -1 $PA $wP \
            PB -$ePA 1 $PB $wP NA $eNA 1 $NA $wN NB -$eNA -1 $NB $wN BN $eBN -1 $BN $wBN \
            LP $eLP -1 $LP $wLP LN $eLN 1 $LN $wLN] {
        set edge [expr {$edge eq "centre" ? "centre" : double($edge)}]
        set avoid {}
        set align {}
        if {$name eq "LN"} {
            foreach d $drops {
                lassign $d net r x
                if {$r eq "LP"} { lappend avoid [list $x $track(L,$net) $net] }
            }
            set align [dict get $rows(LP) starts]
        }
        set xe [row $name $x0 $edge $f $items $w $align]
        set xr [expr {max($xr, $xe)}]
        if {$edge eq "centre"} {
            set ya [expr {-$hC - 0.6}]
            set yb [expr {$hC + 0.6}]
        } else {
            set ya [expr {$edge - $f * 0.6}]
            set yb [expr {$edge - $f * ($w + 0.6)}]
        }
        lappend band [list [expr {min($ya,$yb) + 0.6}] [expr {max($ya,$yb) - 0.6}]]
        if {[lindex $items 0 0] eq "well"} {
            set yg [expr {$edge eq "centre" ? $ya : $edge + $f * 0.6}]
            set yw [expr {$edge eq "centre" ? $yb : $edge - $f * ($w + 1.9)}]
            wells $name [expr {min($yg,$yw)}] [expr {max($yg,$yw)}]
        }
    }
    set avoid {}
    return [list $x0 $xr $bottom $top]
}

# the nets of order that are in nets, in the order of order
proc ota::within {order nets} {
    return [lmap net $order { expr {$net in $nets ? $net : [continue]} }]
}

# Track order of the shared logic zone, top (P row) to bottom (N row).  P and
# N items are aligned one to one, so wherever a P drop and an N drop of
# different nets fall together, the N net's track must lie below the P net's.
proc ota::sharedOrder {LP LN} {
    set pn [itemNets $LP]
    set nn [itemNets $LN]
    set pi [lsearch -all -inline -not -regexp $LP {^(well|wellend|gap)}]
    set ni [lsearch -all -inline -not -regexp $LN {^(well|wellend|gap)}]
    set shared {}
    foreach net $pn { if {$net in $nn} { lappend shared $net } }
    array set below {}
    foreach net $shared { set below($net) {} }
    foreach a $pi b $ni {
        if {[lindex $a 0] eq "tap" || [lindex $b 0] eq "tap"} continue
        foreach ra [dict get [plan $a] rel] {
            foreach rb [dict get [plan $b] rel] {
                lassign $ra xa na
                lassign $rb xb nb
                if {$na ne $nb && abs($xa - $xb) < 0.65 && $na in $shared && $nb in $shared} {
                    lappend below($na) $nb
                }
            }
        }
    }
    # Kahn's order: a net goes in once every net above it is in; a cycle is
    # broken at its first net, and the N row then steps aside where needed
    set placed {}
    set left $shared
    while {[llength $left]} {
        set next ""
        foreach net $left {
            set ok 1
            foreach other $left { if {$other ne $net && $net in $below($other)} { set ok 0; break } }
            if {$ok} { set next $net; break }
        }
        if {$next eq ""} { set next [lindex $left 0] }
        lappend placed $next
        set left [lsearch -all -inline -not -exact $left $next]
    }
    # The CMFB capacitor and output nets float for part of each cycle, and
    # an edge coupled into them shifts the output common mode.  They lie in
    # the middle, the PMOS switch gates above them and the NMOS switch gates
    # below, so no gate drop of a switch crosses them, and each CMFB net's
    # P drop crosses the PMOS gate lines as its N drop crosses the NMOS ones.
    set controls {}
    set quiet {}
    set low {}
    foreach net $placed {
        if {$net in $ota::cmfbNets} {
            lappend quiet $net
        } elseif {$net in $ota::nGates} {
            lappend low $net
        } else {
            lappend controls $net
        }
    }
    # in the order of cmfbNets: driven nets at the edges, floating ones in
    # the middle
    set quiet [within $ota::cmfbNets $quiet]
    # gate lines of the CMFB switches next to their own rows, so their drops
    # run beside the CMFB nets' drops as short a way above as below
    set controls [lead [within $ota::pGates $controls] $controls]
    set nlast [within [lreverse $ota::nGates] $low]
    set low [concat [lsearch -all -inline -not -regexp $low "^([join $nlast |])\$"] $nlast]
    set order {}
    foreach net $pn { if {$net ni $nn} { lappend order $net } }
    set order [concat $order $controls - - $quiet - - $low]
    set under [lsearch -all -inline -exact $nn VSS]
    foreach net $nn { if {$net ni $pn && $net ne "VSS"} { lappend under $net } }
    return [concat $order $under]
}

# true when no drop of another net passes within 0.7 um of x at height y
proc ota::ringClear {x y} {
    variable drops
    variable track
    foreach d $drops {
        lassign $d net row dx dy
        if {[info exists ota::zoneOf($row)]} { set row $ota::zoneOf($row) }
        set ty $track($row,$net)
        if {$net ne "VSS" && abs($dx - $x) < 0.7 && $y >= min($dy,$ty) - 0.3 && $y <= max($dy,$ty) + 0.3} {
            return 0
        }
    }
    return 1
}

# first y at or near want that lies inside a device band and keeps 1 um from
# every y already taken
proc ota::freeY {want} {
    variable band
    variable taken
    set best ""
    foreach b $band {
        lassign $b y0 y1
        for {set y $y0} {$y <= $y1} {set y [expr {$y + 0.1}]} {
            set ok 1
            foreach t $taken { if {abs($t - $y) < 1.0} { set ok 0; break } }
            if {$ok && ($best eq "" || abs($y - $want) < abs($best - $want))} { set best $y }
        }
    }
    lappend taken $best
    return $best
}

proc ota::build {} {
    variable dev
    variable rows
    variable track
    variable trunkx
    variable drops
    variable stubs
    variable lines {}
    variable taken {}

    file mkdir $ota::magdir
    path search +$ota::magdir
    readSchematic
    set dev(XDUM) [list sg13_lv_pmos {TAIL TAIL TAIL TAIL} {w 8 l 0.25 ng 1}]

    cellname create ota
    load ota

    # ------------------------------------------------------------ rows
    set C [list {well TAIL} {tap n TAIL} {dev XDUM_1 1} {dev XM1A_1 1} {dev XM1B_1 -1} \
        {dev XM1B_2 -1} {dev XM1A_2 1} {dev XDUM_2 1} {tap n TAIL} {wellend} {gap 4.0} \
        {well VDDI} {tap n VDDI} {dev XM0 1} {dev XB2 -1} {tap n VDDI} {wellend}]
    # Every matched pair is split in halves and crossed over the centre line:
    # A then B above it, B then A below it at the same places.
    set PA [list {well VDDI} {tap n VDDI} XM2A_1 XM2B_1 XM3A_1 XM3B_1 XM9A_1 XM9B_1 \
        XB4 XDF XB8 {tap n VDDI} {wellend} {gap 2} {res XRZA}]
    set PB [list {well VDDI} {tap n VDDI} XM2B_2 XM2A_2 XM3B_2 XM3A_2 XM9B_2 XM9A_2 \
        XDC XCB0 XCC0 {tap n VDDI} {wellend} {gap 2} {res XRZB} {res XRCP}]
    set NA [list {tap p VSS} XM7A_1 XM7B_1 XM5A_1 XM5B_1 XM11A_1 XM11B_1 \
        XPD12 XPD2 XPD5 XPD14 XPD18 XPD20 XPD21 {tap p VSS}]
    set NB [list {tap p VSS} XM7B_2 XM7A_2 XM5B_2 XM5A_2 XM11B_2 XM11A_2 \
        XPD13 XPD3 XPD6 XPD15 XPD19 XPD22 XPD23 {tap p VSS}]
    set BN [list {well VDDA} {tap n VDDA} XHD {tap n VDDA} {wellend} {gap 4.0} \
        {well VDDI} {tap n VDDI} XB3 {tap n VDDI} {wellend} {gap 1.5} {tap p VSS} \
        XB0 XB1 XB1Q XB9 XB5 XB6 XD0 XCB1 XCB2 XCC4 XCC1 XCC2 XCC5 XCC3 \
        XPD0 XPD1 XPD4 XPD7 XPD8 XPD9 XPD10 XPD11 XPD16 XPD17 XPD24 XPD25 XPD27 XPD28 XPD29 \
        {tap p VSS}]
    set LP [list {well VDDA} {tap n VDDA} XL0 XL1 XL4 XL6 XL7 XL10 XL11 XL30 XL14 XL15 XL18 \
        XL12 XL20 XL21 XL24 XL26 XSA1P XSA2P XSB1P XSB2P XSA3P XSA4P XSB3P XSB4P XSS1P XSS2P \
        XSS3P XSS4P XSP1P XSP2P XSP3P {tap n VDDA} {wellend}]
    set LN [list {tap p VSS} XL2 XL3 XL5 XL8 XL9 XL28 XL29 XL31 XL16 XL17 XL19 XL13 XL22 \
        XL23 XL25 XL27 XSA1N XSA2N XSB1N XSB2N XSA3N XSA4N XSB3N XSB4N XSS1N XSS2N XSS3N \
        XSS4N XSP1N XSP2N XSP3N XPD26 {tap p VSS}]

    lassign [floorplan $C $PA $PB $NA $NB $BN $LP $LN] x0 xr bottom top

    # ------------------------------------------------------------ guard ring
    # substrate ring around the stage, its long sides under the VSS tracks
    # of the stage zones
    set yt $track(NA,VSS)
    set yb $track(NB,VSS)
    set xa [expr {$x0 - 1.9}]
    set xb 0
    foreach r {C PA PB NA NB} { set xb [expr {max($xb, [dict get $rows($r) x1] + 1.0)}] }
    foreach {x0r y0r x1r y1r} [list $xa [expr {$yt - 0.37}] $xb [expr {$yt + 0.37}] \
            $xa [expr {$yb - 0.37}] $xb [expr {$yb + 0.37}] \
            $xa $yb [expr {$xa + 0.74}] $yt  [expr {$xb - 0.74}] $yb $xb $yt] {
        rect ptap $x0r $y0r $x1r $y1r
        rect ptapc [expr {$x0r + 0.07}] [expr {$y0r + 0.07}] [expr {$x1r - 0.07}] [expr {$y1r - 0.07}]
        rect metal1 [expr {$x0r + 0.02}] [expr {$y0r + 0.02}] [expr {$x1r - 0.02}] [expr {$y1r - 0.02}]
    }
    for {set x [expr {$x0 + 3.0}]} {$x < $xb - 1.0} {set x [expr {$x + 9.0}]} {
        foreach y [list $yt $yb] {
            if {[ringClear $x $y]} { stack 1 3 $x $y h }
        }
    }

    # ------------------------------------------------------------ capacitors
    # Miller capacitors over their own stage rows, clear of the input zone
    # that carries the summing nodes; CMFB pairs at the right, next to the
    # centre line.  The B side mirrors the A side.
    set xz [expr {$xr + 0.6}]
    set cu [dict get $ota::level cu]
    set hs [expr {[dict get [lindex $dev(XCSA) 2] l] / 2.0 + 0.6}]
    set hm [expr {[dict get [lindex $dev(XCCA) 2] l] / 2.0 + 0.6}]
    set ysa [expr {0.5 + $hs}]
    set yra [expr {$ysa + 2.0 * $hs + 0.8}]
    set yca [expr {$cu + 0.6 + $hm}]
    set xsmall [expr {$xr - 3.0 - $hs}]
    set xmiller [expr {$x0 + 14.0 + $hm}]
    foreach {name x y want} [list XCSA $xsmall $ysa [expr {$ysa - 4.5}] \
            XCRA $xsmall $yra [expr {$yra + 1.0}] XCCA $xmiller $yca [expr {$yca + 4.0}]] {
        set ya [freeY [expr {$want + 1.0}]]
        set yb [freeY [expr {$want - 1.0}]]
        mim $name $x $y $ya $yb $xz
        mim [string map {A B} $name] $x -$y [freeY -$ya] [freeY -$yb] $xz
    }

    # ------------------------------------------------------------ stage-1 reset
    # beside the Miller capacitors' X1 plates, on the centre line
    resetSwitches [expr {$xmiller + $hm + 3.6}] [expr {$xmiller + $hm - 2.0}] [expr {$xb - 0.37}]

    # ------------------------------------------------------------ trunks
    set zones [dict create]
    foreach d $drops {
        lassign $d net row
        if {[info exists ota::zoneOf($row)]} { set row $ota::zoneOf($row) }
        dict lappend zones $net $row
    }
    foreach s $stubs { dict lappend zones [lindex $s 0] stub }
    foreach l $lines { dict lappend zones [lindex $l 0] line }
    set left {OUTP OUTN}
    set bottomPins {VCM IBIAS P1 P2 PD RDY}
    set power {VSS VDDI VDDA}
    set right {}
    dict for {net zs} $zones {
        set n [llength [lsort -unique $zs]]
        if {$net in $left} continue
        if {$n > 1 || $net in $bottomPins || $net in $power} { lappend right $net }
    }
    # Trunks from the core outwards: logic, then bias, CMFB and signal nets,
    # with the supplies between the groups as shields.
    set logic {}
    set bias {}
    set analog {}
    foreach net [lsort $right] {
        if {$net in $power} continue
        if {$net in {P1 P2 PD RDY PRE PREB ACT ACTB R RB S SB TIE SEN P1A P2B}} {
            lappend logic $net
        } elseif {$net in $ota::cmfbNets || $net in {FA FB PA PB X1A X1B ZA ZB TAIL}} {
            lappend analog $net
        } else {
            lappend bias $net
        }
    }
    set right [concat $logic VDDA $bias VSS $analog VDDI]
    set k 0
    foreach net $left {
        set trunkx($net) [expr {1.0 + 0.8 * $k}]
        incr k
    }
    set x [expr {$xz + 1.0}]
    foreach net $right {
        if {$net in $power} { set x [expr {$x + 0.8}] }
        set trunkx($net) $x
        set x [expr {$x + ($net in $power ? 1.6 : 0.55)}]
    }
    set xmax [expr {$x + 0.5}]

    # ------------------------------------------------------------ wiring
    set tys [route]
    foreach net $left y [list $ota::pinY(NA) -$ota::pinY(NA)] {
        set i [expr {[lsearch -exact $tys $net] + 1}]
        lset tys $i [concat [lindex $tys $i] $y]
    }
    set ybot [expr {$bottom - 1.5}]
    set ytop [expr {$top + 1.5}]
    foreach {net ys} $tys {
        foreach tx $trunkx($net) {
            set y0 [tcl::mathfunc::min {*}$ys]
            set y1 [tcl::mathfunc::max {*}$ys]
            if {$net in $bottomPins || $net eq "VSS"} { set y0 [expr {$ybot + 0.3}] }
            if {$net eq "VDDA"} { set y1 [expr {$ytop - 0.3}] }
            vwire metal5 $tx $y0 $y1 [expr {$net in $power ? 1.2 : 0.3}]
        }
    }

    # supply rails
    rect metal4 0 $ybot $xmax [expr {$ybot + 1.5}]
    rect metal4 0 [expr {$ytop - 1.5}] $xmax $ytop
    foreach {net y} [list VSS [expr {$ybot + 0.75}] VDDA [expr {$ytop - 0.75}]] {
        set tx $trunkx($net)
        rect via4 [expr {$tx - 0.5}] [expr {$y - 0.5}] [expr {$tx + 0.5}] [expr {$y + 0.5}]
    }

    # ------------------------------------------------------------ pins
    pin VSS metal4 [expr {$xmax / 2.0}] [expr {$ybot + 0.75}]
    pin VDDA metal4 [expr {$xmax / 2.0}] [expr {$ytop - 0.75}]
    foreach net $bottomPins { pin $net metal5 $trunkx($net) [expr {$ybot - 0.15 + 0.3}] }
    foreach net $left y [list $ota::pinY(NA) -$ota::pinY(NA)] {
        hwire metal4 0.15 $trunkx($net) $y
        via 4 $trunkx($net) $y h
        pin $net metal4 0.3 $y
    }

    # summing nodes: their tracks run straight to the left edge
    foreach net {INP INN} zone {Cu Cd} {
        set xs {}
        foreach d $drops { if {[lindex $d 0] eq $net} { lappend xs [lindex $d 2] } }
        hwire metal3 0.15 [tcl::mathfunc::min {*}$xs] $track($zone,$net) 0.2
        pin $net metal3 0.3 $track($zone,$net)
    }
}

# ---------------------------------------------------------------- run

# Sourced by the MDAC1 assembly, the script draws the cell and leaves the GDS
# to its caller, which must write it with ota::writeGds.  Run alone, it also
# writes build/layout/ota.gds.
ota::build
if {[file normalize [lindex $::argv end]] eq [file normalize [info script]]} {
    file mkdir [file join $ota::root build layout]
    ota::writeGds ota [file join $ota::root build layout ota.gds]
    quit -noprompt
}
