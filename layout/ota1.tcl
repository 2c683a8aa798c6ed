# Draws ota1 from the kit's device generators and writes $env(OTA1_GDS).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota1.tcl

set file [open $env(OTA1_NETLIST)]
set netlist [split [read $file] "\n"]
close $file
set gds $env(OTA1_GDS)

# SIZES AND NETS FROM THE NETLIST
proc instance {name} {
    global netlist
    foreach line $netlist {
        if {[string equal -nocase [lindex $line 0] $name]} {return $line}
    }
    error "no instance $name in $::env(OTA1_NETLIST)"
}

proc sizes {name} {
    set result [dict create]
    foreach word [lrange [instance $name] 1 end] {
        if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

set full [sizes xmainp]
set outsize [sizes xoutp0]
set average [sizes XRAP]
set miller [sizes XRCP]
set avgcap [sizes XCAP]
set millercap [sizes XCCP]

# DRAWING HELPERS
proc ongrid {value} {return [format %.3f [expr {round($value / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    set xa [ongrid [expr {min($x1, $x2)}]]; set xb [ongrid [expr {max($x1, $x2)}]]
    set ya [ongrid [expr {min($y1, $y2)}]]; set yb [ongrid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A via with its landing pads; via1 to via4 join metal n and n+1. Metal3 tracks are drawn
# last and only as far as the outermost via2 or via3 on them, to keep their capacitance down.
set reach [dict create]
proc via {n x y} {
    global reach
    if {$n == 2 || $n == 3} {
        set key [ongrid $y]
        if {[dict exists $reach $key]} {
            lassign [dict get $reach $key] low high
            dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set reach $key [list $x $x]
        }
    }
    if {$n == 5} {
        square m5 $x $y 1.4
        square m6 $x $y 2.0
        square via5 $x $y 1.0
        return
    }
    square m$n $x $y 0.32
    square m[expr {$n + 1}] $x $y 0.32
    square via$n $x $y 0.2
}

set cells [dict create]
proc device {type x y args} {
    global cells
    set key "$type $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$type {*}$args]
        load ota1
    }
    box values 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# With its gate contact on top only, the generator centres the cell, not the channel
proc mos {type w l x y} {
    device $type $x [expr {$y + 0.095}] w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0 botc 0
}

# Contact centre of a finger's terminal, from the generator's geometry
proc sd {l} {return [expr {$l / 2.0 + 0.19}]}
proc gate {w} {return [expr {$w / 2.0 + 0.22}]}
proc bar {l} {return [expr {$l / 2.0 + 0.65}]}

# Strap from a finger's source or drain out to its bar at x = xc + side * bar(l)
proc strap {xc y side w l} {
    set h [expr {max(0.08, min(0.16, $w / 2.0 - 0.07))}]
    rect m1 [expr {$xc + $side * ($l / 2.0 + 0.04)}] [expr {$y - $h}] [expr {$xc + $side * ([bar $l] + 0.15)}] [expr {$y + $h}]
}

proc trackline {y} {
    global reach
    lassign [dict get $reach [ongrid $y]] low high
    rect m3 [expr {$low - 0.16}] [expr {$y - 0.15}] [expr {$high + 0.16}] [expr {$y + 0.15}]
}

proc vbar {x y1 y2} {rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# Metal2 riser from a via1 at (x, y1) to a via2 on a metal3 track at y2
proc riser {x y1 y2} {
    via 1 $x $y1
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via 2 $x $y2
}

load ota1
box values 0 0 0 0

# FLOORPLAN
# One row: first-stage array about the axis, output inverters beyond it. NMOS below,
# routing channel of metal3 tracks in the middle, PMOS in one well above. Each neighbouring
# pair of units shares one PMOS column, the inner unit's quarters below the outer one's,
# because a long PMOS quarter is about twice as wide as the NMOS column.
set tracks {MODE INP INN CMS CMI XP XN YP YN OUTP OUTN VBPO VBPS VBP}
set wn [dict get $full w_n]; set ln [dict get $full l_n]
set wp [dict get $full w_p]; set lp [dict get $full l_p]
set pitchn [expr {$wn + 1.2}]
set pitchp [expr {$wp + 1.2}]
set yn0 [expr {1.2 + $wn / 2.0}]
set ymn [expr {$yn0 + 3 * $pitchn}]
set ysw [expr {$ymn + $wn / 2.0 + 1.7}]
set ychannel [expr {$ysw + 1.6}]
set index 0
foreach net $tracks {
    set track($net) [expr {$ychannel + 0.8 * $index}]
    incr index
}
set ywell [expr {$ychannel + 0.8 * [llength $tracks] + 0.2}]
# Well ties along the bottom of the well, one under each VDD bar, since the drain bars and
# jogs cross the rest of that edge in metal1. With the tie between the levels and the one on
# top they keep every PMOS of a 6 um column within reach of a tie (LU.a).
set ytiebottom [expr {$ywell + 1.2}]
set vddbars {}
set yp0 [expr {$ywell + 2.5 + $wp / 2.0}]
set wpo [dict get $outsize w_p]
set ypo [expr {$ywell + 2.5 + $wpo / 2.0}]
set ytie [expr {$yp0 + 3 * $pitchp + [gate $wp] + 1.0}]
set yp1 [expr {$ytie + 1.2 + $wp / 2.0}]
set ytop [expr {max($yp1 + 3 * $pitchp + [gate $wp], $ypo + [gate $wpo]) + 1.0}]
set unitpitch [expr {max(2 * [bar $ln] + 2.4, [bar $lp] + 1.2)}]
set outpitch [expr {2 * [bar [dict get $outsize l_n]] + 0.9}]

# Four stacked fingers of one size, source and drain strapped out to both sides
proc quarters {type w l xc y0 pitch} {
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {$y0 + $k * $pitch}]
        mos $type $w $l $xc $y
        strap $xc $y -1 $w $l
        strap $xc $y 1 $w $l
    }
}

# FIRST-STAGE UNIT
# Three switched NMOS quarters, the fixed quarter, then the MODE switch; four PMOS quarters
# above the channel with the fixed one on top. sx = -1 mirrors the unit about its centre.
proc unit {xc sx size in out xp level} {
    global ywell ysw ymn yn0 yp0 yp1 pitchn pitchp track ytop ytiebottom vddbars
    set wn [dict get $size w_n]; set ln [dict get $size l_n]
    set wp [dict get $size w_p]; set lp [dict get $size l_p]
    set left [expr {$xc - $sx * [bar $ln]}]
    set right [expr {$xc + $sx * [bar $ln]}]
    quarters sg13_lv_nmos $wn $ln $xc $yn0 $pitchn
    for {set k 0} {$k < 4} {incr k} {via 1 $xc [expr {$yn0 + $k * $pitchn + [gate $wn]}]}
    vbar $right 0 $ymn
    vbar $left $yn0 [expr {$yn0 + 2 * $pitchn}]

    # MODE switch: one side on the fixed quarter's drain, the other back to the switched drains
    set xsw [expr {$left - $sx * 0.255}]
    mos sg13_lv_nmos 1 0.13 $xsw $ysw
    vbar $left $ymn $ysw
    set xds [expr {$left - $sx * 0.51}]
    set ys2 [expr {$yn0 + 2 * $pitchn}]
    rect m1 [expr {$xds - 0.13}] $ys2 [expr {$xds + 0.13}] $ysw
    rect m1 [expr {$xds - $sx * 0.13}] [expr {$ys2 - 0.15}] [expr {$left + $sx * 0.15}] [expr {$ys2 + 0.15}]
    set xmode [expr {$xc - $sx * ($ln / 2.0 - 1.0)}]
    rect m1 [expr {$xsw - $sx * 0.215}] [expr {$ysw + 0.615}] [expr {$xmode + $sx * 0.16}] [expr {$ysw + 0.825}]
    riser $xmode [expr {$ysw + 0.72}] $track(MODE)
    riser $xc [expr {$yn0 + [gate $wn]}] $track($in)

    # PMOS quarters in the shared column at xp, on level 0 (inner unit) or 1 (outer unit).
    # The column's outer bar is VDD over both levels, its inner bar carries each level's output.
    # The jogs sit below the well's first quarter whatever this unit's own width, because a narrow
    # outer unit's jog would otherwise cross the inner unit's drain.
    set y0 [expr {$level ? $yp1 : $yp0}]
    set pinner [expr {$xp - $sx * [bar $lp]}]
    quarters sg13_lv_pmos $wp $lp $xp $y0 $pitchp
    set yjog [expr {$ywell + 0.75 - 0.6 * $level}]
    if {$level == 0} {
        vbar $pinner $yjog [expr {$y0 + 3 * $pitchp}]
        rect m1 [expr {$left - $sx * 0.15}] [expr {$yjog - 0.15}] [expr {$pinner + $sx * 0.15}] [expr {$yjog + 0.15}]
        vbar [expr {$xp + $sx * [bar $lp]}] $ytiebottom $ytop
        lappend vddbars [expr {$xp + $sx * [bar $lp]}]
    } else {
        # down past the inner unit's quarters on metal2, just inside the inner bar
        vbar $pinner $y0 [expr {$y0 + 3 * $pitchp}]
        set xdown [expr {$xp - $sx * ($lp / 2.0 - 0.05)}]
        via 1 $xdown $y0
        rect m2 [expr {$xdown - 0.15}] $yjog [expr {$xdown + 0.15}] $y0
        via 1 $xdown $yjog
        rect m1 [expr {$xdown - $sx * 0.16}] [expr {$yjog - 0.15}] [expr {$left + $sx * 0.15}] [expr {$yjog + 0.15}]
    }
    via 1 $left $ysw
    rect m2 [expr {$left - 0.15}] $ysw [expr {$left + 0.15}] $yjog
    via 1 $left $yjog
    via 2 $left $track($out)

    # Gate risers: the inner level's in the inner half of the column, the outer level's in the outer half
    set toward [expr {$level ? $sx : -$sx}]
    set xs [expr {$xp + $toward * $lp * ($level ? 3 : 5) / 16.0}]
    set xf [expr {$xp + $toward * $lp * ($level ? 5 : 3) / 16.0}]
    for {set k 0} {$k < 3} {incr k} {via 1 $xs [expr {$y0 + $k * $pitchp + [gate $wp]}]}
    rect m2 [expr {$xs - 0.15}] $track(VBPS) [expr {$xs + 0.15}] [expr {$y0 + 2 * $pitchp + [gate $wp]}]
    via 2 $xs $track(VBPS)
    set yf [expr {$y0 + 3 * $pitchp + [gate $wp]}]
    via 1 $xf $yf
    rect m2 [expr {$xf - 0.15}] $track(VBP) [expr {$xf + 0.15}] $yf
    via 2 $xf $track(VBP)
}

# Dummy unit: the NMOS quarters at xc and a full PMOS column at xp, every terminal on its own rail
proc dummy {xc xp size} {
    global yn0 yp0 yp1 pitchn pitchp ytop ytiebottom vddbars
    set wn [dict get $size w_n]; set ln [dict get $size l_n]
    set wp [dict get $size w_p]; set lp [dict get $size l_p]
    foreach {type w l x y0 pitch} [list sg13_lv_nmos $wn $ln $xc $yn0 $pitchn sg13_lv_pmos $wp $lp $xp $yp0 $pitchp \
                                       sg13_lv_pmos $wp $lp $xp $yp1 $pitchp] {
        quarters $type $w $l $x $y0 $pitch
        for {set k 0} {$k < 4} {incr k} {
            set yg [expr {$y0 + $k * $pitch + [gate $w]}]
            rect m1 [expr {$x + $l / 2.0 - 0.3}] [expr {$yg - 0.105}] [expr {$x + [bar $l] + 0.15}] [expr {$yg + 0.105}]
        }
    }
    set ygate [expr {$yn0 + 3 * $pitchn + [gate $wn] + 0.2}]
    foreach x [list [expr {$xc - [bar $ln]}] [expr {$xc + [bar $ln]}]] {vbar $x 0 $ygate}
    foreach x [list [expr {$xp - [bar $lp]}] [expr {$xp + [bar $lp]}]] {
        vbar $x $ytiebottom $ytop
        lappend vddbars $x
    }
}

# OUTPUT INVERTER
proc output {xc sx size in out} {
    global yn0 pitchn ypo track ytop ytiebottom vddbars
    set wn [dict get $size w_n]; set ln [dict get $size l_n]
    set wp [dict get $size w_p]; set lp [dict get $size l_p]
    set yn [expr {$yn0 + $pitchn}]
    mos sg13_lv_nmos $wn $ln $xc $yn
    mos sg13_lv_pmos $wp $lp $xc $ypo
    strap $xc $yn $sx $wn $ln
    strap $xc $yn [expr {-$sx}] $wn $ln
    strap $xc $ypo $sx $wp $lp
    strap $xc $ypo [expr {-$sx}] $wp $lp
    vbar [expr {$xc + $sx * [bar $ln]}] 0 $yn
    vbar [expr {$xc + $sx * [bar $lp]}] $ytiebottom $ytop
    lappend vddbars [expr {$xc + $sx * [bar $lp]}]
    set xo [expr {$xc - $sx * [bar $ln]}]
    via 1 $xo $yn
    rect m2 [expr {$xo - 0.15}] $yn [expr {$xo + 0.15}] $ypo
    via 1 $xo $ypo
    via 2 $xo $track($out)
    riser [expr {$xc - $sx * 0.5}] [expr {$yn + [gate $wn]}] $track($in)
    set yg [expr {$ypo + [gate $wp]}]
    set xg [expr {$xc + $sx * 0.5}]
    via 1 $xg $yg
    rect m2 [expr {$xg - 0.15}] $track(VBPO) [expr {$xg + 0.15}] $yg
    via 2 $xg $track(VBPO)
}

# FIRST-STAGE ARRAY
# Each pair sits mirrored about the axis, and the P-side set (mainp, repp, diodep, crossp)
# shares its centroid with the N-side set. Each unit's size and its IN and OUT nets are
# read from its line in the netlist.
set order {xsense xcmdiode xmainp xmainn xrepn xrepp xdioden xdiodep xcrossp xcrossn xinjp xinjn}
set position 0
foreach {leftunit rightunit} $order {
    set x [expr {($position + 0.5) * $unitpitch}]
    set xcolumn [expr {($position - $position % 2 + 1) * $unitpitch}]
    foreach name [list $leftunit $rightunit] sx {-1 1} {
        set words [instance $name]
        unit [expr {$sx * $x}] $sx [sizes $name] [lindex $words 4] [lindex $words 5] [expr {$sx * $xcolumn}] [expr {$position % 2}]
    }
    incr position
}
set x [expr {($position + 0.5) * $unitpitch}]
set xcolumn [expr {($position + 1) * $unitpitch}]
dummy [expr {-$x}] [expr {-$xcolumn}] $full
dummy $x $xcolumn $full
set xedge [expr {max($x + [bar $ln], $xcolumn + [bar $lp]) + 1.0}]

# OUTPUT STAGE
# Five inverters of each output on each side, alternating, mirrored about the axis
for {set j 0} {$j < 10} {incr j} {
    set x [expr {$xedge + [bar [dict get $outsize l_n]] + 0.6 + $j * $outpitch}]
    set pair [expr {$j % 2 ? {XN OUTN} : {XP OUTP}}]
    output [expr {-$x}] -1 $outsize {*}$pair
    output $x 1 $outsize {*}$pair
}
set xrow [expr {$x + [bar [dict get $outsize l_n]] + 1.0}]

# TIES AND WELL
rect psd [expr {-$xrow}] -0.3 $xrow 0.3
rect m1 [expr {-$xrow}] -0.2 $xrow 0.2
rect psc [expr {-$xrow + 0.2}] -0.08 [expr {$xrow - 0.2}] 0.08
rect nwell [expr {-$xrow - 0.5}] $ywell [expr {$xrow + 0.5}] [expr {$ytop + 0.8}]
foreach y [list $ytie $ytop] {
    rect nsd [expr {-$xrow}] [expr {$y - 0.3}] $xrow [expr {$y + 0.3}]
    rect m1 [expr {-$xrow}] [expr {$y - 0.2}] $xrow [expr {$y + 0.2}]
    rect nsc [expr {-$xrow + 0.2}] [expr {$y - 0.08}] [expr {$xrow - 0.2}] [expr {$y + 0.08}]
}
foreach x $vddbars {
    rect nsd [expr {$x - 1.0}] [expr {$ytiebottom - 0.3}] [expr {$x + 1.0}] [expr {$ytiebottom + 0.3}]
    rect m1 [expr {$x - 0.9}] [expr {$ytiebottom - 0.2}] [expr {$x + 0.9}] [expr {$ytiebottom + 0.2}]
    rect nsc [expr {$x - 0.8}] [expr {$ytiebottom - 0.08}] [expr {$x + 0.8}] [expr {$ytiebottom + 0.08}]
}

# PASSIVES
# Below the row, reached through a second channel. Each averaging resistor is a chain of
# straight rhigh bars joined in metal1, which LVS merges back into one device.
set lower {OUTP OUTN CMS XP XN MCP MCN}
set index 0
foreach net $lower {
    set low($net) [expr {-1.2 - 0.8 * $index}]
    incr index
}
set ylowest [expr {-1.2 - 0.8 * ([llength $lower] - 1)}]
set xlink [dict create OUTP -2 XP -1 CMS 0 XN 1 OUTN 2]
dict for {net x} $xlink {
    via 3 $x $track($net)
    rect m4 [expr {$x - 0.15}] $low($net) [expr {$x + 0.15}] $track($net)
    via 3 $x $low($net)
}

set segments 40
set rw [dict get $average w]
set rl [expr {[dict get $average l] / $segments}]
set rpitch 0.98
set rhead [expr {$rl / 2.0 + 0.24}]
set ytopres [expr {$ylowest - 1.6}]
set yres [expr {$ytopres - $rhead}]
set xres0 4.0
set xresfar [expr {$xres0 + ($segments - 1) * $rpitch}]
foreach side {-1 1} first {OUTP OUTN} {
    set xmid [expr {$side * ($xres0 + $xresfar) / 2.0}]
    device rhigh $xmid $yres w $rw l $rl nx $segments bar 0 guard 0 vias 0
    for {set i 0} {$i < $segments - 1} {incr i} {
        set xa [expr {$side * ($xresfar - $i * $rpitch)}]
        set xb [expr {$side * ($xresfar - ($i + 1) * $rpitch)}]
        set yh [expr {$yres + ($i % 2 ? $rhead : -$rhead)}]
        rect m1 [expr {$xa + $side * 0.23}] [expr {$yh - 0.145}] [expr {$xb - $side * 0.23}] [expr {$yh + 0.145}]
    }
    riser [expr {$side * $xresfar}] [expr {$yres + $rhead}] $low($first)
    riser [expr {$side * $xres0}] [expr {$yres + $rhead}] $low(CMS)
}

# Miller resistors beside the axis; the far end comes back up on metal2 next to the bar
set cl [dict get $miller l]
set chead [expr {$cl / 2.0 + 0.24}]
set ycomp [expr {$ytopres - $chead}]
foreach side {-1 1} near {XP XN} far {MCP MCN} {
    set x [expr {$side * 1.6}]
    device rppd $x $ycomp w [dict get $miller w] l $cl bar 0 guard 0 vias 0
    riser $x [expr {$ycomp + $chead}] $low($near)
    set xback [expr {$x + $side * 0.9}]
    rect m1 [expr {$x - $side * 0.23}] [expr {$ycomp - $chead - 0.145}] [expr {$xback + $side * 0.16}] [expr {$ycomp - $chead + 0.145}]
    riser $xback [expr {$ycomp - $chead}] $low($far)
}

# Capacitors: bottom plate on metal5 with a tab, top plate brought out on TopMetal1
proc mim {xc ytop size top bottom} {
    global low
    set half [expr {$size / 2.0}]
    set yc [expr {$ytop - $half - 0.6}]
    device cap_cmim $xc $yc w $size l $size
    set xb [expr {$xc - $half + 1.5}]
    rect m5 [expr {$xb - 0.5}] [expr {$yc + $half}] [expr {$xb + 0.5}] [expr {$ytop + 1.2}]
    via 4 $xb [expr {$ytop + 0.9}]
    rect m4 [expr {$xb - 0.15}] [expr {$ytop + 0.9}] [expr {$xb + 0.15}] $low($bottom)
    via 3 $xb $low($bottom)
    set xt [expr {$xc + $half - 2.0}]
    set yland [expr {$ytop + 2.4}]
    rect m6 [expr {$xt - 1.0}] [expr {$yc + $half - 3.0}] [expr {$xt + 1.0}] $yland
    via 5 $xt $yland
    via 4 $xt $yland
    rect m4 [expr {$xt - 0.15}] $yland [expr {$xt + 0.15}] $low($top)
    via 3 $xt $low($top)
}

set ycaps [expr {$ylowest - 4.0}]
set xcap [expr {$xresfar + 3.0}]
set acs [dict get $avgcap w]
set mcs [dict get $millercap w]
foreach side {-1 1} out {OUTP OUTN} mc {MCP MCN} {
    set xa [expr {$side * ($xcap + $acs / 2.0 + 0.6)}]
    mim $xa $ycaps $acs $out CMS
    set xm [expr {$side * ($xcap + $acs + 1.2 + 3.0 + $mcs / 2.0 + 0.6)}]
    mim $xm $ycaps $mcs $mc $out
}

# TRACKS
foreach net $tracks {trackline $track($net)}
foreach net $lower {trackline $low($net)}

# PORTS
proc pin {name layer x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
    port make
}
foreach net {INP INN OUTP OUTN VBP VBPS VBPO MODE} {
    pin $net m3 [lindex [dict get $reach [ongrid $track($net)]] 0] $track($net)
}
pin VDD m1 [expr {-$xrow + 0.3}] $ytop
pin VSS m1 [expr {-$xrow + 0.3}] 0

select top cell
puts "ota1: [box values]"
gds write $gds
quit -noprompt
