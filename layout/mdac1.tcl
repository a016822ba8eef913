# ===========================================================================
# mdac1.tcl: first-stage MDAC, array and OTA assembled
# ===========================================================================
# Run as: magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc layout/mdac1.tcl

set ::mdac1_build 1

namespace eval mdac1 {
    variable here [file dirname [file normalize [info script]]]
    variable gap 12.0           ;# array right edge to OTA left edge
    variable placeholder 0
}
source [file join $mdac1::here mdac_array.tcl]

# ---------------------------------------------------------------------------
# OTA: the drawn cell, or a placeholder with the planned pins
# ---------------------------------------------------------------------------

proc mdac1::ota {} {
    variable placeholder
    variable here
    set script [file join $here ota.tcl]
    if {[file exists $script]} {
        uplevel #0 [list source $script]
        if {[lsearch [cellname list allcells] ota] < 0 && [info procs ::ota::build] ne ""} {
            ::ota::build
        }
    }
    if {[lsearch [cellname list allcells] ota] >= 0} return

    # Placeholder, 120 x 120 um: summing inputs and outputs on the left
    # edge mirrored about the centre line, supplies on top and bottom,
    # control and bias on the bottom edge.
    puts stderr "mdac1: no ota cell, so a placeholder stands in"
    set placeholder 1
    cellname create ota
    load ota
    arr::rect metal4 0 118 120 120
    arr::label VDDA metal4 60 119
    arr::rect metal4 0 0 120 2
    arr::label VSS metal4 60 1
    foreach {name y} {INP 67.5 OUTP 63.0 OUTN 57.0 INN 52.5} {
        arr::rect metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        arr::label $name metal3 0.5 $y
    }
    foreach {name x} {VCM 20 IBIAS 35 P1 50 P2 65 PD 80 RDY 95} {
        arr::rect metal2 [expr {$x - 0.5}] 3.0 [expr {$x + 0.5}] 4.0
        arr::label $name metal2 $x 3.5
    }
}

# A port's place and metal in a cell, from its label
proc mdac1::find {cell name} {
    load $cell
    box values 0 0 0 0
    if {[catch {findlabel $name}]} { error "mdac1: $cell has no label $name" }
    set place [box values]
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    lassign $place x0 y0 x1 y1
    if {$x1 - $x0 > 0.01} {
        return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $layer]
    }
    return [list $x0 $y0 $layer]
}

proc mdac1::level {layer} {
    return [dict get {metal1 1 metal2 2 metal3 3 metal4 4 metal5 5 metal6 6} $layer]
}

# via stack between two metal levels, TopMetal1 included
proc mdac1::stack {a b x y} {
    if {$a > $b} { lassign [list $b $a] a b }
    if {$b == 6} {
        if {$a < 5} { arr::stack $a 5 $x $y }
        arr::topvia $x $y
    } elseif {$a < $b} {
        arr::stack $a $b $x $y
    }
}

# The last leg into an OTA pin runs on the pin's own metal from a via stack
# just outside the cell, so no other metal enters the OTA.
proc mdac1::land {from x0 y0 x y layer} {
    set l [level $layer]
    stack $from $l $x0 $y0
    set width [expr {$l == 6 ? 2.0 : 0.2}]
    if {$y0 == $y} {
        arr::hwire $layer $x0 $x $y $width
    } else {
        arr::vwire $layer $x $y0 $y $width
    }
}

# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------

proc mdac1::draw {} {
    variable gap
    arr::draw
    set array_pins [dict create]
    foreach name {VDDD VSS VINP VINN SUMP SUMN OUTP OUTN VREFP VREFN VCM VCMI
                  T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 PS PSE PA PD} {
        dict set array_pins $name [find mdac_array $name]
    }
    set geometry $arr::geometry
    set xright [dict get $geometry xright]
    dict set array_pins VCM [dict get $geometry vcm]
    set yc [dict get $geometry yc]

    ota
    set ota_pins [dict create]
    foreach name {VDDA VSS INP INN OUTP OUTN VCM IBIAS P1 P2 PD RDY} {
        dict set ota_pins $name [find ota $name]
    }
    # the OTA's centre line, between its summing inputs, meets the array's row
    set xo [expr {$xright + $gap}]
    set yo [expr {$yc - ([lindex [dict get $ota_pins INP] 1] + [lindex [dict get $ota_pins INN] 1]) / 2.0}]
    set yo [expr {round($yo * 200.0) / 200.0}]
    load ota
    select top cell
    set ota_box [box values]
    set xo [expr {$xo - [lindex $ota_box 0]}]
    set xedge [expr {$xright + $gap}]
    set yedge [expr {[lindex $ota_box 1] + $yo}]

    cellname create mdac1
    load mdac1
    box values 0 0 0 0
    getcell mdac_array child 0 0 parent 0 0
    getcell ota child 0 0 parent [arr::g $xo]um [arr::g $yo]um
    select clear

    # ------------------------------------------------------------ summing nodes and outputs
    # The array's pins leave on TopMetal1 (summing) and metal3 (outputs);
    # each jogs on metal4 in the gap and runs on metal3 to the OTA. A pair
    # shares its jog column when the OTA's pins are mirrored as planned.
    set ends {SUMP INN SUMN INP OUTP OUTP OUTN OUTN}
    foreach {positive negative offset} {OUTP OUTN 2.5 SUMP SUMN 6.5} {
        set spans {}
        foreach net [list $positive $negative] {
            set ya [lindex [dict get $array_pins $net] 1]
            set yp [expr {[lindex [dict get $ota_pins [dict get $ends $net]] 1] + $yo}]
            lappend spans [expr {min($ya, $yp)}] [expr {max($ya, $yp)}]
        }
        lassign $spans lo0 hi0 lo1 hi1
        dict set jog $positive [expr {$xright + $offset}]
        dict set jog $negative [expr {$xright + $offset + ($lo0 < $hi1 + 1.0 && $lo1 < $hi0 + 1.0 ? 1.5 : 0.0)}]
    }
    foreach net {OUTP OUTN SUMP SUMN} {
        lassign [dict get $array_pins $net] xa ya layer
        lassign [dict get $ota_pins [dict get $ends $net]] xp yp player
        set xp [expr {$xp + $xo}]
        set yp [expr {$yp + $yo}]
        set xj [dict get $jog $net]
        set la [level $layer]
        if {$la == 6} {
            arr::hwire metal6 [expr {$xright - 1.0}] [expr {$xj + 0.9}] $ya 2.0
        } else {
            arr::hwire metal$la [expr {$xright - 0.5}] $xj $ya 0.5
        }
        stack $la 4 $xj $ya
        arr::vwire metal4 $xj [expr {min($ya, $yp) - 0.25}] [expr {max($ya, $yp) + 0.25}] 0.5
        stack 4 3 $xj $yp
        arr::hwire metal3 $xj [expr {$xedge - 1.0}] $yp 0.5
        land 3 [expr {$xedge - 1.0}] $yp $xp $yp $player
    }

    # ------------------------------------------------------------ phases, power-down, common mode
    # Under both cells on metal3, rising on metal2 to the OTA's bottom pins.
    # The OTA's pins may sit at a tight pitch, so neighbours change metal
    # at two heights in turn.
    set y [expr {min(0.0, $yedge) - 3.0}]
    set order {}
    foreach {net port} {PD PD PS P2 PA P1 VCM VCM} {
        lappend order [list $net $port [expr {[lindex [dict get $ota_pins $port] 0] + $xo}]]
    }
    set order [lsort -real -index 2 $order]
    for {set i 0} {$i < [llength $order]} {incr i} {
        dict set level_of [lindex $order $i 0] [expr {$i % 2}]
    }
    foreach {net port} {PD PD PS P2 PA P1 VCM VCM} {
        lassign [dict get $array_pins $net] xa ya layer
        lassign [dict get $ota_pins $port] xp yp player
        set xp [expr {$xp + $xo}]
        set yp [expr {$yp + $yo}]
        set ys [expr {$yedge - 1.5 - 1.0 * [dict get $level_of $net]}]
        if {$net eq "VCM"} {
            # from the array's right edge down through the gap
            set xv [expr {$xright + 10.5}]
            arr::hwire metal3 [expr {$xa - 0.2}] $xv $ya 0.3
            arr::via 2 $xv $ya
            arr::vwire metal2 $xv $y $ya 0.2
            set xa $xv
        } else {
            arr::vwire metal2 $xa $y $ya 0.2
        }
        arr::via 2 $xa $y
        arr::hwire metal3 $xa $xp $y 0.3
        arr::via 2 $xp $y
        arr::vwire metal2 $xp $y $ys 0.2
        land 2 $xp $ys $xp $yp $player
        set y [expr {$y - 1.2}]
    }

    # ------------------------------------------------------------ ground
    lassign [dict get $geometry vss] xs ys
    lassign [dict get $ota_pins VSS] xp yp player
    set xp [expr {$xp + $xo}]
    set yp [expr {$yp + $yo}]
    set y [expr {$y - 1.0}]
    arr::vwire metal4 $xs $y $ys 1.0
    arr::hwire metal4 [expr {$xs - 0.5}] [expr {$xp + 0.5}] $y 1.0
    arr::vwire metal4 $xp $y [expr {$yedge - 1.5}] 1.0
    land 4 $xp [expr {$yedge - 1.5}] $xp $yp $player

    arr::cut_all

    # ------------------------------------------------------------ ports
    foreach name {VDDD VSS VINP VINN OUTP OUTN VREFP VREFN VCM VCMI
                  T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 PS PSE PA PD} {
        lassign [dict get $array_pins $name] x y layer
        arr::sq $layer $x $y 0.1
        arr::label $name $layer $x $y
    }
    foreach name {VDDA IBIAS RDY} {
        lassign [dict get $ota_pins $name] x y layer
        set x [expr {$x + $xo}]
        set y [expr {$y + $yo}]
        arr::sq $layer $x $y 0.1
        arr::label $name $layer $x $y
    }
}

# The resistors' marking layers are added by layout/mark_resistors.py.
proc mdac1::write {cell path} {
    variable here
    load $cell
    gds write $path
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python [file join $here mark_resistors.py] $path
}

if {[catch {
    mdac1::draw
    file mkdir build/layout
    mdac1::write mdac_array build/layout/mdac_array.gds
    if {$mdac1::placeholder} {
        file delete build/layout/ota.gds
    } else {
        mdac1::write ota build/layout/ota.gds
    }
    mdac1::write mdac1 build/layout/mdac1.gds
} message]} {
    puts stderr "mdac1: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
