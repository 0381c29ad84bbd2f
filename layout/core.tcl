# ============================================================================
# core.tcl  Fast-loop core layout drawn in Magic
# ============================================================================
# Run from build/layout by make layout. Every block is a strip: tap rails,
# device rows from the kit's generators, and wiring channels between them.
# Horizontal wires are metal2 tracks, vertical stubs metal1, risers metal3.

set out [pwd]

# ----------------------------------------------------------------------------
# Grid and wiring rules (um)
# ----------------------------------------------------------------------------

set pitch      0.56
set trackw     0.38
set stubw      0.23
set edge       0.45
set devgap     0.6
set railw      0.5
set busw       0.4
set buspitch   0.9

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc um {v} { return "[format %.3f [q $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias with their landing pads
proc via1 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.40; square via2 $x $y 0.28 }
proc via3 {x y} { square m3 $x $y 0.50; square m4 $x $y 0.50; square via3 $x $y 0.32 }

# ----------------------------------------------------------------------------
# Device cells from the kit's generators
# ----------------------------------------------------------------------------
# Each cell is drawn once and saved; its pins are read back from the saved
# file, so no generator geometry is repeated here.

proc readmag {cell} {
    set layers [dict create]
    set layer ""
    set f [open $::out/$cell.mag]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend layers $layer [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $f
    return $layers
}

proc overlaps {r s} {
    lassign $r a b c d
    lassign $s e f g h
    return [expr {$a < $g && $e < $c && $b < $h && $f < $d}]
}

proc bbox {layers} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint" || $layer eq "properties"} { continue }
        foreach r $rects {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc grow {r dx dy} {
    lassign $r a b c d
    return [list [expr {$a - $dx}] [expr {$b - $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

proc gencell {cell draw params} {
    global cellinfo
    if {[info exists cellinfo($cell)]} { return $cell }
    load $cell -silent
    box values 0 0 0 0
    sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] $params]
    save $cell
    set layers [readmag $cell]
    set pins {}
    set polyc [expr {[dict exists $layers polycont] ? [dict get $layers polycont] : {}}]
    if {[dict exists $layers viali]} {
        set sd {}
        set gate {}
        foreach v [dict get $layers viali] {
            set isgate 0
            foreach p $polyc { if {[overlaps $v $p]} { set isgate 1 } }
            if {$isgate} { lappend gate [grow $v 0.06 0.03] } else { lappend sd [grow $v 0.03 0.06] }
        }
        set sd [lsort -real -index 0 $sd]
        if {[llength $gate]} {
            set pins [list [lindex $sd 0] [lindex $gate 0] [lindex $sd 1]]
        } else {
            set pins [lsort -real -index 1 -decreasing $sd]
        }
    }
    if {[dict exists $layers mimcapcontact]} {
        set top [lindex [dict get $layers mimcapcontact] 0]
        set plate [bbox [dict create m3 [dict get $layers metal3]]]
        set pins [list $top $plate]
    }
    set cellinfo($cell) [list [bbox $layers] $pins]
    return $cell
}

proc mos {type w l} {
    set cell [string map {. p} "rotsa_${type}_${w}_${l}"]
    if {[string match n* $type]} { set c {topc 1 botc 0} } else { set c {topc 0 botc 1} }
    return [gencell $cell sky130_fd_pr__$type [dict merge $c [list w $w l $l nf 1 m 1 guard 0]]]
}

proc res {type l} {
    set cell [string map {. p} "rotsa_${type}_${l}"]
    return [gencell $cell sky130_fd_pr__$type [list l $l guard 0 nx 1]]
}

proc mim {w l} {
    set cell [string map {. p} "rotsa_mim_${w}_${l}"]
    return [gencell $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
}

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# A strip is built bottom-up from levels: rails, channels and rows. A row's
# pins go to the channel above or below it; every net with pins in a channel
# gets its own track there, and risers join a net's tracks across channels.

proc strip {name} {
    global S
    array unset S
    set S(name) $name
    set S(levels) {}
    set S(insts) {}
    set S(risers) {}
    set S(ports) {}
    set S(ties) {}
    set S(caps) {}
    set S(reach) {}
    set S(shields) {}
    set S(x) 1.0
    load $name -silent
}

proc level {kind id args} {
    global S
    lappend S(levels) [list $kind $id {*}$args]
    set S(row,$id) {}
}

# place a device in row ROW at the running x (or at x given); nets in pin
# order: drain gate source for a MOSFET, top bottom for a resistor
proc dev {row inst cell nets {gap -1}} {
    global S cellinfo devgap
    if {$gap < 0} { set gap $devgap }
    lassign [lindex $cellinfo($cell) 0] x1 y1 x2 y2
    if {![info exists S(xr,$row)]} { set S(xr,$row) $S(x) }
    set rot [expr {[string match rotsa_res* $cell] && [rowdir $row] ne "both" ? 90 : 0}]
    if {$rot} { lassign [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] x1 y1 x2 y2 }
    set x [expr {$S(xr,$row) + $gap - $x1}]
    set S(xr,$row) [expr {$x + $x2}]
    lappend S(row,$row) [list $inst $cell $x $rot $nets]
}

proc rowdir {row} {
    global S
    foreach lv $S(levels) { if {[lindex $lv 1] eq $row} { return [lindex $lv 2] } }
    return ""
}

proc skip {row dx} {
    global S
    if {![info exists S(xr,$row)]} { set S(xr,$row) $S(x) }
    set S(xr,$row) [expr {$S(xr,$row) + $dx}]
}

proc at {row x} { global S; set S(xr,$row) $x }

# place a device centred at x
proc put {row inst cell nets x} {
    global S
    lassign [cellbox $cell 0] x1 y1 x2 y2
    lappend S(row,$row) [list $inst $cell $x 0 $nets]
    set S(xr,$row) [expr {$x + $x2}]
}

proc align {row other} {
    global S
    set S(xr,$row) [expr {max($S(xr,$row), $S(xr,$other))}]
    set S(xr,$other) $S(xr,$row)
}

proc riser {net x} { global S; lappend S(risers) [list $net $x] }

# stretch a net's tracks to x, to match its wiring to a twin net
proc reach {net chan x} { global S; lappend S(reach) [list $net $chan $x] }
# a track of a static net, spanning x1 to x2 in a channel, between nets
# that must not couple; its riser ties it to the rail
proc shield {net chan x1 x2} {
    global S
    lappend S(shields) [list $net $chan]
    reach $net $chan $x1
    reach $net $chan $x2
}
proc export {net {chan ""}} { global S; lappend S(ports) $net; set S(portchan,$net) $chan }

# fixed tracks of a channel, bottom up; nets in one group share a track
proc order {chan groups} { global S; set S(order,$chan) $groups }
proc tie {inst} { global S; lappend S(ties) $inst }

# MIM capacitor above the strip's top rail; bottom plate and top plate
# drop as metal3 risers into the channel below the rail
proc cap {inst cell x nets} { global S; lappend S(caps) [list $inst $cell $x $nets] }

proc rowtype {cell} {
    if {[string match rotsa_nfet* $cell]} { return n }
    if {[string match rotsa_pfet* $cell]} { return p }
    return r
}

# absolute pin rectangles of a placed device
proc pinrects {cell x y rot} {
    global cellinfo
    set out {}
    foreach r [lindex $cellinfo($cell) 1] {
        lassign $r a b c d
        if {$rot} { lassign [list $b [expr {-$c}] $d [expr {-$a}]] a b c d }
        lappend out [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    }
    return $out
}

proc cellbox {cell rot} {
    global cellinfo
    lassign [lindex $cellinfo($cell) 0] x1 y1 x2 y2
    if {$rot} { return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
    return [list $x1 $y1 $x2 $y2]
}

proc tapstrip {type x1 x2 yc} {
    global railw
    if {$type eq "vss"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $cont [expr {$x1 + 0.4}] [expr {$yc - 0.085}] [expr {$x2 - 0.4}] [expr {$yc + 0.085}]
    rect li    [expr {$x1 + 0.25}] [expr {$yc - 0.085}] [expr {$x2 - 0.25}] [expr {$yc + 0.085}]
    rect $diff [expr {$x1 + 0.2}] [expr {$yc - 0.21}] [expr {$x2 - 0.2}] [expr {$yc + 0.21}]
    rect mcon  [expr {$x1 + 0.4}] [expr {$yc - 0.085}] [expr {$x2 - 0.4}] [expr {$yc + 0.085}]
    set h [expr {$railw / 2.0}]
    rect m1    $x1 [expr {$yc - $h}] $x2 [expr {$yc + $h}]
    rect m2    $x1 [expr {$yc - $h}] $x2 [expr {$yc + $h}]
    rect via1  [expr {$x1 + 0.3}] [expr {$yc - 0.13}] [expr {$x2 - 0.3}] [expr {$yc + 0.13}]
}

proc finish {} {
    global S pitch trackw stubw edge railw cellinfo
    set pinlist {}
    set xmax 0

    # rows: x extent and height
    foreach lv $S(levels) {
        lassign $lv kind id
        if {$kind ne "row"} { continue }
        set h 0
        foreach d $S(row,$id) {
            lassign $d inst cell x rot nets
            lassign [cellbox $cell $rot] x1 y1 x2 y2
            set h [expr {max($h, $y2 - $y1)}]
            set xmax [expr {max($xmax, $x + $x2)}]
        }
        set S(h,$id) [expr {$h + 0.3}]
    }
    foreach c $S(caps) {
        lassign $c inst cell x nets
        lassign [cellbox $cell 0] x1 y1 x2 y2
        set xmax [expr {max($xmax, $x + $x2)}]
    }
    set xmax [expr {$xmax + 1.0}]
    set S(xmax) $xmax

    # cap drops: the first free column from the plate's right edge inwards
    set taken {}
    foreach rs $S(risers) { lappend taken [lindex $rs 1] }
    foreach c $S(caps) {
        lassign $c inst cell x nets
        lassign [pinrects $cell $x 0 0] top plate
        set drops {}
        foreach {lo hi} [list [expr {[lindex $top 0] + 0.3}] [expr {[lindex $top 2] - 0.3}] \
                              [expr {[lindex $plate 0] + 0.3}] [expr {[lindex $plate 2] - 0.3}]] \
                net $nets {
            set found ""
            foreach rs $S(risers) {
                lassign $rs rn rxx
                if {$rn eq $net && $rxx >= $lo && $rxx <= $hi} { set found $rxx }
            }
            for {set k 0} {$found eq "" && $k <= int(($hi - $lo) / 0.05)} {incr k} {
                set cx [expr {$hi - $k * 0.05}]
                set ok 1
                foreach t $taken { if {abs($t - $cx) < 0.85} { set ok 0; break } }
                if {$ok} { set found $cx; break }
            }
            if {$found eq ""} { error "$S(name): no free column under $inst" }
            lappend drops $found
            if {[lsearch -real $taken $found] < 0} { lappend taken $found }
        }
        set S(drops,$inst) $drops
    }

    # pins of every device, and the level each pin drops into
    set n [llength $S(levels)]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $S(levels) $i] kind id dir
        if {$kind ne "row"} { continue }
        foreach d $S(row,$id) {
            lassign $d inst cell x rot nets
            set t [rowtype $cell]
            set k 0
            foreach net $nets {
                if {$t eq "n"} { set to [expr {$k == 1 ? $i + 1 : $i - 1}] }
                if {$t eq "p"} { set to [expr {$k == 1 ? $i - 1 : $i + 1}] }
                if {$t eq "r"} {
                    set up [expr {$dir eq "up" || ($dir eq "both" && $k == 0)}]
                    set to [expr {$up ? $i + 1 : $i - 1}]
                }
                if {$net ne "-" && !($k == 1 && [lsearch $S(ties) $inst] >= 0)} {
                    lappend pinlist [list $inst $k $net $to]
                }
                incr k
            }
        }
    }

    # nets of each channel: pins that do not end on a rail of their own net
    for {set i 0} {$i < $n} {incr i} { set S(nets,$i) {} }
    foreach p $pinlist {
        lassign $p inst k net to
        lassign [lindex $S(levels) $to] kind id
        if {$kind ne "chan"} { error "$inst pin $k does not face a channel" }
        set far [expr {$to > [levelof $inst] ? $to + 1 : $to - 1}]
        set fl [lindex $S(levels) $far]
        if {[lindex $fl 0] eq "rail" && [lindex $fl 1] eq $net} { continue }
        if {[lsearch $S(nets,$to) $net] < 0} { lappend S(nets,$to) $net }
    }
    foreach sh $S(shields) {
        lassign $sh net chan
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $S(levels) $i 1] eq $chan && [lsearch $S(nets,$i) $net] < 0} { lappend S(nets,$i) $net }
        }
    }
    foreach c $S(caps) {
        foreach net [lindex $c 3] {
            set to [expr {$n - 2}]
            if {[lsearch $S(nets,$to) $net] < 0} { lappend S(nets,$to) $net }
        }
    }

    # x extent of each net in each channel: pins, cap drops, risers, ports
    foreach p $pinlist {
        lassign $p inst k net to
        if {[lsearch $S(nets,$to) $net] < 0} { continue }
        lassign [instof $inst] cell x rot
        lassign [lindex [pinrects $cell $x 0 $rot] $k] a b c
        lappend xs($to,$net) [expr {($a + $c) / 2.0}]
    }
    foreach c $S(caps) {
        lassign $c inst cell x nets
        lassign $S(drops,$inst) tx bx
        lappend xs([expr {$n - 2}],[lindex $nets 0]) $tx
        lappend xs([expr {$n - 2}],[lindex $nets 1]) $bx
    }
    foreach rs $S(risers) {
        lassign $rs net x
        for {set i 0} {$i < $n} {incr i} {
            if {[lsearch $S(nets,$i) $net] >= 0} { lappend xs($i,$net) $x }
        }
    }
    foreach net $S(ports) {
        set pc $S(portchan,$net)
        for {set i 0} {$i < $n} {incr i} {
            if {$pc ne "" && [lindex $S(levels) $i 1] ne $pc} { continue }
            if {[lsearch $S(nets,$i) $net] >= 0} { lappend xs($i,$net) 0; break }
        }
    }
    foreach rs $S(reach) {
        lassign $rs net chan x
        for {set i 0} {$i < $n} {incr i} {
            if {[string match $chan [lindex $S(levels) $i 1]] && [lsearch $S(nets,$i) $net] >= 0} { lappend xs($i,$net) $x }
        }
    }

    # which side each net's pins come from: below only, both, above only
    foreach p $pinlist {
        lassign $p inst k net to
        set from [expr {[levelof $inst] < $to ? 1 : 2}]
        if {[info exists side($to,$net)]} {
            set side($to,$net) [expr {$side($to,$net) | $from}]
        } else {
            set side($to,$net) $from
        }
    }

    # tracks shared by nets that do not overlap, taken left to right; nets
    # fed from below lie under nets fed from both sides, and those under
    # nets fed from above, so stubs from the two rows never cross
    for {set i 0} {$i < $n} {incr i} {
        set base 0
        set fixed {}
        set cid [lindex $S(levels) $i 1]
        if {[info exists S(order,$cid)]} {
            foreach group $S(order,$cid) {
                set prev ""
                foreach net $group {
                    if {[lsearch $S(nets,$i) $net] < 0} { error "$S(name): $net has no pin in $cid" }
                    set v [lsort -real $xs($i,$net)]
                    if {$prev ne "" && !([lindex $v 0] > $prev + 0.9 || [lindex $v end] + 0.9 < $plo)} {
                        error "$S(name): $group overlap in $cid"
                    }
                    set prev [lindex $v end]
                    set plo [lindex $v 0]
                    set S(tk,$i,$net) $base
                    lappend fixed $net
                }
                incr base
            }
        }
        foreach class {1 3 2} {
            set spans {}
            foreach net $S(nets,$i) {
                set c [expr {[info exists side($i,$net)] ? $side($i,$net) : 3}]
                if {$c != $class || [lsearch $fixed $net] >= 0} { continue }
                set v [lsort -real $xs($i,$net)]
                lappend spans [list $net [lindex $v 0] [lindex $v end]]
            }
            set ends {}
            foreach sp [lsort -real -index 1 $spans] {
                lassign $sp net lo hi
                set t 0
                while {$t < [llength $ends] && [lindex $ends $t] + 0.9 > $lo} { incr t }
                if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
                set S(tk,$i,$net) [expr {$base + $t}]
            }
            incr base [llength $ends]
        }
        set S(nt,$i) $base
    }

    # level heights, bottom-up
    set y 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $S(levels) $i] kind id
        set S(y0,$i) $y
        switch $kind {
            rail { set h 1.0 }
            chan {
                set nt $S(nt,$i)
                set h [expr {$nt ? 2 * $edge + ($nt - 1) * $pitch : 0.6}]
            }
            row  { set h $S(h,$id) }
        }
        set y [expr {$y + $h}]
        set S(y1,$i) $y
    }
    set S(ymax) $y

    # place devices
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $S(levels) $i] kind id
        if {$kind ne "row"} { continue }
        foreach d $S(row,$id) {
            lassign $d inst cell x rot nets
            lassign [cellbox $cell $rot] x1 y1 x2 y2
            switch [rowtype $cell] {
                n { set yc [expr {$S(y1,$i) - 0.15 - $y2}] }
                p { set yc [expr {$S(y0,$i) + 0.15 - $y1}] }
                r { set yc [expr {($S(y0,$i) + $S(y1,$i)) / 2.0 - ($y1 + $y2) / 2.0}] }
            }
            set S(pos,$inst) [list $x $yc $rot $cell]
            box values [um $x] [um $yc] [um $x] [um $yc]
            if {$rot} {
                getcell $cell 90 child 0 0 parent [um $x] [um $yc]
            } else {
                getcell $cell child 0 0 parent [um $x] [um $yc]
            }
        }
    }

    # track positions
    for {set i 0} {$i < $n} {incr i} {
        foreach net $S(nets,$i) {
            set S(track,$i,$net) [expr {$S(y0,$i) + $edge + $S(tk,$i,$net) * $pitch}]
            set S(span,$i,$net) {}
        }
    }
    foreach rs $S(reach) {
        lassign $rs net chan x
        for {set i 0} {$i < $n} {incr i} {
            if {[string match $chan [lindex $S(levels) $i 1]] && [info exists S(track,$i,$net)]} { lappend S(span,$i,$net) $x }
        }
    }

    # stubs from pins to tracks or rails
    set stubs {}
    foreach p $pinlist {
        lassign $p inst k net to
        lassign $S(pos,$inst) x yc rot cell
        set r [lindex [pinrects $cell $x $yc $rot] $k]
        lassign $r a b c d
        set px [expr {($a + $c) / 2.0}]
        set py [expr {($b + $d) / 2.0}]
        set up [expr {$to > [levelof $inst]}]
        set far [expr {$up ? $to + 1 : $to - 1}]
        set fl [lindex $S(levels) $far]
        set hw [expr {$stubw / 2.0}]
        if {[lindex $fl 0] eq "rail" && [lindex $fl 1] eq $net} {
            set ty [expr {($S(y0,$far) + $S(y1,$far)) / 2.0}]
            rect m1 [expr {$px - $hw}] $py [expr {$px + $hw}] $ty
            lappend stubs [list $px [expr {min($ty, $py)}] [expr {max($ty, $py)}] $net $inst]
            continue
        }
        set ty $S(track,$to,$net)
        rect m1 [expr {$px - $hw}] $py [expr {$px + $hw}] $ty
        via1 $px $ty
        lappend stubs [list $px [expr {min($ty, $py)}] [expr {max($ty, $py)}] $net $inst]
        lappend S(span,$to,$net) $px
    }

    # stubs of two nets must clear each other, as must risers
    set ns [llength $stubs]
    for {set i 0} {$i < $ns} {incr i} {
        lassign [lindex $stubs $i] x1 a1 b1 n1 i1
        for {set j [expr {$i + 1}]} {$j < $ns} {incr j} {
            lassign [lindex $stubs $j] x2 a2 b2 n2 i2
            if {$n1 ne $n2 && abs($x1 - $x2) < 0.42 && $a1 < $b2 + 0.2 && $a2 < $b1 + 0.2} {
                error "$S(name): stubs of $i1 ($n1) and $i2 ($n2) collide at x $x1"
            }
        }
    }
    set rx [lsort -real -index 1 $S(risers)]
    for {set i 1} {$i < [llength $rx]} {incr i} {
        if {[lindex $rx $i 1] - [lindex $rx [expr {$i - 1}] 1] < 0.8} {
            error "$S(name): risers [lindex $rx $i 0] and [lindex $rx [expr {$i - 1}] 0] too close at [lindex $rx $i 1]"
        }
    }

    # dummies: gate pad strapped to its left diffusion
    foreach inst $S(ties) {
        lassign $S(pos,$inst) x yc rot cell
        lassign [pinrects $cell $x $yc $rot] sd g
        lassign $sd a b c d
        lassign $g e f gg h
        set gx [expr {($e + $gg) / 2.0}]
        rect m1 $a $f $gx $h
        if {[rowtype $cell] eq "n"} {
            rect m1 $a [expr {$d - 0.1}] $c $h
        } else {
            rect m1 $a $f $c [expr {$b + 0.1}]
        }
    }

    # capacitors above the top rail, dropping into the channel below it
    set ct [expr {$n - 2}]
    foreach c $S(caps) {
        lassign $c inst cell x nets
        lassign [cellbox $cell 0] x1 y1 x2 y2
        set yc [expr {$S(ymax) + 0.8 - $y1}]
        box values [um $x] [um $yc] [um $x] [um $yc]
        getcell $cell child 0 0 parent [um $x] [um $yc]
        lassign [pinrects $cell $x $yc 0] top plate
        lassign $nets ntop nbot
        lassign $top a b cc d
        lassign $plate e f g h
        lassign $S(drops,$inst) tx bx
        set vy [expr {$f - 1.5}]
        rect m4 [expr {$tx - 0.25}] $vy [expr {$tx + 0.25}] [expr {($b + $d) / 2.0}]
        via3 $tx $vy
        set ty $S(track,$ct,$ntop)
        rect m3 [expr {$tx - 0.2}] $ty [expr {$tx + 0.2}] $vy
        via2 $tx $ty
        lappend S(span,$ct,$ntop) $tx
        set ty $S(track,$ct,$nbot)
        rect m3 [expr {$bx - 0.2}] $ty [expr {$bx + 0.2}] [expr {$f + 0.1}]
        via2 $bx $ty
        lappend S(span,$ct,$nbot) $bx
        set S(ytop) [expr {$yc + $y2}]
    }

    # risers join a net's tracks and rails
    foreach rs $S(risers) {
        lassign $rs net x
        set ys {}
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $S(levels) $i] kind id
            if {$kind eq "chan" && [info exists S(track,$i,$net)]} {
                lappend ys $S(track,$i,$net)
                lappend S(span,$i,$net) $x
            }
            if {$kind eq "rail" && $id eq $net} {
                lappend ys [expr {($S(y0,$i) + $S(y1,$i)) / 2.0}]
            }
        }
        if {[llength $ys] < 2} { error "riser $net at $x joins [llength $ys] levels" }
        set ys [lsort -real $ys]
        rect m3 [expr {$x - 0.2}] [lindex $ys 0] [expr {$x + 0.2}] [lindex $ys end]
        foreach yy $ys { via2 $x $yy }
    }

    # ports reach the left edge on their lowest track
    set S(portys) {}
    foreach net $S(ports) {
        set pc $S(portchan,$net)
        for {set i 0} {$i < $n} {incr i} {
            if {$pc ne "" && [lindex $S(levels) $i 1] ne $pc} { continue }
            if {[info exists S(track,$i,$net)]} {
                lappend S(span,$i,$net) 0
                lappend S(portys) $net $S(track,$i,$net)
                break
            }
        }
    }

    # tracks, and a check that every net is joined across its channels
    set seen [dict create]
    for {set i 0} {$i < $n} {incr i} {
        foreach net $S(nets,$i) {
            set sx [lsort -real $S(span,$i,$net)]
            set y $S(track,$i,$net)
            set h [expr {$trackw / 2.0}]
            rect m2 [expr {[lindex $sx 0] - 0.2}] [expr {$y - $h}] [expr {[lindex $sx end] + 0.2}] [expr {$y + $h}]
            dict incr seen $net
        }
    }
    dict for {net cnt} $seen {
        if {$cnt > 1 && [lsearch -index 0 $S(risers) $net] < 0} {
            error "$S(name): net $net has tracks in $cnt channels and no riser"
        }
    }

    # rails, taps and wells
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $S(levels) $i] kind id
        if {$kind ne "rail"} { continue }
        set yc [expr {($S(y0,$i) + $S(y1,$i)) / 2.0}]
        set S(rail,$id) $yc
        tapstrip $id 0 $xmax $yc
        if {$id eq "vdd"} {
            set nw0 $yc
            for {set j [expr {$i - 1}]} {$j >= 0} {incr j -1} {
                lassign [lindex $S(levels) $j] k2 id2
                if {$k2 eq "row"} { set nw0 $S(y0,$j); break }
            }
            rect nwell 0 $nw0 $xmax [expr {$yc + 0.5}]
        }
    }

    # block port labels, for a block's own LVS
    foreach {net y} $S(portys) {
        box values [um 0] [um [expr {$y - 0.19}]] [um 0.3] [um [expr {$y + 0.19}]]
        label $net c m2
        port make
    }
    foreach id {vdd vss} {
        if {[info exists S(rail,$id)]} {
            box values [um 0] [um [expr {$S(rail,$id) - 0.25}]] [um 0.3] [um [expr {$S(rail,$id) + 0.25}]]
            label $id c m2
            port make
        }
    }
    if {![info exists S(ytop)]} { set S(ytop) $S(ymax) }
    set ::shieldys($S(name)) {}
    foreach sh $S(shields) {
        lassign $sh net chan
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $S(levels) $i 1] eq $chan} { lappend ::shieldys($S(name)) $S(track,$i,$net) }
        }
    }
    save $S(name)
    set ::blocks($S(name)) [list $xmax $S(ytop) $S(portys) [array get S rail,*]]
}

proc instof {inst} {
    global S
    foreach lv $S(levels) {
        lassign $lv kind id
        if {$kind ne "row"} { continue }
        set d [lsearch -index 0 -inline $S(row,$id) $inst]
        if {$d ne ""} { return [lrange $d 1 3] }
    }
    error "no device $inst"
}

proc levelof {inst} {
    global S
    set n [llength $S(levels)]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $S(levels) $i] kind id
        if {$kind eq "row" && [lsearch -index 0 $S(row,$id) $inst] >= 0} { return $i }
    }
    error "no row holds $inst"
}

# x of a placed device's pin (0 left, 1 gate, 2 right)
proc pinx {inst k} {
    global S
    foreach lv $S(levels) {
        lassign $lv kind id
        if {$kind ne "row"} { continue }
        set d [lsearch -index 0 -inline $S(row,$id) $inst]
        if {$d eq ""} { continue }
        lassign $d inst cell x rot
        lassign [lindex [pinrects $cell $x 0 $rot] $k] a b c
        return [expr {($a + $c) / 2.0}]
    }
    error "no device $inst"
}

# an nfet and a pfet on one column
# with different gate nets the pfet moves right, to clear the gate stubs
proc pair {ninst ncell nnets pinst pcell pnets {gap -1}} {
    global S cellinfo devgap
    if {$gap < 0} { set gap $devgap }
    foreach r {n p} { if {![info exists S(xr,$r)]} { set S(xr,$r) $S(x) } }
    lassign [cellbox $ncell 0] a b c d
    lassign [cellbox $pcell 0] e f g h
    set dx [expr {[lindex $nnets 1] eq [lindex $pnets 1] ? 0 : 0.5}]
    set x [expr {max($S(xr,n) - $a, $S(xr,p) - $e - $dx) + $gap}]
    lappend S(row,n) [list $ninst $ncell $x 0 $nnets]
    lappend S(row,p) [list $pinst $pcell [expr {$x + $dx}] 0 $pnets]
    set S(xr,n) [expr {$x + $c}]
    set S(xr,p) [expr {$x + $dx + $g}]
}

# the usual CMOS strip: vss rail, nfets, gates, pfets, vdd rail
proc cmos {name} {
    strip $name
    level rail vss
    level chan nsd
    level row n
    level chan g
    level row p
    level chan psd
    level rail vdd
}

# ============================================================================
# Blocks
# ============================================================================

# ----------------------------------------------------------------------------
# clkbuf: gated clock and its four drivers
# ----------------------------------------------------------------------------

proc draw_clkbuf {} {
    set n05 [mos nfet_01v8 0.5 0.15]
    set n1  [mos nfet_01v8 1 0.15]
    set n2  [mos nfet_01v8 2 0.15]
    set p1  [mos pfet_01v8 1 0.15]
    set p2  [mos pfet_01v8 2 0.15]
    set p4  [mos pfet_01v8 4 0.15]

    cmos rotsa_clkbuf
    pair MNI1  $n05 {pdb pd vss}          MPI1  $p1 {pdb pd vdd}
    pair MNG1b $n2  {vss pdb nG1}         MPG1b $p2 {vdd pdb g1}
    pair MNG1a $n2  {g1 clk nG1}          MPG1a $p2 {g1 clk vdd} 0.3
    pair MNI2  $n2  {clk_comp g1 vss}     MPI2  $p4 {clk_comp g1 vdd}
    pair MNI3  $n2  {vss g1 clk_th}       MPI3  $p4 {vdd g1 clk_th}
    pair MNI4  $n1  {clk_dff g1 vss}      MPI4  $p2 {clk_dff g1 vdd}
    pair MNI5  $n1  {vss g1 clk_seq}      MPI5  $p2 {vdd g1 clk_seq}

    riser pdb      [pinx MNI1 0]
    riser g1       [pinx MNG1a 0]
    riser clk_comp [pinx MNI2 0]
    riser clk_th   [pinx MNI3 2]
    riser clk_dff  [pinx MNI4 0]
    riser clk_seq  [pinx MNI5 2]
    foreach p {clk pd clk_comp clk_th clk_dff clk_seq} { export $p }
    finish
}

# ----------------------------------------------------------------------------
# dff: retiming flip-flop with reset
# ----------------------------------------------------------------------------

proc draw_dff {} {
    set n05 [mos nfet_01v8 0.5 0.15]
    set n1  [mos nfet_01v8 1 0.15]
    set n2  [mos nfet_01v8 2 0.15]
    set n3  [mos nfet_01v8 3 0.15]
    set p05 [mos pfet_01v8 0.5 0.15]
    set p1  [mos pfet_01v8 1 0.15]
    set p2  [mos pfet_01v8 2 0.15]
    set p4  [mos pfet_01v8 4 0.15]
    set p6  [mos pfet_01v8 6 0.15]

    cmos rotsa_dff

    # master, its input first to keep the comparator's load short
    pair MNT1  $n1  {d clkb m1}       MPT1  $p1 {d clk m1}
    pair MNI1  $n2  {clkb clk vss}    MPI1  $p4 {clkb clk vdd}
    pair MNI2  $n05 {rst rstb vss}    MPI2  $p1 {rst rstb vdd}
    pair MNG1a $n2  {m2 m1 nG1}       MPG1a $p2 {m2 m1 vdd}
    pair MNG1b $n2  {vss rstb nG1}    MPG1b $p2 {vdd rstb m2}
    pair MF1c  $n05 {m1 clk f2}       MF1b  $p05 {m1 clkb f1}
    pair MF1d  $n05 {vss m2 f2}       MF1a  $p05 {vdd m2 f1}

    # slave
    pair MNT2  $n2  {m2 clk s1}       MPT2  $p2 {m2 clkb s1}
    pair MNG2a $n05 {s2 s1 vss}       MPG2a $p2 {s2 s1 pG2}
    pair MNG2b $n05 {vss rst s2}      MPG2b $p2 {vdd rst pG2}
    pair MF2c  $n05 {s1 clkb f4}      MF2b  $p05 {s1 clk f3}
    pair MF2d  $n05 {vss s2 f4}       MF2a  $p05 {vdd s2 f3}

    # complement slave
    pair MNI5  $n1  {m3 m2 vss}       MPI5  $p2 {m3 m2 vdd}
    pair MNT3  $n2  {m3 clk s3}       MPT3  $p2 {m3 clkb s3}
    pair MF3c  $n05 {s3 clkb f6}      MF3b  $p05 {s3 clk f5}
    pair MF3d  $n05 {vss s1 f6}       MF3a  $p05 {vdd s1 f5}

    # outputs
    pair MNI3  $n3  {q s1 vss}        MPI3  $p6 {q s1 vdd}
    pair MNI4  $n3  {vss s3 qb}       MPI4  $p6 {vdd s3 qb}

    riser clkb [pinx MNI1 0]
    riser rst  [pinx MNI2 0]
    riser d    [pinx MNT1 0]
    riser m1   [pinx MNG1a 1]
    riser m2   [pinx MNG1b 1]
    riser s1   [pinx MNT2 2]
    riser s2   [pinx MNG2b 1]
    riser m3   [pinx MNI5 0]
    riser s3   [pinx MNT3 2]
    riser q    [pinx MNI3 0]
    riser qb   [pinx MNI4 2]
    foreach p {d clk rstb q qb} { export $p }
    finish
}

# ----------------------------------------------------------------------------
# comp: StrongARM with SR latch
# ----------------------------------------------------------------------------
# The StrongARM is mirror-symmetric about its tail: x1 and x2, a and b
# must see equal capacitance within about 1%, since each 1% is about 1 mV
# of input offset. The input pair is a cross-quad on two rows, common
# centroid and still mirror-symmetric, and the SR latch is split into
# mirrored halves at the two ends.

proc draw_comp {} {
    set nin [mos nfet_01v8_lvt 2 0.35]
    set n4  [mos nfet_01v8 4 0.15]
    set n2  [mos nfet_01v8 2 0.15]
    set n1  [mos nfet_01v8 1 0.15]
    set p1  [mos pfet_01v8 1 0.15]
    set p2  [mos pfet_01v8 2 0.15]
    set p3  [mos pfet_01v8 3 0.15]

    strip rotsa_comp
    level rail vss
    level chan c0
    level row t
    level chan c1
    level rail vss
    level chan c1b
    level row n
    level chan g
    level row p
    level chan psd
    level rail vdd

    # StrongARM, mirrored about xc
    set xc 11.5
    foreach {inst cell nets x} [list \
        MNI1 $n1  {sa a vss}    -5.5  MNI2 $n1  {vss b sb}    5.5 \
        M3   $n2  {a b x1}      -2.8  M4   $n2  {x2 a b}      2.8 \
        M1a  $nin {x1 inp tail} -1.0  M2a  $nin {tail inn x2} 1.0] {
        put n $inst $cell $nets [expr {$xc + $x}]
    }
    foreach {inst cell nets x} [list \
        MPI1 $p2  {sa a vdd}    -5.5  MPI2 $p2  {vdd b sb}    5.5 \
        MR1  $p1  {a clk vdd}   -4.4  MR2  $p1  {vdd clk b}   4.4 \
        M5   $p2  {a b vdd}     -2.8  M6   $p2  {vdd a b}     2.8 \
        MR3  $p1  {x1 clk vdd}  -1.0  MR4  $p1  {vdd clk x2}  1.0] {
        put p $inst $cell $nets [expr {$xc + $x}]
    }
    foreach {inst cell nets x} [list \
        MD1  $nin {vss vss vss} -2.8  MD2  $nin {vss vss vss} 2.8 \
        M2b  $nin {x2 inn tail} -1.4  M1b  $nin {tail inp x1} 1.4 \
        MT   $n4  {tail clk vss} 0] {
        put t $inst $cell $nets [expr {$xc + $x}]
    }
    tie MD1
    tie MD2

    riser tail [expr {$xc}]
    foreach {net x} {x1 0.9 inp 1.9 a 3.7 sa 5.72 vss 10.8} twin {x2 inn b sb vss} {
        riser $net  [expr {$xc - $x}]
        riser $twin [expr {$xc + $x}]
    }
    # SR latch, its halves mirrored: qb from sa and q, q from sb and qb
    foreach {inst cell nets x} [list \
        MNG2b $n1 {vss q qb}   -9.6  MNG1b $n1 {q qb vss}   9.6 \
        MNG2a $n1 {qb sa vss}  -7.6  MNG1a $n1 {vss sb q}   7.6] {
        put n $inst $cell $nets [expr {$xc + $x}]
    }
    foreach {inst cell nets x} [list \
        MPG2b $p3 {vdd q pG2}  -9.6  MPG1b $p3 {pG1 qb vdd}  9.6 \
        MPG2a $p3 {qb sa pG2}  -7.6  MPG1a $p3 {pG1 sb q}   7.6] {
        put p $inst $cell $nets [expr {$xc + $x}]
    }

    riser clk [expr {$xc - 8.2}]
    riser clk [expr {$xc + 8.2}]
    # In c0 x1 lies lower than x2, with longer stubs and riser; x2's track
    # there is lengthened to match. The tracks of a and b lie next to their
    # rows, since 1 fF more on both costs about 60 ps of decision at ss_cold.
    reach x2 c0 [expr {$xc - 3.2}]
    order c0  {{} x1 tail x2}
    order c1  {inp clk inn}
    order c1b {{x1 x2} tail {sa sb qb q} {a b}}
    order g   {{inp inn} q {sa b} {a sb} qb clk}
    order psd {{a b} {x1 x2} {sa sb pG1 pG2} {q qb}}
    riser qb  [pinx MNG2b 2]
    riser q   [pinx MNG1b 0]
    foreach p {inp inn clk} { export $p }
    export q g
    finish
}

# ----------------------------------------------------------------------------
# th: master-slave track-and-hold
# ----------------------------------------------------------------------------
# The master halves mirror about the shunt switch, their capacitors side by
# side above. The slave switches and hold capacitors sit at the port edge,
# away from the master's input switches, so the held outputs never run
# beside a tracking net. In the lowest channel a vss track lies between the
# input and output ports.

proc draw_th {} {
    set units   10
    set n05     [mos nfet_01v8 0.5 0.15]
    set n2      [mos nfet_01v8 2 0.15]
    set nbias   [mos nfet_01v8 2 1]
    set nsw     [mos nfet_01v8_lvt 2 0.35]
    set nss     [mos nfet_01v8_lvt 3 0.35]
    set namp    [mos nfet_01v8_lvt 8 0.35]
    set p05     [mos pfet_01v8 0.5 0.15]
    set p1      [mos pfet_01v8 1 0.15]
    set p4      [mos pfet_01v8 4 0.15]
    set pbias   [mos pfet_01v8 4 1]
    set psw     [mos pfet_01v8_lvt 2 0.35]
    set pss     [mos pfet_01v8_lvt 6 0.35]
    set rbias   [res res_high_po_0p35 20]
    set rdeg    [res res_high_po_0p69 10.6]
    set rload   [res res_high_po_0p69 3.9]
    set cbias   [mim 10 10]
    set chold   [mim 3.6 3.6]
    set cslave  [mim 4.3 4.3]

    strip rotsa_th
    level row rb up
    level chan rbc
    level row r up
    level chan rc
    level rail vss
    level chan nsd
    level row n
    level chan g
    level row p
    level chan psd
    level rail vdd

    # slave switches at the port edge
    pair MNSSp $nss  {outp clk ap}  MPSSp $pss {outp clkb ap}
    pair MNSSn $nss  {an clk outn}  MPSSn $pss {an clkb outn} 1.2
    set xslave [expr {[pinx MNSSn 2] + 2.0}]
    skip n 2.0
    skip p 2.0

    # bias, with the clock inverter last, away from the held outputs
    pair MNI3 $n05   {pdb pd vss}    MPI3 $p1    {pdb pd vdd}
    pair MB1  $n05   {ib pd vss}     MB6  $p4    {vdd pd vtop}
    pair MB0  $nbias {ib ib vss}     MB3  $pbias {pb pb vdd}
    pair MB2  $nbias {pb ib vss}     MB5a $pbias {vb pb vdd}
    dev p MB5b $pbias {vdd pb vb}
    dev p MB4  $p05   {pb pdb vdd}
    align n p
    pair MNI1 $n2    {clkb clk vss}  MPI1 $p4    {clkb clk vdd}
    skip n 1.0

    # positive half, outside in
    for {set k 0} {$k < $units} {incr k} {
        pair MT1_$k $nbias {sp ib vss}   ML1_$k $pbias {ap pb vdd}
    }
    pair MA1   $namp {ap gp sp}     MTp   $psw {gp clk vb}
    pair MNSpb $nsw  {inp clkb bp}  MPSpb $psw {inp clk bp}

    # shunt between the halves
    pair MNSH  $nsw  {bp clk bn}    MPSH  $psw {bp clkb bn}

    # negative half, inside out
    pair MNSnb $nsw  {bn clkb inn}  MPSnb $psw {bn clk inn}
    pair MA2   $namp {sn gn an}     MTn   $psw {vb clk gn}
    for {set k 0} {$k < $units} {incr k} {
        pair MT2_$k $nbias {vss ib sn}   ML2_$k $pbias {vdd pb an}
    }

    # resistors below the vss rail
    set mid [pinx MNSH 1]
    at rb [expr {$xslave + 4.0}]
    dev rb RB2 $rbias {vss vb}
    dev rb RB1 $rbias {vb vtop} 2.0
    at r [expr {$mid - 16}]
    dev r RL1 $rload {vb ap}
    at r [expr {$mid - 7.5}]
    dev r RD  $rdeg  {sp sn}
    dev r RL2 $rload {an vb} 2.0

    # capacitors above the vdd rail: slave at the port edge, master beside
    # the shunt
    cap CSp $cslave 4.0 {outp vss}
    cap CSn $cslave 11.8 {outn vss}
    cap CB  $cbias  [expr {$mid - 23}] {vb vss}
    cap CMp $chold  [expr {$mid + 15}] {gp bp}
    cap CMn $chold  [expr {$mid + 21.8}] {gn bn}

    riser outp [pinx MNSSp 0]
    riser outn [pinx MNSSn 2]
    riser clkb [pinx MNI1 0]
    riser pdb  [pinx MNI3 0]
    riser ib   [pinx MB0 1]
    riser pb   [pinx MB2 0]
    riser vtop [pinx MB6 2]
    riser vb   [pinx MB5b 2]
    riser sp   [pinx MT1_0 0]
    riser ap   [pinx ML1_1 0]
    riser vss  [pinx MT1_5 2]
    riser gp   [pinx MTp 0]
    riser inp  [pinx MNSpb 0]
    riser bp   [pinx MNSH 0]
    riser bn   [pinx MPSH 2]
    riser inn  [pinx MNSnb 2]
    riser gn   [pinx MTn 2]
    riser an   [pinx ML2_1 2]
    riser sn   [pinx MT2_0 2]
    shield vss nsd 0 $xslave
    # an empty track above the inputs keeps attn off the pair's source sp
    order nsd {outp outn vss inp inn {}}
    foreach p {inp inn outp outn clk ib pd} { export $p }
    finish
}

# ----------------------------------------------------------------------------
# att: resistive divider with feed-forward capacitors
# ----------------------------------------------------------------------------
# The positive and negative dividers alternate in one row; the long bias
# resistor is ten equal segments in series.

proc draw_att {} {
    set segments 10
    set rdiv [res res_high_po_0p35 7.5]
    set rseg [res res_high_po_0p35 [expr {100.0 / $segments}]]
    set cff  [mim 2.4 2.4]

    strip rotsa_att
    level chan cb
    level row r both
    level chan ct
    level rail vss

    dev r Rp1 $rdiv {inp ap1}
    dev r Rn1 $rdiv {inn an1}
    dev r Rp2 $rdiv {ap2 ap1}
    dev r Rn2 $rdiv {an2 an1}
    dev r Rp3 $rdiv {ap2 outp}
    dev r Rn3 $rdiv {an2 outn}
    dev r Rp4 $rdiv {mid outp}
    dev r Rn4 $rdiv {mid outn}
    set t mid
    for {set k 0} {$k < $segments} {incr k} {
        set next [expr {$k == $segments - 1 ? "vcm" : "rm$k"}]
        if {$k % 2} { dev r RM$k $rseg [list $next $t] } else { dev r RM$k $rseg [list $t $next] }
        set t $next
    }

    cap Cp1 $cff 4.0 {inp outp}
    cap Cn1 $cff 10.0 {inn outn}

    riser outp [pinx Rp3 1]
    riser outn [pinx Rn4 1]
    foreach p {inp inn outp outn vcm} { export $p }
    finish
}

# ----------------------------------------------------------------------------
# gm: degenerated transconductor with output common-mode control
# ----------------------------------------------------------------------------
# Matched pairs are split in units and interdigitated A B B A between
# dummies: tail sources and input pair on their own rows, loads above.

proc draw_gm {} {
    set wtail 24;  set ltail 5;  set ntail 4
    set win   10;  set lin   0.5;  set npair 4
    set wcmt  12;  set lcmt  5;  set ncmt  2
    set wbias 24;  set lbias 5;  set nbias 4
    set wsense 4;  set wref 4;  set lcm 0.5
    set wdio  20;  set ldio  4;  set ndio  2
    set wload 14;  set lload 4;  set nload 2
    set wcmp  18;  set lcmp  2;  set ncmp  2
    set wcmd  20;  set lcmd  2;  set ncmd  2
    set lres  67.8
    set lshift 30

    set ntl  [mos nfet_01v8 [expr {double($wtail) / $ntail}] $ltail]
    set ncs  [mos nfet_01v8 [expr {double($wcmt) / $ncmt}] $lcmt]
    set nbs  [mos nfet_01v8 [expr {double($wbias) / $nbias}] $lbias]
    set nin  [mos nfet_01v8_lvt [expr {double($win) / $npair}] $lin]
    set nsense [mos nfet_01v8_lvt $wsense $lcm]
    set nref   [mos nfet_01v8_lvt $wref $lcm]
    set n05  [mos nfet_01v8 0.5 0.15]
    set pdi  [mos pfet_01v8 [expr {double($wdio) / $ndio}] $ldio]
    set pld  [mos pfet_01v8 [expr {double($wload) / $nload}] $lload]
    set pcm  [mos pfet_01v8 [expr {double($wcmp) / $ncmp}] $lcmp]
    set pcd  [mos pfet_01v8 [expr {double($wcmd) / $ncmd}] $lcmd]
    set p05  [mos pfet_01v8 0.5 0.15]
    set p1   [mos pfet_01v8 1 0.15]
    set rdeg [res res_high_po_0p69 $lres]
    set rls  [res res_high_po_0p35 $lshift]

    strip rotsa_gm
    level row rl up
    level chan rlc
    level row r up
    level chan rc
    level rail vss
    level chan c0
    level row t
    level chan c1
    level rail vss
    level chan c1b
    level row n
    level chan c2
    level row p
    level chan c3
    level rail vdd

    # tail sources, then the common-mode pair's sources
    dev t MTD1 $ntl {vss vss vss}
    foreach k {0 1 2 3 4 5 6 7} side {1 2 2 1 1 2 2 1} {
        if {$side == 1} { dev t MT1_$k $ntl {sp ib vss} } else { dev t MT2_$k $ntl {sn ib vss} }
    }
    dev t MTD2 $ntl {vss vss vss}
    foreach k {0 1 2 3} side {1 2 2 1} {
        if {$side == 1} { dev t MTC1_$k $ncs {sca ib vss} } else { dev t MTC2_$k $ncs {scb ib vss} }
    }
    tie MTD1
    tie MTD2

    # bias, input pair, common-mode pair
    dev n MNI1 $n05 {pdb pd vss}
    dev n MB1  $n05 {ib pd vss}
    for {set k 0} {$k < $nbias} {incr k} { dev n MB0_$k $nbs {ib ib vss} }
    for {set k 0} {$k < $nbias} {incr k} { dev n MB2_$k $nbs {pb ib vss} }
    dev n MD1 $nin {vss vss vss}
    foreach k {0 1 2 3 4 5 6 7} side {1 2 2 1 1 2 2 1} {
        if {$side == 1} { dev n M1_$k $nin {outn inp sp} } else { dev n M2_$k $nin {outp inn sn} }
    }
    dev n MD2 $nin {vss vss vss}
    tie MD1
    tie MD2
    dev n MC1 $nsense {vdd outp rsa}
    dev n MC2 $nref   {cmp vcm sca}
    dev n MC4 $nref   {cmp vcm scb}
    dev n MC3 $nsense {vdd outn rsb}

    # loads and common-mode feedback
    dev p MPI1 $p1  {pdb pd vdd}
    dev p MB4  $p05 {pb pdb vdd}
    dev p MPU  $p05 {cmp pdb vdd}
    for {set k 0} {$k < $ndio} {incr k} { dev p MB3_$k $pdi {pb pb vdd} }
    foreach k {0 1 2 3} side {1 2 2 1} {
        if {$side == 1} { dev p MP1_$k $pld {outp pb vdd} } else { dev p MP2_$k $pld {outn pb vdd} }
    }
    foreach k {0 1 2 3} side {1 2 2 1} {
        if {$side == 1} { dev p MPC1_$k $pcm {outp cmp vdd} } else { dev p MPC2_$k $pcm {outn cmp vdd} }
    }
    for {set k 0} {$k < $ncmd} {incr k} { dev p MPD_$k $pcd {cmp cmp vdd} }

    # degeneration resistor below the vss rail
    at r 10.0
    dev r RS $rdeg {sp sn}

    # level-shift resistors of the sense pairs, a row lower
    at rl [expr {[pinx MC1 0] - 2 * $lshift}]
    dev rl RLSp $rls {rsa sca}
    dev rl RLSn $rls {scb rsb} 2.0

    riser pdb [pinx MNI1 0]
    riser ib  [pinx MB1 0]
    riser pb  [pinx MB2_0 0]
    riser vss [pinx MB2_3 2]
    riser sp  [pinx M1_0 2]
    riser sn  [pinx M2_1 2]
    riser outn [pinx M1_3 0]
    riser outp [pinx M2_2 0]
    riser vdd [expr {[pinx MC1 0] - 0.6}]
    riser rsa [pinx MC1 2]
    riser sca [pinx MC2 2]
    riser cmp [pinx MPD_0 0]
    riser scb [pinx MC4 2]
    riser rsb [pinx MC3 2]
    # the outputs are the summer's inputs: an empty track between them
    order c1b {outn {} outp}
    order c3  {outp {} outn}
    # and the held inputs from th apart, for th's slave settling
    order c2  {inp {} inn}
    foreach p {inp inn outp outn vcm ib pd} { export $p }
    finish
}

# ============================================================================
# Top cell
# ============================================================================
# Blocks are stacked with their left edges aligned. Inter-block nets run on
# a metal3 bus at the left, reached by each block's port tracks in metal2.
# Power straps in metal3 at the right join the rails.

proc draw_core {} {
    global blocks busw buspitch

    # The inputs run between two static bias lines, away from the clocks: a
    # clock edge coupled into one input alone is an offset of the comparator.
    # The held outputs thp and thn run apart, with rstb between them, since
    # their mutual capacitance slows th's slave by its differential share.

    # block, then its ports mapped to core nets (bottom to top)
    set stack {
        rotsa_gm     {inp thp inn thn outp iop outn ion vcm vcm ib ibgm pd pd}
        rotsa_th     {inp attp inn attn outp thp outn thn clk clk_th ib ibth pd pd}
        rotsa_att    {inp vinp inn vinn outp attp outn attn vcm vcm}
        rotsa_clkbuf {clk clk pd pd clk_comp clk_comp clk_th clk_th clk_dff clk_dff clk_seq clk_seq}
        rotsa_comp   {inp vinp inn vinn clk clk_comp q q}
        rotsa_dff    {d q clk clk_dff rstb rstb q d qb db}
    }
    set bus {
        q clk_comp clk_th clk_dff d db clk clk_seq pd ibth vinp vinn ibgm
        attp attn vcm thp rstb thn iop ion
    }
    set ports {vinp vinn iop ion d db clk clk_seq pd ibth ibgm vcm rstb}
    set gap 2.0

    load core -silent
    set y 0
    set width 0
    set taps {}
    set shields {}
    foreach {blk map} $stack {
        lassign $blocks($blk) w h portys rails
        box values 0 [um $y] 0 [um $y]
        getcell $blk child 0 0 parent 0 [um $y]
        set width [expr {max($width, $w)}]
        foreach {net py} $portys {
            if {![dict exists $map $net]} { continue }
            lappend taps [dict get $map $net] [expr {$y + $py}]
        }
        foreach {key ry} $rails {
            lappend rl [lindex [split $key ,] 1] [expr {$y + $ry}] $w
        }
        foreach sy $::shieldys($blk) { lappend shields [expr {$y + $sy}] }
        set y [expr {$y + $h + $gap}]
    }
    set top [expr {$y - $gap}]

    # bus lines and their taps
    set k 0
    foreach net $bus {
        set x [expr {-1.0 - $k * $buspitch}]
        set ys {}
        foreach {tn ty} $taps {
            if {$tn ne $net} { continue }
            lappend ys $ty
            rect m2 $x [expr {$ty - 0.19}] 0.3 [expr {$ty + 0.19}]
            via2 $x $ty
        }
        if {[llength $ys] == 0} { error "bus net $net has no tap" }
        set ys [lsort -real $ys]
        set lo [expr {[lindex $ys 0] - 0.2}]
        set hi [expr {max([lindex $ys end] + 0.2, $lo + 1.0)}]
        rect m3 [expr {$x - $busw / 2}] $lo [expr {$x + $busw / 2}] $hi
        if {[lsearch $ports $net] >= 0} {
            box values [um [expr {$x - $busw / 2}]] [um $lo] [um [expr {$x + $busw / 2}]] [um [expr {$lo + 0.4}]]
            label $net c m3
            port make
        }
        incr k
    }

    # a block's shield tracks run on under the bus, between its port taps
    set xbus [expr {-1.0 - ([llength $bus] - 1) * $buspitch - $busw / 2}]
    foreach sy $shields {
        rect m2 $xbus [expr {$sy - 0.19}] 0.3 [expr {$sy + 0.19}]
    }

    # power straps
    set xv [expr {$width + 1.0}]
    set xs [expr {$width + 2.2}]
    foreach {net ry w} $rl {
        set sx [expr {$net eq "vdd" ? $xv : $xs}]
        rect m2 $w [expr {$ry - 0.25}] [expr {$sx + 0.3}] [expr {$ry + 0.25}]
        via2 $sx $ry
    }
    foreach net {vdd vss} sx [list $xv $xs] {
        rect m3 [expr {$sx - 0.4}] -2.0 [expr {$sx + 0.4}] $top
        box values [um [expr {$sx - 0.4}]] [um -2.0] [um [expr {$sx + 0.4}]] [um -1.6]
        label $net c m3
        port make
    }
    save core
    set ::corebox [list [expr {-1.0 - [llength $bus] * $buspitch}] -2.0 [expr {$xs + 0.4}] $top]
}

# ============================================================================
# Build
# ============================================================================

# A caller that sets nobuild sources the procedures alone.
if {![info exists nobuild]} {
    draw_clkbuf
    draw_dff
    draw_comp
    draw_th
    draw_att
    draw_gm
    draw_core
    load core
    gds write core.gds
    puts "core: [format {%.1f x %.1f um} [expr {[lindex $corebox 2] - [lindex $corebox 0]}] [expr {[lindex $corebox 3] - [lindex $corebox 1]}]]"
    quit -noprompt
}
