# ===========================================================================
# mdac_array.tcl: MDAC capacitor array, switches and decode
# ===========================================================================
# Sourced by mdac1.tcl, or run alone to write build/layout/mdac_array.gds.

namespace eval arr {
    variable errors {}
    variable stubs {}
    variable m4 {}
    variable pins {}
    variable devcache [dict create]
    variable cuts {}
}

# ---------------------------------------------------------------------------
# Drawing primitives, all in um
# ---------------------------------------------------------------------------

proc arr::g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc arr::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

proc arr::sq {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc arr::hwire {layer x0 x1 y width} { rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}] }
proc arr::vwire {layer x y0 y1 width} { rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1 }

# One via with 0.4 um landing pads on both metals. Cuts are painted last,
# because metal painted over a via later would replace it.
proc arr::via {n x y} {
    variable cuts
    set metals {metal1 metal2 metal3 metal4 metal5}
    sq [lindex $metals [expr {$n - 1}]] $x $y 0.2
    sq [lindex $metals $n] $x $y 0.2
    lappend cuts [list via$n $x $y 0.1]
}

proc arr::cut_all {} {
    variable cuts
    foreach cut $cuts { sq {*}$cut }
    set cuts {}
}

# a stack of vias from metal `from` up to metal `to` (1..5)
proc arr::stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# TopVia1 between metal5 and TopMetal1
proc arr::topvia {x y} {
    variable cuts
    sq metal5 $x $y 0.41
    sq metal6 $x $y 0.9
    lappend cuts [list via5 $x $y 0.31]
}

proc arr::label {text layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    ::magic::label $text c $layer
}

# ---------------------------------------------------------------------------
# Devices from the kit's generator, placed by gate centre
# ---------------------------------------------------------------------------

proc arr::mos {type w l nf x y} {
    variable devcache
    set key "$type $w $l $nf"
    if {![dict exists $devcache $key]} {
        box values 0 0 0 0
        set name [format "dev%d" [dict size $devcache]]
        magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 \
            viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0 guard 0
        select cell $name
        dict set devcache $key [instance list celldef $name]
        delete
    }
    getcell [dict get $devcache $key] child 0 0 parent [g $x]um [g $y]um
    select clear
}

proc arr::strip {x y0 y1} { rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1 }

# gate pad on a poly jog: contact, metal1 pad, via1 and metal2 pad
proc arr::polypad {xg l xp y} {
    rect poly [expr {min($xg - $l / 2.0, $xp - 0.15)}] [expr {$y - 0.15}] \
              [expr {max($xg + $l / 2.0, $xp + 0.15)}] [expr {$y + 0.15}]
    sq pc $xp $y 0.08
    via 1 $xp $y
}

proc arr::pin {channel net x y dir} {
    variable pins
    lappend pins [list $channel $net [g $x] [g $y] $dir]
}

proc arr::fail {text} {
    variable errors
    lappend errors $text
}

# ---------------------------------------------------------------------------
# Rows: rails with taps, and the logic gates that sit on them
# ---------------------------------------------------------------------------
# A row holds NMOS devices over the VSS rail and PMOS devices under the
# supply rail. Gate pads sit in a band above the NMOS, the output jumper in a
# band above the pads, so metal1 never crosses itself.

proc arr::row_geometry {yb nw pw} {
    set nbot [expr {$yb + 1.0}]
    set ntop [expr {$nbot + $nw}]
    set ypad [expr {$ntop + 0.37}]
    set yjmp [expr {$ypad + 0.6}]
    set pbot [expr {$yjmp + 0.4}]
    set ptop [expr {$pbot + $pw}]
    return [dict create yb $yb nbot $nbot ntop $ntop ypad $ypad yjmp $yjmp \
                pbot $pbot ptop $ptop top [expr {$ptop + 1.0}]]
}

proc arr::rails {row x0 x1} {
    set yb [dict get $row yb]
    set yt [dict get $row ptop]
    rect metal1 $x0 $yb $x1 [expr {$yb + 0.5}]
    rect ptap [expr {$x0 + 0.1}] [expr {$yb + 0.07}] [expr {$x1 - 0.1}] [expr {$yb + 0.43}]
    rect ptapc [expr {$x0 + 0.2}] [expr {$yb + 0.17}] [expr {$x1 - 0.2}] [expr {$yb + 0.33}]
    rect metal1 $x0 [expr {$yt + 0.5}] $x1 [expr {$yt + 1.0}]
    rect nwell [expr {$x0 - 0.3}] [expr {[dict get $row pbot] - 0.45}] [expr {$x1 + 0.3}] [expr {$yt + 1.35}]
    rect ntap [expr {$x0 + 0.1}] [expr {$yt + 0.57}] [expr {$x1 - 0.1}] [expr {$yt + 0.93}]
    rect ntapc [expr {$x0 + 0.2}] [expr {$yt + 0.67}] [expr {$x1 - 0.2}] [expr {$yt + 0.83}]
}

# A logic gate from columns. Each column is {input pad-side wn nleft nright
# wp pleft pright}; strips named Y meet on the jumper, VSS and VDD run to the
# rails, and any other name joins the neighbouring strip of that name.
proc arr::gate {row x pitch cols output {below C0} {above C1} {outdir up}} {
    set l 0.13
    set d [expr {$l / 2.0 + 0.19}]
    set nbot [dict get $row nbot]
    set pbot [dict get $row pbot]
    set ypad [dict get $row ypad]
    set yjmp [dict get $row yjmp]
    set ptop [dict get $row ptop]
    set yb [dict get $row yb]
    set ystrips {}
    set i 0
    foreach col $cols {
        lassign $col input side wn nl nr wp pl pr
        set xc [expr {$x + $i * $pitch}]
        mos nmos $wn $l 1 $xc [expr {$nbot + $wn / 2.0}]
        mos pmos $wp $l 1 $xc [expr {$pbot + $wp / 2.0}]
        rect poly [expr {$xc - $l / 2.0}] [expr {$nbot + $wn}] [expr {$xc + $l / 2.0}] $pbot
        set xp [expr {$side eq "r" ? $xc + 0.45 : $xc - 0.45}]
        polypad $xc $l $xp $ypad
        pin $below $input $xp $ypad down
        foreach {net xs band} [list $nl [expr {$xc - $d}] n $nr [expr {$xc + $d}] n \
                                    $pl [expr {$xc - $d}] p $pr [expr {$xc + $d}] p] {
            if {$band eq "n"} {
                set s0 [expr {$nbot + 0.07}]
                set s1 [expr {$nbot + $wn - 0.07}]
            } else {
                set s0 [expr {$pbot + 0.07}]
                set s1 [expr {$pbot + $wp - 0.07}]
            }
            if {$net eq "VSS"} {
                strip $xs [expr {$yb + 0.5}] $s0
            } elseif {$net eq "VDD"} {
                strip $xs $s1 [expr {$ptop + 0.5}]
            } elseif {$net eq "Y"} {
                if {$band eq "n"} { strip $xs $s1 $yjmp } else { strip $xs $yjmp $s0 }
                lappend ystrips $xs
            } else {
                dict lappend bars "$band$net" [list $xs $s0 $s1]
            }
        }
        incr i
    }
    if {[info exists bars]} {
        dict for {key ends} $bars {
            set xa [lindex $ends 0 0]
            set xb [lindex $ends end 0]
            set y0 [lindex $ends 0 1]
            set y1 [expr {min($y0 + 0.26, [lindex $ends 0 2])}]
            rect metal1 [expr {$xa - 0.13}] $y0 [expr {$xb + 0.13}] $y1
        }
    }
    set ystrips [lsort -real $ystrips]
    set xa [lindex $ystrips 0]
    rect metal1 [expr {$xa - 0.13}] [expr {$yjmp - 0.13}] [expr {[lindex $ystrips end] + 0.13}] [expr {$yjmp + 0.13}]
    via 1 $xa $yjmp
    pin [expr {$outdir eq "up" ? $above : $below}] $output $xa $yjmp $outdir
    return [expr {$x + ([llength $cols] - 1) * $pitch}]
}

proc arr::inv {row x a y wn wp args} {
    gate $row $x 1.3 [list [list $a r $wn Y VSS $wp Y VDD]] $y {*}$args
}
proc arr::nand2 {row x a b y wn wp args} {
    gate $row $x 1.3 [list [list $a r $wn Y MID $wp Y VDD] [list $b r $wn MID VSS $wp Y VDD]] $y {*}$args
}
proc arr::nand3 {row x a b c y wn wp args} {
    gate $row $x 1.3 [list [list $a r $wn Y MID1 $wp Y VDD] [list $b r $wn MID1 MID2 $wp Y VDD] \
                           [list $c r $wn MID2 VSS $wp Y VDD]] $y {*}$args
}
# series PMOS from PD, so the stack's middle joins inside the PMOS band
proc arr::nor2 {row x pd a y wn wp args} {
    gate $row $x 1.6 [list [list $pd r $wn Y VSS $wp VDD MID] [list $a l $wn VSS Y $wp MID Y]] $y {*}$args
}

# ---------------------------------------------------------------------------
# Transmission gates: NMOS over the VSS tap, PMOS under the VDDD tap,
# sharing the rails of the logic rows
# ---------------------------------------------------------------------------

proc arr::tg_geometry {yb nw pw} {
    set ygn [expr {$yb + 1.0}]
    set ntop [expr {$ygn + 0.4 + $nw}]
    set pbot [expr {$ntop + 2.0}]
    return [dict create yb $yb ygn $ygn ntop $ntop ya [expr {$ntop + 0.35}] yb2 [expr {$ntop + 1.0}] \
                ygp [expr {$pbot - 0.4}] pbot $pbot ptop [expr {$pbot + $pw}] top [expr {$pbot + $pw + 1.0}]]
}

# Fingers alternate A and B; A leaves at the first contact, B at the last.
# nf must be odd. With wp 0 only the NMOS is drawn.
proc arr::tg {row x a b gn gp wn wp l nf {below C2} {above C3}} {
    set p [expr {$l + 0.38}]
    set ntop [dict get $row ntop]
    set pbot [dict get $row pbot]
    set ygn [dict get $row ygn]
    set ya [dict get $row ya]
    set yb2 [dict get $row yb2]
    set ygp [dict get $row ygp]
    set xmid [expr {$x + $nf * $p / 2.0}]
    mos nmos $wn $l $nf $xmid [expr {$ntop - $wn / 2.0}]
    if {$wp > 0} { mos pmos $wp $l $nf $xmid [expr {$pbot + $wp / 2.0}] }
    set f0 [expr {$x + $p / 2.0}]
    set flast [expr {$x + ($nf - 0.5) * $p}]

    # gates
    for {set f 0} {$f < $nf} {incr f} {
        set xf [expr {$x + ($f + 0.5) * $p}]
        rect poly [expr {$xf - $l / 2.0}] [expr {$ygn - 0.15}] [expr {$xf + $l / 2.0}] [expr {$ntop - $wn}]
        if {$wp > 0} {
            rect poly [expr {$xf - $l / 2.0}] [expr {$ygp - 0.15}] [expr {$xf + $l / 2.0}] $pbot
        }
    }
    rect poly [expr {$f0 - 0.15}] [expr {$ygn - 0.15}] [expr {$flast + 0.15}] [expr {$ygn + 0.15}]
    sq pc $f0 $ygn 0.08
    via 1 $f0 $ygn
    pin $below $gn $f0 $ygn down
    if {$wp > 0} {
        set xg [expr {$x - 0.66}]
        polypad $flast $l $xg $ygp
        rect poly $xg [expr {$ygp - 0.15}] [expr {$flast + $l / 2.0}] [expr {$ygp + 0.15}]
        pin $below $gp $xg $ygp down
    }

    # source and drain lines
    set top [expr {$wp > 0 ? $pbot + 0.07 : $yb2 + 0.2}]
    for {set c 0} {$c <= $nf} {incr c} {
        set xs [expr {$x + $c * $p}]
        strip $xs [expr {$ntop - 0.07}] $top
        if {$c % 2 == 0} {
            via 1 $xs $ya
        } elseif {$wp == 0} {
            # a short device's lines sit too close for two via columns
            set xb [expr {$xs + 0.35}]
            rect metal1 [expr {$xs - 0.13}] [expr {$yb2 - 0.2}] [expr {$xb + 0.2}] [expr {$yb2 + 0.2}]
            via 1 $xb $yb2
        } else {
            set xb $xs
            via 1 $xs $yb2
        }
    }
    if {$nf > 1} {
        hwire metal2 [expr {$x - 0.2}] [expr {$x + ($nf - 1) * $p + 0.2}] $ya 0.4
        hwire metal2 [expr {$x + $p - 0.2}] [expr {$x + $nf * $p + 0.2}] $yb2 0.4
    }
    pin $above $a $x $ya up
    pin $above $b $xb $yb2 up
}

# ---------------------------------------------------------------------------
# Channels: metal2 stubs from the pins to metal3 tracks, metal4 between
# channels. Tracks are fixed per net in arr::tracks.
# ---------------------------------------------------------------------------

proc arr::track_y {channel index} {
    variable channels
    return [expr {[dict get $channels $channel] + 0.8 + 0.8 * $index}]
}

proc arr::track_of {channel net} {
    variable tracks
    foreach {pattern index} [dict get $tracks $channel] {
        if {[regexp "^($pattern)\$" $net]} { return $index }
    }
    fail "no track for $net in $channel"
    return 0
}

proc arr::route {} {
    variable pins
    variable stubs
    variable m4
    variable channels
    variable drops

    # nets by channel
    set bynet [dict create]
    foreach p $pins {
        lassign $p channel net x y dir
        if {$net eq "VDDG"} continue
        dict lappend bynet $net [list $channel $x $y $dir]
    }
    set order [dict keys $channels]
    dict for {net list} $bynet {
        set spans [dict create]
        foreach p $list {
            lassign $p channel x y dir
            dict lappend spans $channel $x
        }
        # a metal4 drop joins every channel the net uses
        set used [lsort -command [list arr::by_order $order] [dict keys $spans]]
        if {[llength $used] > 1} {
            if {[dict exists $drops $net]} {
                set xd [dict get $drops $net]
            } else {
                set xd [expr {[lindex [dict get $spans [lindex $used end]] 0] + 0.7}]
            }
            set ya [track_y [lindex $used 0] [track_of [lindex $used 0] $net]]
            set yz [track_y [lindex $used end] [track_of [lindex $used end] $net]]
            vwire metal4 $xd $ya $yz 0.3
            lappend m4 [list $net $xd $ya $yz]
            foreach channel $used {
                dict lappend spans $channel $xd
                via 3 $xd [track_y $channel [track_of $channel $net]]
            }
        }
        dict for {channel xs} $spans {
            set t [track_of $channel $net]
            set yt [track_y $channel $t]
            set xs [lsort -real $xs]
            hwire metal3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $yt 0.3
            lappend tracklist($channel,$t) [list $net [lindex $xs 0] [lindex $xs end]]
        }
        foreach p $list {
            lassign $p channel x y dir
            set yt [track_y $channel [track_of $channel $net]]
            if {$dir eq "m4"} {
                via 3 $x $yt
                continue
            }
            if {$dir eq "edge"} continue
            vwire metal2 $x $y $yt 0.2
            via 2 $x $yt
            lappend stubs [list $channel $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
        }
    }

    # checks: tracks, stubs and drops of different nets never meet
    foreach key [array names tracklist] {
        set spans [lsort -real -index 1 $tracklist($key)]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] n0 a0 b0
            lassign [lindex $spans $i] n1 a1 b1
            if {$a1 < $b0 + 0.9} { fail "track $key: $n0 and $n1 overlap at $a1" }
        }
    }
    check_vertical $stubs 0.62 stub
    set all {}
    foreach d $m4 { lappend all [list m4 {*}$d] }
    check_vertical $all 0.72 metal4
}

proc arr::by_order {order a b} {
    return [expr {[lsearch $order $a] - [lsearch $order $b]}]
}

proc arr::check_vertical {items gap what} {
    set n [llength $items]
    set sorted [lsort -real -index 2 $items]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $sorted $i] c0 n0 x0 lo0 hi0
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $sorted $j] c1 n1 x1 lo1 hi1
            if {$x1 - $x0 >= $gap} break
            if {$n0 ne $n1 && $lo1 < $hi0 + 0.5 && $lo0 < $hi1 + 0.5} {
                fail "$what: $n0 at $x0 and $n1 at $x1 ($lo0..$hi0, $lo1..$hi1)"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# The cell
# ---------------------------------------------------------------------------

proc arr::draw {} {
    variable channels
    variable tracks
    variable drops
    variable errors
    variable pins
    variable stubs
    variable m4
    set errors {}
    set cuts {}
    set pins {}
    set stubs {}
    set m4 {}
    set drops [dict create]

    cellname create mdac_array
    load mdac_array
    tech unlock *
    select top cell

    # -------------------------------------------------------------- plan
    set pitch   14.0            ;# capacitor column pitch
    set rowgap  17.0            ;# capacitor row pitch
    set x0      14.0            ;# first slice
    set xcap0   [expr {$x0 - 7.0}]
    set xctl    [expr {$x0 + 7 * 2 * $pitch}]
    set xr3     [expr {$xcap0 + 17 * $pitch}]   ;# output short and top-plate switches
    set xright  [expr {$xr3 + 16.0}]

    set cy0 2.0                                 ;# C0 bottom
    set r1  [row_geometry [expr {$cy0 + 9.0}] 0.9 1.2]
    set cy1 [dict get $r1 top]
    set r2  [row_geometry [expr {$cy1 + 9.6}] 4.0 4.0]
    set cy2 [dict get $r2 top]
    set r3  [tg_geometry  [expr {$cy2 + 8.8}] 4.0 8.0]
    set cy3 [dict get $r3 top]
    set yd0 [expr {$cy3 + 10.4 + 8.0}]           ;# bottom dummy row centre
    set yc  [expr {$yd0 + $rowgap}]             ;# active row centre
    set yd2 [expr {$yc + $rowgap}]
    set channels [dict create C0 $cy0 C1 $cy1 C2 $cy2 C3 $cy3]

    # Track order per channel: a net whose stub rises from the row below
    # sits under every net whose stub drops from the row above at that place.
    set tracks [dict create \
        C0 {T[0-9]+A|PS 0 T[0-9]+B|PSE 1 PA 2 PD 3 PAD 4 TAB[0-9]+ 5 TBB[0-9]+|PSB 6 HX[0-9]+|PAB 7 MX[0-9]+ 8 LX[0-9]+ 9} \
        C1 {TAB[0-9]+ 0 TBB[0-9]+|PAB 1 HY[0-9]+|PSEB 2 MY[0-9]+|PAD 3 LY[0-9]+|PSD 4 HX[0-9]+|PSB 5 MX[0-9]+ 6 LX[0-9]+ 7 PDB 8 PD 9} \
        C2 {HP[0-9]+|SHTP 0 LP[0-9]+|TOPN 1 MP[0-9]+|PDB 2 MN[0-9]+ 3 LN[0-9]+|SHTN 4 HN[0-9]+ 5 SMPN 6 SMPP 7 FBN 8 FBP 9} \
        C3 {VINP|SUMP 0 VINN|SUMN 1 VREFP 2 VREFN 3 VCM 4 BP[0-9]+ 5 BN[0-9]+ 6 OUTP 7 OUTN 8 VCMI 9}]
    dict set drops PD  [expr {$xctl - 2.0}]
    dict set drops PDB [expr {$xctl + 0.5}]

    # -------------------------------------------------------------- rails
    rails $r1 1.0 [expr {$xright - 0.3}]
    rails $r2 1.0 [expr {$xright - 0.3}]
    rails $r3 1.0 [expr {$xright - 0.3}]

    # -------------------------------------------------------------- slices
    # Slice k serves capacitor pair k (columns 2k-1 and 2k): decode on the
    # gated rail, six reference drivers, and under each column the four
    # switches of its own capacitor.
    for {set k 1} {$k <= 7} {incr k} {
        set xs [expr {$x0 + ($k - 1) * 2 * $pitch}]
        set ta T[expr {2 * $k - 1}]A
        set tb T[expr {2 * $k}]B
        # decode
        set x [expr {$xs + 1.5}]
        set x [expr {[inv   $r1 $x $ta TAB$k 0.3 0.6] + 1.9}]
        set x [expr {[inv   $r1 $x $tb TBB$k 0.3 0.6] + 1.9}]
        set x [expr {[nand2 $r1 $x PAD $tb HX$k 0.6 0.5] + 1.9}]
        set x [expr {[nand3 $r1 $x PAD $ta TBB$k MX$k 0.9 0.5] + 1.9}]
        set x [expr {[nand3 $r1 $x PAD TAB$k TBB$k LX$k 0.9 0.5] + 1.9}]
        set x [expr {[inv   $r1 $x HX$k HY$k 0.3 0.6] + 1.9}]
        set x [expr {[inv   $r1 $x MX$k MY$k 0.3 0.6] + 1.9}]
        set x [expr {[inv   $r1 $x LX$k LY$k 0.3 0.6] + 1.9}]
        # code lines from the bottom edge
        pin C0 $ta [expr {$xs + 0.3}] 0 up
        pin C0 $tb [expr {$xs + 1.0}] 0 up
        # reference drivers
        set x [expr {$xs + 2.0}]
        set x [expr {[nor2  $r2 $x PD  HX$k HN$k 0.3 1.0 C1 C2] + 2.2}]
        set x [expr {[nand2 $r2 $x PDB HY$k HP$k 0.6 0.6 C1 C2] + 2.2}]
        set x [expr {[nand2 $r2 $x PDB MX$k MN$k 0.6 0.6 C1 C2] + 2.2}]
        set x [expr {[nor2  $r2 $x PD  MY$k MP$k 0.3 1.0 C1 C2] + 2.2}]
        set x [expr {[nor2  $r2 $x PD  LX$k LN$k 0.3 1.0 C1 C2] + 2.2}]
        set x [expr {[nand2 $r2 $x PDB LY$k LP$k 0.6 0.6 C1 C2] + 2.2}]
        # switches under each column
        foreach c [list [expr {2 * $k - 1}] [expr {2 * $k}]] {
            set side [side_of $c]
            set xcol [expr {$xcap0 + $c * $pitch - 7.0}]
            if {$side eq "P"} {
                set refs [list VINP SMPN SMPP VREFP HN$k HP$k VCM MN$k MP$k VREFN LN$k LP$k]
                set node BP$k
            } else {
                set refs [list VINN SMPN SMPP VREFN HN$k HP$k VCM MN$k MP$k VREFP LN$k LP$k]
                set node BN$k
            }
            set x [expr {$xcol + 2.4}]
            foreach {ref gn gp} $refs {
                if {[string match VIN* $ref]} { set wn 3 ; set wp 6 } else { set wn 2 ; set wp 4 }
                tg $r3 $x $ref $node $gn $gp $wn $wp 0.3 1
                set x [expr {$x + 3.1}]
            }
            pin C3 $node [expr {$xcol + 0.7}] 0 m4
        }
    }

    # -------------------------------------------------------------- feedback slice and control
    foreach c {15 16} {
        set side [side_of $c]
        set xcol [expr {$xcap0 + $c * $pitch - 7.0}]
        set x [expr {$xcol + 2.4}]
        if {$side eq "P"} {
            tg $r3 $x VINP BP8 SMPN SMPP 3 6 0.3 1
            tg $r3 [expr {$x + 3.6}] OUTP BP8 FBN FBP 4 8 0.3 1
            pin C3 BP8 [expr {$xcol + 0.7}] 0 m4
        } else {
            tg $r3 $x VINN BN8 SMPN SMPP 3 6 0.3 1
            tg $r3 [expr {$x + 3.6}] OUTN BN8 FBN FBP 4 8 0.3 1
            pin C3 BN8 [expr {$xcol + 0.7}] 0 m4
        }
    }
    tg $r3 $xr3 OUTP OUTN SHTN SHTP 4 8 0.3 5
    tg $r3 [expr {$xr3 + 7.5}] SUMN VCMI TOPN - 2 0 0.13 1
    tg $r3 [expr {$xr3 + 9.5}] SUMP VCMI TOPN - 2 0 0.13 1

    # phase buffers on the gated rail
    set x [expr {$xctl + 1.5}]
    set x [expr {[inv $r1 $x PS   PSB  0.3 0.6] + 1.9}]
    set x [expr {[inv $r1 $x PSB  PSD  0.3 0.6] + 1.9}]
    set x [expr {[inv $r1 $x PSE  PSEB 0.3 0.6] + 1.9}]
    set x [expr {[inv $r1 $x PA   PAB  0.3 0.6] + 1.9}]
    set x [expr {[inv $r1 $x PAB  PAD  0.6 1.2] + 1.9}]
    pin C0 PS  [expr {$xctl + 1.0}] 0 up
    pin C0 PSE [expr {$xctl + 2.6}] 0 up
    pin C0 PA  [expr {$xctl + 4.2}] 0 up
    pin C0 PD  [expr {$xctl - 1.0}] 0 up

    # power-down, header and phase drivers on the ungated rail
    set x [expr {$xctl + 2.0}]
    set x [expr {[inv   $r2 $x PD PDB 0.3 0.6 C1 C2] + 2.2}]
    set x [expr {[inv   $r2 $x PD VDDG 0.3 1.0 C1 C2 down] + 2.2}]
    set x [expr {[nor2  $r2 $x PD  PSB  SMPN 1.0 4.0 C1 C2] + 2.2}]
    set x [expr {[nand2 $r2 $x PDB PSD  SMPP 4.0 3.0 C1 C2] + 2.2}]
    set x [expr {[nor2  $r2 $x PD  PSB  SHTN 0.6 2.0 C1 C2] + 2.2}]
    set x [expr {[nand2 $r2 $x PDB PSD  SHTP 2.0 1.2 C1 C2] + 2.2}]
    set x [expr {[nand2 $r2 $x PDB PSEB TOPN 0.6 0.6 C1 C2] + 2.2}]
    set x [expr {[nand2 $r2 $x PDB PAB  FBN  0.6 0.6 C1 C2] + 2.2}]
    set x [expr {[nor2  $r2 $x PD  PAD  FBP  0.3 1.0 C1 C2] + 2.2}]

    # -------------------------------------------------------------- capacitors
    # Sixteen units in one row inside a ring of dummies. Top plates leave on
    # TopMetal1 to the summing lines above and below the row, SUMN above so
    # that each faces its OTA input (SUMN to INP, which the OTA has above its
    # centre line); bottom plates leave into the channel on their left and
    # drop on metal4.
    set upper  SUMN
    set lower  SUMP
    set xo_p   [expr {$xr3 + 8.0}]              ;# outputs to the right edge
    set xo_n   [expr {$xr3 + 9.0}]
    set xg     [expr {$xr3 + 10.25}]            ;# grounded line between
    set xs_top [expr {$xr3 + 11.5}]             ;# summing nodes to their switches
    set xs_low [expr {$xr3 + 13.0}]
    variable geometry
    set geometry [dict create yc $yc xright $xright outp [expr {$yc + 3.0}] outn [expr {$yc - 3.0}]]

    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim unit0 w 10 l 10 doports 0
    select cell unit0
    set unit [instance list celldef unit0]
    delete
    for {set c 0} {$c <= 17} {incr c} {
        set xc [expr {$xcap0 + $c * $pitch}]
        foreach y [list $yd0 $yc $yd2] row {0 1 2} {
            if {$row == 1 && $c > 0 && $c < 17} {
                getcell $unit child 0 0 parent [g $xc]um [g $y]um
                if {"SUM[side_of $c]" eq $upper} {
                    rect metal6 [expr {$xc - 1.0}] [expr {$y + 4.8}] [expr {$xc + 1.0}] [expr {$y + 6.5}]
                } else {
                    rect metal6 [expr {$xc - 1.0}] [expr {$y - 6.5}] [expr {$xc + 1.0}] [expr {$y - 4.8}]
                }
                rect metal5 [expr {$xc - 6.6}] [expr {$y - 4.5}] [expr {$xc - 5.6}] [expr {$y - 3.5}]
                via 4 [expr {$xc - 6.3}] [expr {$y - 4.0}]
                set ybot [track_y C3 [track_of C3 B[side_of $c]1]]
                vwire metal4 [expr {$xc - 6.3}] $ybot [expr {$y - 4.0}] 0.5
                lappend m4 [list B[side_of $c][expr {($c + 1) / 2}] [expr {$xc - 6.3}] $ybot [expr {$y - 4.0}]]
                continue
            }
            # dummy: both plates on VSS, top plate tied outwards
            getcell $unit child 0 0 parent [g $xc]um [g $y]um
            if {$row == 1 && $c == 17} {
                # a grounded copy of a bottom-plate wire, so the last unit
                # has a wire in the channel on its right like every other
                set ybot [track_y C3 [track_of C3 BN1]]
                rect metal5 [expr {$xc - 6.6}] [expr {$y - 4.5}] [expr {$xc - 5.6}] [expr {$y - 3.5}]
                via 4 [expr {$xc - 6.3}] [expr {$y - 4.0}]
                vwire metal4 [expr {$xc - 6.3}] [expr {$ybot + 1.0}] [expr {$y - 4.0}] 0.5
                lappend m4 [list VSS [expr {$xc - 6.3}] [expr {$ybot + 1.0}] [expr {$y - 4.0}]]
            }
            if {$row == 2} {
                rect metal6 [expr {$xc - 1.0}] [expr {$y + 4.8}] [expr {$xc + 1.0}] [expr {$y + 7.5}]
                rect metal5 [expr {$xc - 1.0}] [expr {$y + 5.6}] [expr {$xc + 1.0}] [expr {$y + 7.5}]
                topvia $xc [expr {$y + 6.6}]
            } elseif {$row == 0} {
                rect metal6 [expr {$xc - 1.0}] [expr {$y - 7.5}] [expr {$xc + 1.0}] [expr {$y - 4.8}]
                rect metal5 [expr {$xc - 1.0}] [expr {$y - 7.5}] [expr {$xc + 1.0}] [expr {$y - 5.6}]
                topvia $xc [expr {$y - 6.6}]
            } else {
                set sx [expr {$c == 0 ? -1 : 1}]
                rect metal6 [expr {$xc + $sx * 4.8}] [expr {$y - 1.0}] [expr {$xc + $sx * 7.5}] [expr {$y + 1.0}]
                rect metal5 [expr {$xc + $sx * 5.6}] [expr {$y - 1.0}] [expr {$xc + $sx * 7.5}] [expr {$y + 1.0}]
                topvia [expr {$xc + $sx * 6.6}] $y
                # side dummies join the top and bottom rows through the shields
                rect metal5 [expr {$xc - 1.0}] [expr {$yd0 + 5.6}] [expr {$xc + 1.0}] [expr {$yc - 5.6}]
                rect metal5 [expr {$xc - 1.0}] [expr {$yc + 5.6}] [expr {$xc + 1.0}] [expr {$yd2 - 5.6}]
            }
            if {$row != 1 && $c < 17} {
                rect metal5 [expr {$xc + 5.6}] [expr {$y - 1.0}] [expr {$xc + $pitch - 5.6}] [expr {$y + 1.0}]
            }
        }
    }

    # Summing lines on TopMetal1. Grounded metal5 shields lie under them
    # where wires pass below, each tied to the dummy row beside it; a
    # continuous shield would add some 40 fF to each summing node.
    set x17 [expr {$xcap0 + 17 * $pitch}]
    foreach sign {1 -1} xdown [list $xs_top $xs_low] net [list $upper $lower] {
        set ys [expr {$yc + $sign * 7.5}]
        set yplate [expr {$yc + $sign * ($rowgap - 5.6)}]
        rect metal6 [expr {$xcap0 + $pitch - 1.0}] [expr {$ys - 1.0}] $xright [expr {$ys + 1.0}]
        for {set c 1} {$c <= 16} {incr c} {
            set x [expr {$xcap0 + $c * $pitch - 6.3}]
            rect metal5 [expr {$x - 1.25}] [expr {$ys - 1.0}] [expr {$x + 1.25}] [expr {$ys + 1.0}]
            rect metal5 [expr {$x + 0.75}] $ys [expr {$x + 1.25}] [expr {$yplate + $sign * 0.1}]
        }
        # beyond the array: on both sides of the line's own via, the far
        # piece tied round it to the corner dummy
        rect metal5 [expr {$x17 - 1.0}] [expr {$ys - 1.0}] [expr {$xdown - 0.9}] [expr {$ys + 1.0}]
        rect metal5 [expr {$xdown + 0.9}] [expr {$ys - 1.0}] $xright [expr {$ys + 1.0}]
        rect metal5 [expr {$xdown + 1.0}] $ys [expr {$xdown + 2.0}] [expr {$yplate + $sign * 0.6}]
        rect metal5 [expr {$x17 + 4.0}] $yplate [expr {$xdown + 2.0}] [expr {$yplate + $sign * 0.6}]
        topvia $xdown $ys
        via 4 $xdown $ys
        set yt [track_y C3 [track_of C3 $net]]
        set yend [expr {$yc + 6.0}]
        if {$sign == 1} { set yend $ys }
        vwire metal4 $xdown $yt $yend 0.5
        lappend m4 [list $net $xdown $yt $yend]
        pin C3 $net $xdown 0 m4
        label $net metal6 [expr {$xright - 1.0}] $ys
    }

    # Outputs to the right edge, mirrored about the row centre. They cross
    # both summing drops alike, and a grounded line runs between them.
    foreach sign {1 -1} xup [list $xo_p $xo_n] net {OUTP OUTN} {
        set yo [expr {$yc + $sign * 3.0}]
        set yt [track_y C3 [track_of C3 $net]]
        vwire metal4 $xup $yt [expr {$yo + 0.25}] 0.5
        via 3 $xup $yo
        hwire metal3 [expr {$xup - 0.25}] $xright $yo 0.5
        lappend m4 [list $net $xup $yt $yo]
        pin C3 $net $xup 0 m4
        label $net metal3 [expr {$xright - 0.3}] $yo
    }
    set yt [track_y C3 0]
    vwire metal4 $xg $yt [expr {$yc + 7.2}] 0.3
    via 4 $xg [expr {$yc + 7.0}]
    lappend m4 [list VSS $xg $yt [expr {$yc + 7.2}]]
    pin C3 VCMI [expr {$xright - 0.3}] 0 edge
    pin C3 VCM  [expr {$xright - 0.3}] 0 edge

    # -------------------------------------------------------------- supplies
    # VSS and VDDD straps on metal4 at the left edge; the gated rail VDDG
    # is fed by its header alone.
    foreach row [list $r1 $r2 $r3] {
        stack 1 4 3.0 [expr {[dict get $row yb] + 0.25}]
    }
    foreach row [list $r2 $r3] {
        stack 1 4 6.5 [expr {[dict get $row ptop] + 0.75}]
    }
    foreach row [list $r1 $r2 $r3] {
        stack 1 4 [expr {$xright - 1.0}] [expr {[dict get $row yb] + 0.25}]
    }
    vwire metal4 [expr {$xright - 1.0}] [dict get $r1 yb] [expr {[dict get $r3 yb] + 0.5}] 1.0
    dict set geometry vss [list [expr {$xright - 1.0}] [dict get $r1 yb]]
    vwire metal4 3.0 [dict get $r1 yb] $yd0 1.0
    via 4 3.0 $yd0
    vwire metal4 6.5 [expr {[dict get $r2 ptop] + 0.5}] [expr {[dict get $r3 ptop] + 1.0}] 1.0
    label VSS metal4 3.0 [expr {[dict get $r1 yb] + 0.5}]
    label VDDD metal4 6.5 [expr {[dict get $r2 ptop] + 1.0}]


    foreach net {VINP VINN VREFP VREFN VCM} {
        pin C3 $net 1.0 0 edge
    }

    route

    # references and inputs enter at the left edge
    foreach net {VINP VINN VREFP VREFN VCM} {
        label $net metal3 1.0 [track_y C3 [track_of C3 $net]]
    }
    label VCMI metal3 [expr {$xright - 0.3}] [track_y C3 [track_of C3 VCMI]]
    label VCM  metal3 [expr {$xright - 0.3}] [track_y C3 [track_of C3 VCM]]
    dict set geometry vcm [list [expr {$xright - 0.3}] [track_y C3 [track_of C3 VCM]] metal3]

    # code lines and phases at the bottom edge
    foreach p $pins {
        lassign $p channel net x y dir
        if {$y == 0 && $dir eq "up"} {
            regsub {^(T[0-9]+)[AB]$} $net {\1} port
            label $port metal2 $x 0.2
        }
    }

    # the header's drain is the gated rail of the decode row
    set vddg_pin [lsearch -inline -index 1 $pins VDDG]
    set xg [lindex $vddg_pin 2]
    set yg [expr {[dict get $r1 ptop] + 0.75}]
    vwire metal2 $xg $yg [lindex $vddg_pin 3] 0.2
    via 1 $xg $yg

    cut_all
    if {[llength $errors]} {
        foreach e $errors { puts stderr "mdac_array: $e" }
        error "mdac_array: [llength $errors] drawing conflicts"
    }
}

# ABBA order of the two sides along the row, so both share one centroid
proc arr::side_of {c} {
    return [expr {(($c - 1) % 4 == 0 || ($c - 1) % 4 == 3) ? "P" : "N"}]
}

if {[info exists ::argv0] && [file tail [info script]] eq "mdac_array.tcl" && ![info exists ::mdac1_build]} {
    arr::draw
    file mkdir build/layout
    gds write build/layout/mdac_array.gds
    quit -noprompt
}
