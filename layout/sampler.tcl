# ============================================================================
# sampler.tcl   Magic layout of bootsw, dref and the mirrored sampler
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
# Row of devices
# ----------------------------------------------------------------------------

set pitch   0.7
set south_y 1.0
set gap     2.4

# A cell is one row of devices left to right, with its south tracks under
# the row and its north tracks over the transistors.
proc begin {cell south_nets north_nets} {
    global south north row_y top_y x gaps taps pitch south_y
    load $cell
    set south $south_nets
    set north $north_nets

    # A short track list still leaves room for the capacitor drops, whose
    # via stack sits 2.1 um under the row.
    set row_y [expr {$south_y + max([llength $south] - 2, 4) * $pitch + 3.0}]
    set top_y $row_y
    set x     0.0
    set gaps  {}
    set taps  {}
}

# w is a finger's width. With dummies, the outer two fingers are tied to the
# source, so the device needs an even number of inner fingers.
proc transistor {name type w l nf drain gate source body {dummies 0}} {
    global x row_y top_y gap gaps
    set alt [expr {$nf > 1 && $l < 0.26}]
    if {$dummies && ($alt || $nf % 2)} {error "$name: dummies need a long even row"}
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
        if {$dummies} {
            set net [expr {$k == 0 || $k == $nf || $k % 2 ? $source : $drain}]
        } else {
            set net [expr {$k % 2 ? $source : $drain}]
        }
        tap s $net $sx $vy
    }

    # gate up; alternate fingers have their contact below, joined round the left
    set half [expr {$l / 2.0 - 0.02}]
    set first 0
    set last  [expr {$nf - 1}]
    if {$dummies} {
        incr first
        incr last -1
        foreach k [list 0 [expr {$nf - 1}]] {
            set dx [expr {$stripe0 + ($k + 0.5) * $step}]
            via1 $dx $pad_y h
            tap n $source $dx $pad_y
        }
    }
    if {$alt} {
        set last_top [expr {$stripe0 + (($nf % 2 ? $nf - 2 : $nf - 1) + 0.5) * $step}]
        set last_bot [expr {$stripe0 + (($nf % 2 ? $nf - 1 : $nf - 2) + 0.5) * $step}]
        set cx [expr {$stripe0 - 0.43}]
        rect m1 $cx [expr {$pad_y - 0.115}] [expr {$last_top + 0.145}] [expr {$pad_y + 0.115}]
        rect m1 $cx [expr {$ry + 0.395}] [expr {$last_bot + 0.145}] [expr {$ry + 0.625}]
        rect m1 $cx [expr {$ry + 0.395}] [expr {$cx + 0.15}] [expr {$pad_y + 0.115}]
        set gx [expr {$stripe0 + 1.5 * $step}]
    } else {
        set gx [expr {$stripe0 + ($first + 0.5) * $step}]
        if {$last > $first} {
            rect m1 [expr {$gx - $half}] [expr {$pad_y - 0.115}] \
                [expr {$gx + ($last - $first) * $step + $half}] [expr {$pad_y + 0.115}]
        }
    }
    via1 $gx $pad_y h
    tap n $gate $gx $pad_y

    ring_tie $rx $ry
    tap s $body $rx $ry

    lappend gaps $right
    set x [expr {$right + $gap}]
}

# The plates come down below the row: bottom plate as a metal3 tongue,
# top plate as a metal4 tongue onto a via3 and via2 stack.
proc mim {name w top bottom} {
    global x row_y gap gaps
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
    lappend gaps $right
    set x [expr {$right + $gap}]
}

# Legs of res_high_po in series, an even number so that both ends sit at
# the bottom. Returns the two ends; the caller places their vias.
proc resistor {name l legs} {
    global x row_y gap gaps
    set b [place $name sky130_fd_pr__res_high_po_0p35 [list l $l nx $legs] [expr {$x + 0.265}] [expr {$row_y + 0.265}]]
    lassign $b left bottom right
    set rx [expr {$left + 0.265}]
    set ry [expr {$bottom + 0.265}]
    for {set k 0} {$k < $legs - 1} {incr k} {
        set x1 [expr {$rx + 0.615 + $k * 0.83}]
        set x2 [expr {$x1 + 0.83 + 0.25}]
        if {$k % 2} {
            rect m1 $x1 [expr {$ry + 0.595}] $x2 [expr {$ry + 0.9}]
        } else {
            rect m1 $x1 [expr {$ry + $l + 2.59}] $x2 [expr {$ry + $l + 2.895}]
        }
    }
    ring_tie $rx $ry
    tap s vssa $rx $ry
    lappend gaps $right
    set x [expr {$right + $gap}]
    set y [expr {$ry + 0.775}]
    return [list [expr {$rx + 0.74}] $y [expr {$rx + 0.74 + ($legs - 1) * 0.83}] $y]
}

# ----------------------------------------------------------------------------
# Links, port drops and tracks
# ----------------------------------------------------------------------------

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

# Nets on both sides meet on a link in the gap after device N (slot a at
# 0.8 um, b at 1.6 um); ports leave the cell downwards the same way.
# Returns each port's net and x.
proc wire {links ports} {
    global south north taps top_y north_y
    set north_y [expr {$top_y + 1.0}]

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
    return $pins
}

# ----------------------------------------------------------------------------
# bootsw
# ----------------------------------------------------------------------------

# South tracks from the bottom, then the transistor row, then north tracks.
# The switch's own vin and vout tracks sit just under the row, clear of the
# capacitor drops, to keep the hold-mode coupling of its fingers short. The
# gate net g takes the tracks nearest the row on both sides, because its
# capacitance slows the turn-off ramp and so widens the trim step. The
# dummy switch MD, off, couples the other input (vinx) to vout as MS couples
# vin, and its vinx track sits between vin and vout for the same reason.
begin bootsw \
    {vssa vdda ck vctrl ckb1 ckd ckb2 zr zb zbb gp cb ct mid x1 x2 vb g vin vinx vout} \
    {g ck ckb1 ckd zb zbb gp vdda ckb2 x1 vb vssa}

# name type w l nf drain gate source body, w a finger, as the schematic
foreach {name type w l nf drain gate source body} {
    MI1P  p 2.0  0.15 1  ckb1 ck   vdda vdda
    MI1N  n 1.0  0.15 1  ckb1 ck   vssa vssa
    MI2P  p 1.0  0.15 1  ckd  ckb1 vdda vdda
    MI2N  n 2.0  0.15 1  ckd  ckb1 vssa vssa
    MI3P  p 4.0  0.15 2  ckb2 ckd  vdda vdda
    MI3N  n 4.0  0.15 1  ckb2 ckd  vssa vssa
    MZP   p 0.42 0.15 1  zr   ckd  vdda vdda
    MZN   n 2.0  0.15 1  zb   x1   vssa vssa
    MZBP  p 0.84 0.15 1  zbb  zb   vdda vdda
    MZBN  n 0.42 0.15 1  zbb  zb   vssa vssa
    MGU   p 2.0  0.15 1  gp   ck   vdda vdda
    MK    n 0.42 0.5  1  gp   ck   cb   vssa
    MPRE2 p 4.0  0.15 1  vctrl zbb mid  ct
    MPRE  p 4.0  0.15 1  mid  g    ct   ct
    MTOP  p 4.0  0.15 2  g    gp   ct   ct
    MIN   n 4.0  0.15 2  vin  g    cb   vssa
    MS    n 5.0  0.15 12 vout g    vin  vssa
    MD    n 5.0  0.15 12 vout vssa vinx vssa
    MCAS  n 4.0  0.15 2  g    vdda x1   vssa
    MSW   n 4.0  0.15 1  x1   ckb2 x2   vssa
    MCS   n 5.5  1    4  x2   vb   vssa vssa
    MBOT  n 4.0  0.15 2  cb   zb   vssa vssa
} {
    transistor $name $type $w $l $nf $drain $gate $source $body
}

foreach {name w top bottom} {CB 30 ct cb  CZ 2 zb vssa  CVB 4 vb vssa} {
    mim $name $w $top $bottom
}

# 10 um in two legs of 5 um
lassign [resistor RZ 5 2] zb_x zb_y zr_x zr_y
via1 $zb_x $zb_y v
tap s zb $zb_x $zb_y
via1 $zr_x $zr_y v
tap s zr $zr_x $zr_y

set bootsw_pins [wire \
    {ck 0 a  ckb1 2 a  ckd 4 a  zb 7 a  zbb 9 a  gp 12 a  g 14 a
     vssa 16 b  vdda 18 a  x1 18 b  ckb2 19 a  vb 20 a} \
    {ck 0 b  vssa 1 a  vdda 1 b  vctrl 11 a  vin 15 a  vout 15 b  vinx 17 a  vb 20 b}]
set bootsw_width [grid [expr {[lindex $gaps end] + 2.0}]]

# ----------------------------------------------------------------------------
# dref
# ----------------------------------------------------------------------------

# MREF's two fingers sit between two dummies tied to vssa.
begin dref {vssa vdda vb} {vb vssa}
transistor MREF n 5.5 1 4 vb vb vssa vssa 1

# 9 um in two legs of 4.5 um
lassign [resistor RREF 4.5 2] vb_x vb_y vdda_x vdda_y
via1 $vb_x $vb_y v
tap s vb $vb_x $vb_y
via1 $vdda_x $vdda_y v
tap s vdda $vdda_x $vdda_y

mim CREF 10 vb vssa

set dref_pins [wire {vb 0 a  vssa 0 b} {vb 1 a  vssa 1 b  vdda 2 a}]
set dref_width [grid [expr {[lindex $gaps end] + 2.0}]]

# ----------------------------------------------------------------------------
# Sampler: ch1p, ch2p as drawn, dref, ch2n, ch1n mirrored
# ----------------------------------------------------------------------------

# Buses run under the row, each from a common point at its centre: vinp
# between ch1p and ch2p, vinn between ch2n and ch1n, the clocks, Vctrl pairs
# and vb across the whole row at equal length. Each clock runs between a
# vdda and a vssa bus, so both see the same neighbours. The vb line lies
# at the bottom, away from the clocks, between two more vssa buses; the
# three shields span the whole row.
load sampler
set space   4.0
set buses   {shield1 vb shield2 vinp vinn vctrl1 vctrl2 vssa ck1 vdda ck2 shield3}
set shields {shield1 shield2 shield3}
set base    [expr {[llength $buses] * 1.2 + 2.0}]

# dref's vb port sits on the centre line, so both halves are alike
set dref_vb [dict get $dref_pins vb]
set half    [expr {max($dref_vb, $dref_width - $dref_vb)}]
set centre  [grid [expr {2.0 * ($bootsw_width + $space) + $half}]]

proc bus_y {net} {
    global buses
    return [expr {1.2 + [lsearch -exact $buses $net] * 1.2}]
}

proc drop {net gx} {
    global base shields drops
    set bottom [bus_y $net]
    if {$net eq "vssa"} {
        foreach shield $shields {
            set bottom [expr {min($bottom, [bus_y $shield])}]
            via2 $gx [bus_y $shield]
        }
    }
    vertical $gx $bottom [expr {$base + 0.5}]
    via2 $gx [bus_y $net]
    lappend drops $net $gx
}

set drops {}
set right [expr {$centre + $half + $space}]
foreach {channel mirrored ox in ck} [list \
        1p 0 0                                  vinp ck1 \
        2p 0 [expr {$bootsw_width + $space}]    vinp ck2 \
        2n 1 $right                             vinn ck2 \
        1n 1 [expr {$right + $bootsw_width + $space}] vinn ck1] {
    if {$mirrored} {
        getcell bootsw h child 0 0 parent [grid [expr {$ox + $bootsw_width}]]um [grid $base]um
    } else {
        getcell bootsw child 0 0 parent [grid $ox]um [grid $base]um
    }
    select clear
    set vctrl vctrl[string index $channel 0]
    foreach {net px} $bootsw_pins {
        set gx [expr {$mirrored ? $ox + $bootsw_width - $px : $ox + $px}]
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
        drop $to $gx
    }
}

set ox [grid [expr {$centre - $dref_vb}]]
getcell dref child 0 0 parent ${ox}um [grid $base]um
select clear
foreach {net px} $dref_pins {
    drop $net [expr {$ox + $px}]
}

# clock and Vctrl buses share the span of the outer pair
set all {}
foreach {to gx} $drops {lappend all $gx}
foreach net $buses {
    set xs {}
    foreach {to gx} $drops {
        if {$to eq $net || $to eq [string map {2 1} $net]} {lappend xs $gx}
    }
    if {$net in $shields} {set xs $all}
    set xs [lsort -real $xs]
    set y [bus_y $net]
    rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
    if {$net in $shields || $net eq "vb"} continue
    if {$net in {vinp vinn}} {
        set lx [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    } else {
        set lx $centre
    }
    box values [grid [expr {$lx - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$lx + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $net c m3
    port make
}

gds write sampler.gds
quit -noprompt
