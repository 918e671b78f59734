# ============================================================================
# sampler.tcl   Magic layout of bootsw and the mirrored sampler
# ============================================================================

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl

file mkdir build/layout
cd build/layout
snap internal
drc off

# ----------------------------------------------------------------------------
# Drawing helpers, microns
# ----------------------------------------------------------------------------

proc grid {v} {return [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The lower metal's extra enclosure runs along a horizontal pad ("h") or
# along a vertical stripe ("v"); metal2 always runs vertically.
proc via1 {x y dir} {
    square via1 $x $y 0.13
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m4 $x $y 0.165
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc vertical {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# tie a guard ring at its lower left corner
proc ring_tie {x y} {
    square mcon $x $y 0.085
    via1 $x $y h
}

# drop from (x, y) to a south track, or rise to a north track
set taps {}
proc tap {side net x y} {
    global taps
    lappend taps [list $side $net $x $y]
}

proc place {name device params x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set b [box values]
    select clear
    return [list [magic::i2u [lindex $b 0]] [magic::i2u [lindex $b 1]] \
                 [magic::i2u [lindex $b 2]] [magic::i2u [lindex $b 3]]]
}

# ----------------------------------------------------------------------------
# Floor plan of bootsw
# ----------------------------------------------------------------------------

# South tracks from the bottom, then the transistor row, then north tracks.
# The switch's own vin and vout tracks sit just under the row, clear of the
# capacitor drops, to keep the hold-mode coupling of its fingers short. The
# gate net g takes the tracks nearest the row on both sides, because its
# capacitance slows the turn-off ramp and so widens the trim step. The
# dummy switch MD, off, couples the other input (vinx) to vout as MS couples
# vin, and its vinx track sits between vin and vout for the same reason.
set south {vssa vdda ck vctrl ckb1 ckd ckb2 zb zbb gp cb ct mid x1 x2 vb g vin vinx vout}
set north {g ck ckb1 ckd zb zbb gp vdda ckb2 vb vssa}
set pitch   0.7
set south_y 1.0
set row_y   [expr {$south_y + ([llength $south] - 2) * $pitch + 3.0}]
set gap     2.4

# name type w l nf drain gate source body, w a finger, as the schematic
set transistors {
    MI1P  p 1.0  0.15 1  ckb1 ck   vdda vdda
    MI1N  n 0.5  0.15 1  ckb1 ck   vssa vssa
    MI2P  p 2.0  0.15 1  ckd  ckb1 vdda vdda
    MI2N  n 1.0  0.15 1  ckd  ckb1 vssa vssa
    MI3P  p 4.0  0.15 1  ckb2 ckd  vdda vdda
    MI3N  n 2.0  0.15 1  ckb2 ckd  vssa vssa
    MZP   p 0.42 4    1  zb   ckd  vdda vdda
    MZN   n 0.42 0.15 1  zb   ckd  vssa vssa
    MZBP  p 0.84 0.15 1  zbb  zb   vdda vdda
    MZBN  n 0.42 0.15 1  zbb  zb   vssa vssa
    MGU   p 1.0  0.15 1  gp   ckd  vdda vdda
    MK    n 1.0  0.15 1  gp   ckd  cb   vssa
    MPRE2 p 4.0  0.15 1  vctrl zbb mid  ct
    MPRE  p 4.0  0.15 1  mid  g    ct   ct
    MTOP  p 4.0  0.15 2  g    gp   ct   ct
    MIN   n 4.0  0.15 2  vin  g    cb   vssa
    MS    n 5.0  0.15 12 vout g    vin  vssa
    MD    n 5.0  0.15 12 vout vssa vinx vssa
    MCAS  n 4.0  0.15 1  g    vdda x1   vssa
    MSW   n 4.0  0.15 1  x1   ckb2 x2   vssa
    MCS   n 11.0 1    2  x2   vb   vssa vssa
    MREF  n 1.0  1    1  vb   vb   vssa vssa
    MBOT  n 2.0  0.15 1  cb   zb   vssa vssa
}

# Nets on both sides meet on a link in the gap after transistor N (slot a at
# 0.8 um, b at 1.6 um); ports leave the cell downwards the same way.
set links {ck 0 a  ckb1 2 a  ckd 4 a  zb 7 a  zbb 9 a  gp 12 a  g 14 a
           vssa 16 b  vdda 18 a  ckb2 19 a  vb 20 a}
set ports {ck 0 b  vssa 1 a  vdda 1 b  vctrl 11 a  vin 15 a  vout 15 b  vinx 17 a}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

load bootsw
set x 0.0
set top_y $row_y
set gaps {}
foreach {name type w l nf drain gate source body} $transistors {
    set alt [expr {$nf > 1 && $l < 0.26}]
    set params [list w $w l $l nf $nf m 1 topc 1 botc [expr {$alt ? 1 : 0}] guard 1]
    set b [place $name sky130_fd_pr__${type}fet_01v8 $params [expr {$x + 0.265}] [expr {$row_y + 0.265}]]
    lassign $b left bottom right top
    set rx [expr {$left + 0.265}]
    set ry [expr {$bottom + 0.265}]
    set ring_top [expr {$top - 0.265}]
    if {$top > $top_y} {set top_y $top}

    # stripe and pad positions of the generator
    set step [expr {$alt ? 0.48 : $l + 0.29}]
    set stripe0 [expr {$rx + 0.57}]
    if {$alt} {
        set stripe_y [expr {$ry + ($type eq "p" ? 0.83 : 0.785)}]
    } else {
        set stripe_y [expr {$ry + 0.475}]
    }
    set pad_y [expr {$ring_top - 0.51}]

    # sources and drains down, even stripes drain
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$stripe0 + $k * $step}]
        set vy [expr {$stripe_y + 0.18}]
        via1 $sx $vy v
        tap s [expr {$k % 2 ? $source : $drain}] $sx $vy
    }

    # gate up; alternate fingers have their contact below, joined round the left
    set half [expr {$l / 2.0 - 0.02}]
    if {$alt} {
        set last_top [expr {$stripe0 + (($nf % 2 ? $nf - 2 : $nf - 1) + 0.5) * $step}]
        set last_bot [expr {$stripe0 + (($nf % 2 ? $nf - 1 : $nf - 2) + 0.5) * $step}]
        set cx [expr {$stripe0 - 0.43}]
        rect m1 $cx [expr {$pad_y - 0.115}] [expr {$last_top + 0.145}] [expr {$pad_y + 0.115}]
        rect m1 $cx [expr {$ry + 0.395}] [expr {$last_bot + 0.145}] [expr {$ry + 0.625}]
        rect m1 $cx [expr {$ry + 0.395}] [expr {$cx + 0.15}] [expr {$pad_y + 0.115}]
        set gx [expr {$stripe0 + 1.5 * $step}]
    } else {
        set gx [expr {$stripe0 + 0.5 * $step}]
        if {$nf > 1} {
            rect m1 [expr {$gx - $half}] [expr {$pad_y - 0.115}] \
                [expr {$gx + ($nf - 1) * $step + $half}] [expr {$pad_y + 0.115}]
        }
    }
    via1 $gx $pad_y h
    tap n $gate $gx $pad_y

    ring_tie $rx $ry
    tap s $body $rx $ry

    lappend gaps $right
    set x [expr {$right + $gap}]
}

# ----------------------------------------------------------------------------
# Capacitors and bias resistor
# ----------------------------------------------------------------------------

# The plates come down below the row: bottom plate as a metal3 tongue,
# top plate as a metal4 tongue onto a via3 and via2 stack.
foreach {name w top bottom} {CB 30 ct cb  CZ 2 zb vssa  CVB 2 vb vssa} {
    set b [place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $w] $x $row_y]
    lassign $b left bottom_y right
    rect m3 [expr {$left + 0.5}] [expr {$row_y - 1.2}] [expr {$left + 1.1}] [expr {$row_y + 0.3}]
    via2 [expr {$left + 0.8}] [expr {$row_y - 0.8}]
    tap s $bottom [expr {$left + 0.8}] [expr {$row_y - 0.8}]
    rect m4 [expr {$left + 1.4}] [expr {$row_y - 2.5}] [expr {$left + 2.0}] [expr {$row_y + 1.0}]
    via3 [expr {$left + 1.7}] [expr {$row_y - 2.1}]
    square m3 [expr {$left + 1.7}] [expr {$row_y - 2.1}] 0.3
    via2 [expr {$left + 1.7}] [expr {$row_y - 2.1}]
    tap s $top [expr {$left + 1.7}] [expr {$row_y - 2.1}]
    set x [expr {$right + 2.0}]
}

# 258 um in eight legs of 32.25 um, in series
set b [place RB sky130_fd_pr__res_high_po_0p35 {l 32.25 nx 8} [expr {$x + 0.265}] [expr {$row_y + 0.265}]]
lassign $b left bottom right
set rx [expr {$left + 0.265}]
set ry [expr {$bottom + 0.265}]
for {set k 0} {$k < 7} {incr k} {
    set x1 [expr {$rx + 0.615 + $k * 0.83}]
    set x2 [expr {$x1 + 0.83 + 0.25}]
    if {$k % 2} {
        rect m1 $x1 [expr {$ry + 0.595}] $x2 [expr {$ry + 0.9}]
    } else {
        rect m1 $x1 [expr {$ry + 34.84}] $x2 [expr {$ry + 35.145}]
    }
}
via1 [expr {$rx + 0.74}] [expr {$ry + 0.775}] v
tap s vb [expr {$rx + 0.74}] [expr {$ry + 0.775}]
via1 [expr {$rx + 0.74 + 7 * 0.83}] [expr {$ry + 0.775}] v
tap s vdda [expr {$rx + 0.74 + 7 * 0.83}] [expr {$ry + 0.775}]
ring_tie $rx $ry
tap s vssa $rx $ry
set cell_right [expr {$right + 1.0}]

# ----------------------------------------------------------------------------
# Links, port drops and tracks
# ----------------------------------------------------------------------------

set north_y [expr {$top_y + 1.0}]
proc track_y {side net} {
    global south north pitch south_y north_y row_y
    if {$side eq "s"} {
        set index [lsearch -exact $south $net]
        if {$net in {vin vinx vout}} {
            return [expr {$row_y - 0.9 - ([llength $south] - 1 - $index) * $pitch}]
        }
        return [expr {$south_y + 0.2 + $index * $pitch}]
    }
    return [expr {$north_y + 0.2 + [lsearch -exact $north $net] * $pitch}]
}

proc slot {index which} {
    global gaps
    return [expr {[lindex $gaps $index] + ($which eq "a" ? 0.8 : 1.6)}]
}

foreach {net index which} $links {
    set lx [slot $index $which]
    vertical $lx [track_y s $net] [track_y n $net]
    tap s $net $lx [track_y s $net]
    tap n $net $lx [track_y n $net]
}

set pins {}
foreach {net index which} $ports {
    set px [slot $index $which]
    tap s $net $px 0
    lappend pins $net $px
}

# every tap runs to its net's track, and each track spans its taps
foreach side {s n} {
    foreach net [expr {$side eq "s" ? $south : $north}] {
        set ty [track_y $side $net]
        set xs {}
        foreach t $taps {
            lassign $t tside tnet tx tyy
            if {$tside ne $side || $tnet ne $net} continue
            lappend xs $tx
            vertical $tx $tyy $ty
            via2 $tx $ty
        }
        if {[llength $xs] < 2} {
            error "track $side $net has [llength $xs] taps"
        }
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.2}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Sampler: ch1p, ch2p as drawn, ch2n, ch1n mirrored
# ----------------------------------------------------------------------------

# Buses run under the row, each from a common point at its centre: vinp
# between ch1p and ch2p, vinn between ch2n and ch1n, the clocks and Vctrl
# pairs across the whole row at equal length. Each clock runs between a vdda
# and a vssa bus (the second vssa bus is "shield"), so both see the same
# neighbours.
load sampler
set width  [grid $cell_right]
set space  4.0
set buses  {vinp vinn vctrl1 vctrl2 vssa ck1 vdda ck2 shield}
set base   [expr {[llength $buses] * 1.2 + 2.0}]
set centre [expr {2.0 * $width + 1.5 * $space}]

proc bus_y {net} {
    global buses
    return [expr {1.2 + [lsearch -exact $buses $net] * 1.2}]
}

set drops {}
foreach {channel mirrored index in ck} {1p 0 0 vinp ck1  2p 0 1 vinp ck2
                                        2n 1 2 vinn ck2  1n 1 3 vinn ck1} {
    set ox [expr {$index * ($width + $space)}]
    if {$mirrored} {
        getcell bootsw h child 0 0 parent [grid [expr {$ox + $width}]]um [grid $base]um
    } else {
        getcell bootsw child 0 0 parent [grid $ox]um [grid $base]um
    }
    select clear
    set vctrl vctrl[string index $channel 0]
    foreach {net px} $pins {
        set gx [expr {$mirrored ? $ox + $width - $px : $ox + $px}]
        switch $net {
            vin     {set to $in}
            vinx    {set to [expr {$in eq "vinp" ? "vinn" : "vinp"}]}
            ck      {set to $ck}
            vctrl   {set to $vctrl}
            vout    {set to top$channel}
            default {set to $net}
        }
        if {$net eq "vout"} {
            vertical $gx 0 [expr {$base + 0.5}]
            box values [grid [expr {$gx - 0.13}]]um 0um [grid [expr {$gx + 0.13}]]um 0.5um
            label $to c m2
            port make
            continue
        }
        vertical $gx [bus_y $to] [expr {$base + 0.5}]
        via2 $gx [bus_y $to]
        lappend drops $to $gx
        if {$to eq "vssa"} {
            via2 $gx [bus_y shield]
            lappend drops shield $gx
        }
    }
}

# clock and Vctrl buses share the span of the outer pair
foreach net $buses {
    set xs {}
    foreach {to gx} $drops {
        if {$to eq $net || $to eq [string map {2 1} $net]} {lappend xs $gx}
    }
    set xs [lsort -real $xs]
    set y [bus_y $net]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    if {$net in {vinp vinn}} {
        set lx [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    } else {
        set lx $centre
    }
    if {$net eq "shield"} continue
    box values [grid [expr {$lx - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$lx + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c m3
    port make
}

gds write sampler.gds
quit -noprompt
