# DEVICES
# Total width, length and finger count of every device, as in the schematic. A stage's entries hold
# for both sides and for every stage.
set sizes {
    xmcm0 nfet_01v8     2    2    1
    xmcm1 nfet_01v8     1    0.15 1
    xmcm2 pfet_01v8_lvt 8    0.35 1
    xmbp0 nfet_01v8     2    2    1
    xmbp1 nfet_01v8     1    0.15 1
    xmbp2 pfet_01v8_lvt 4    0.5  2
    xs    pfet_01v8_lvt 0.42 0.35 1
    xsd   pfet_01v8_lvt 4    0.35 1
    xia   nfet_01v8     0.42 0.15 1
    xib   pfet_01v8     0.84 0.15 1
    xta   nfet_01v8     18   2    9
    xtb   nfet_01v8     2    0.15 1
    xm    nfet_01v8_lvt 3    0.25 2
    xd    nfet_01v8_lvt 1.5  0.25 1
    xl    pfet_01v8_lvt 1.25 0.5  1
    xb    pfet_01v8_lvt 7.2  0.5  6
}
set stripes {xr 400 10 xrcm 20 1}  ;# total length and stripe count of the 0.35 um poly resistors
set plates {xc 22 xccm 10}         ;# side of the square MIM capacitors

foreach {name model w l nf} $sizes {
    set size($name) [list $model [expr {$w / double($nf)}] $l $nf]
}

# HELPERS
proc um {v} {return [format %.3fum $v]}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc shift {dir dist} {
    if {$dist < 0} {set dir [dict get {e w w e n s s n} $dir]}
    move $dir [um [expr {abs($dist)}]]
}

proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# A channel holds one metal 2 track a net, in slots from ybase up; an empty slot (_) gets no track
proc channel {name ybase step nets} {
    global tracks
    set tracks($name) {}
    set y $ybase
    foreach net $nets {
        dict set tracks($name) $net $y
        set y [expr {$y + $step}]
    }
    return [expr {$y - $step}]
}

proc track {channel net} {
    global tracks
    return [dict get $tracks($channel) $net]
}

# A wire from a device terminal down or up to its track, with the via pad pushed outwards
proc drop {channel net x yterm side} {
    global spans
    set y [track $channel $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $yterm)}] [expr {$x + 0.115}] [expr {max($y, $yterm)}]
    set xv [expr {$x + 0.065 * $side}]
    via1 $xv $y
    lappend spans($channel,$net) $xv
}

# A device of the kit's generator, nf fingers sharing their diffusion; x is its centre and ybot the
# diffusion's lower edge. Its contacts alternate between left and right from the west end.
proc dev {name type w l x ybot gate left right gch sch {nf 1}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
    select cell $name
    set width [magic::i2u [box width]]
    set below [expr {[string match p* $type] ? 0.31 : 0.13}]
    shift e [expr {$x - $width / 2.0}]
    shift n [expr {$ybot - $below}]
    select clear
    set pitch [expr {$l + 0.29}]
    set ygate [expr {$ybot + $w + ([string match p* $type] ? 0.205 : 0.16) + 0.115}]
    for {set i 0} {$i < $nf} {incr i} {
        drop $gch $gate [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}] $ygate 0
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set xc [expr {$x + ($j - $nf / 2.0) * $pitch}]
        drop $sch [expr {$j % 2 ? $right : $left}] $xc $ybot [expr {2 * $j < $nf ? -1 : 1}]
    }
}

# A row of fingers from x, spaced by their gate lengths; a tap entry puts a tap column in the row.
# Returns the x just past the last finger.
proc row {x ybot gch sch devices} {
    set last 0
    foreach item $devices {
        if {[lindex $item 0] eq "tap"} {
            lassign $item - kind h net
            set x [expr {$x + ($last > 0 ? $last / 2.0 + 0.9 : 0)}]
            tap $kind $x $ybot $h $sch $net
            set x [expr {$x + 0.9}]
            set last 0
            continue
        }
        lassign $item name type w l gate left right
        if {$last > 0} {set x [expr {$x + ($last + $l) / 2.0 + 1.0}]} else {set x [expr {$x + $l / 2.0}]}
        dev $name $type $w $l $x $ybot $gate $left $right $gch $sch
        set last $l
    }
    return [expr {$x + $last / 2.0}]
}

proc rowlength {devices} {
    set x 0
    set last 0
    foreach item $devices {
        if {[lindex $item 0] eq "tap"} {
            set x [expr {$x + ($last > 0 ? $last / 2.0 + 0.9 : 0) + 0.9}]
            set last 0
            continue
        }
        set l [lindex $item 3]
        if {$last > 0} {set x [expr {$x + ($last + $l) / 2.0 + 1.0}]} else {set x [expr {$x + $l / 2.0}]}
        set last $l
    }
    return [expr {$x + $last / 2.0}]
}

# Well or substrate tap column with its wire to the rail track
proc tap {kind x ybot h channel net} {
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x - 0.085}] $ybot [expr {$x + 0.085}] [expr {$ybot + $h}]
    rect li [expr {$x - 0.085}] [expr {$ybot - 0.08}] [expr {$x + 0.085}] [expr {$ybot + $h + 0.08}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x - 0.125}] [expr {$ybot - 0.12}] [expr {$x + 0.125}] [expr {$ybot + $h + 0.12}]
    box [um [expr {$x - 0.085}]] [um $ybot] [um [expr {$x + 0.085}]] [um [expr {$ybot + $h}]]
    sky130::mcon_draw vert
    drop $channel $net $x $ybot 0
}

# The filter capacitor, a square of the given side centred at x, both plates rising to their tracks
proc filter {name x yc side channel top bottom} {
    global spans
    set wc [expr {$side + 1.86}]
    set hc [expr {$side + 0.4}]
    box [um [expr {$x - $wc / 2.0}]] [um [expr {$yc - $hc / 2.0}]] [um [expr {$x - $wc / 2.0}]] [um [expr {$yc - $hc / 2.0}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    set xt [expr {$x - 0.73 - $side / 4.0}]
    set xb [expr {$x + $wc / 2.0 - 0.5}]
    set ytop [expr {$yc + $hc / 2.0 + 1.8}]
    rect metal4 [expr {$xt - 0.3}] [expr {$yc + $side / 2.0 - 1.5}] [expr {$xt + 0.3}] [expr {$ytop + 0.3}]
    via3 $xt $ytop
    set y [track $channel $top]
    rect metal3 [expr {$xt - 0.2}] $ytop [expr {$xt + 0.2}] $y
    via2 $xt $y
    lappend spans($channel,$top) $xt
    set y [track $channel $bottom]
    rect metal3 [expr {$xb - 0.3}] [expr {$yc + $hc / 2.0 - 1.0}] [expr {$xb + 0.3}] $y
    via2 $xb $y
    lappend spans($channel,$bottom) $xb
}

# One straight high-resistance poly stripe of the kit's generator, centred at x from ybot up; returns
# the centres of its two metal 1 contacts
proc stripe {name x ybot l} {
    box [um [expr {$x - 0.175}]] [um $ybot] [um [expr {$x - 0.175}]] [um $ybot]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    return [list [expr {$ybot + 1.08}] [expr {$ybot + $l + 3.08}]]
}

# A resistor drawn as stripes in series, joined alternately at the top and the bottom. An even count
# brings both ends out at the bottom, at the first and the last stripe.
proc resistor {name xs ybot l} {
    set i 0
    set previous {}
    foreach x $xs {
        lassign [stripe ${name}_[incr i] $x $ybot $l] ylow yhigh
        if {[llength $previous]} {
            if {$i % 2 == 0} {
                set yj [expr {$ybot + $l + 4.76}]
                set yc $yhigh
            } else {
                set yj [expr {$ybot - 0.6}]
                set yc $ylow
            }
            foreach xc [list $previous $x] {
                rect metal1 [expr {$xc - 0.115}] [expr {min($yj, $yc)}] [expr {$xc + 0.115}] [expr {max($yj, $yc)}]
                via1 $xc $yj
            }
            rect metal2 [expr {min($previous, $x) - 0.13}] [expr {$yj - 0.15}] [expr {max($previous, $x) + 0.13}] [expr {$yj + 0.15}]
        }
        set previous $x
    }
}

# Coupling capacitor centred at x, flipped on the west side so that each bottom plate's contact strip
# faces outwards. The top plate (m4) leaves the north edge through via3 and rises on m3 to its track.
# The bottom plate (m3) continues south at xg as the gate's spine.
proc coupling {name x yc channel top xg ybottom side} {
    global spans plates
    set plate [lindex $plates 1]
    set hw [expr {($plate + 1.86) / 2.0}]
    set hh [expr {($plate + 0.4) / 2.0}]
    box [um [expr {$x - $hw}]] [um [expr {$yc - $hh}]] [um [expr {$x - $hw}]] [um [expr {$yc - $hh}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $plate l $plate
    if {$side < 0} {
        select cell $name
        sideways
        select clear
    }
    # The finger lands clear of the drops' via pads on its track
    set xt [expr {$x - 4.0 * $side}]
    set taken [expr {[info exists spans($channel,$top)] ? $spans($channel,$top) : {}}]
    for {set i 0} {$i < 40} {incr i} {
        set near 0
        foreach xs $taken {if {abs($xs - $xt) < 0.5} {set near 1}}
        if {!$near} break
        set xt [expr {$xt - 0.1 * $side}]
    }
    set ytop [expr {$yc + $hh + 1.8}]
    rect metal4 [expr {$xt - 0.3}] [expr {$yc + $hh - 2.2}] [expr {$xt + 0.3}] [expr {$ytop + 0.3}]
    via3 $xt $ytop
    set y [track $channel $top]
    rect metal3 [expr {$xt - 0.2}] $ytop [expr {$xt + 0.2}] $y
    via2 $xt $y
    lappend spans($channel,$top) $xt
    rect metal3 [expr {$xg - 0.3}] $ybottom [expr {$xg + 0.3}] [expr {$yc - $hh + 0.2}]
}

# Gate centres of a row's fingers, for a row started at x = 0
proc centres {devices} {
    set x 0
    set last 0
    set result {}
    foreach item $devices {
        if {[lindex $item 0] eq "tap"} {
            set x [expr {$x + ($last > 0 ? $last / 2.0 + 0.9 : 0) + 0.9}]
            set last 0
            continue
        }
        set l [lindex $item 3]
        if {$last > 0} {set x [expr {$x + ($last + $l) / 2.0 + 1.0}]} else {set x [expr {$x + $l / 2.0}]}
        dict set result [lindex $item 0] $x
        set last $l
    }
    return $result
}

# Row items for the fingers of one device, source and drain swapped on every other
proc fingers {key name gate a b} {
    global size
    lassign $size($key) model w l nf
    set items {}
    for {set i 1} {$i <= $nf} {incr i} {
        if {$i % 2} {set left $a; set right $b} else {set left $b; set right $a}
        lappend items [list ${name}_$i $model $w $l $gate $left $right]
    }
    return $items
}

# The row item for a device of one finger
proc finger {key name gate left right} {
    global size
    lassign $size($key) model w l
    return [list $name $model $w $l $gate $left $right]
}

# A channel given by its top slot; returns its lowest track
proc below {name ytop nets} {
    set ybase [expr {$ytop - 0.6 * ([llength $nets] - 1)}]
    channel $name $ybase 0.6 $nets
    return $ybase
}

# Tracks in m2 from the first via to the net's spine, and m3 spines joining the channels
proc finish {spines} {
    global tracks spans
    foreach key [array names spans] {
        lassign [split $key ,] channel net
        set xs $spans($key)
        if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
        set y [track $channel $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.15}]
    }
    dict for {net x} $spines {
        set ys {}
        foreach key [array names spans *,$net] {
            lassign [split $key ,] channel
            set y [track $channel $net]
            lappend ys $y
        }
        # A net in one channel needs no spine: its track alone reaches every terminal.
        if {[llength [lsort -unique -real $ys]] < 2} continue
        foreach y $ys {via2 $x $y}
        rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# SETUP
snap internal
load wurx_ifamp -force

# FLOORPLAN
# The signal runs north to south: stage 1's coupling capacitors at the top, then each stage's rows
# with the next stage's capacitors right under them, and stage 3's outputs at the south edge. Each
# stage is mirrored about x = 0, its p side west. The gate resistors stand in columns outside the
# capacitors, their near ends on the bottom plates' outer edges, and the bias section sits above.
# Shared nets come down m3 spines at the west edge, outside the resistors.
set plate [lindex $plates 1]
set hw [expr {($plate + 1.86) / 2.0}]
set hh [expr {($plate + 0.4) / 2.0}]
set xcap [expr {$hw + 2.0}]
set xstub 2.8
set xstripe [expr {$xcap + $hw + 1.5}]
set lstripe [expr {[lindex $stripes 1] / double([lindex $stripes 2])}]
set xwest -41.0
set xeast 41.0

set spines {}
set x $xwest
foreach net {vss vdd vcm vbp vbn en} {
    dict set spines $net $x
    set x [expr {$x - 0.8}]
}

# STAGES
set yc 0.0
channel K1 [expr {$yc + 14.0}] 0.6 {in_p in_n}
foreach k {1 2 3} {
    lassign [list g${k}p g${k}n] gp gn
    lassign [expr {$k < 3 ? [list o${k}p o${k}n] : {out_p out_n}}] op on
    lassign [expr {$k > 1 ? [list o[expr {$k - 1}]p o[expr {$k - 1}]n] : {in_p in_n}}] tp tn
    set above [expr {$k > 1 ? "Bu[expr {$k - 1}]" : "K1"}]

    # Channels from the capacitors down. The bottom plate keeps 1.34 um from other m3, which the
    # spines in Ra are. A pair's p and n tracks take neighbouring slots only where they do not
    # overlap, and a rail stands between them where they do.
    set y [below Ra$k [expr {$yc - $hh - 1.6}] [list rst$k rst${k}b]]
    set yR [expr {$y - 5.0}]
    set y [below Rs$k [expr {$yR - 0.9}] [list vdd rst${k}b vcm _ $gp $gn]]
    set y [below Bl$k [expr {$y - 0.6}] [list vbn en $gp vss $gn rst$k]]
    set yN [expr {$y - 3.0}]
    set y [below C$k [expr {$yN - 0.8}] [list vss t$k $on s$k $op rst${k}b]]
    set y [below A$k [expr {$y - 0.6}] [list $op $on _ vbp]]
    set yP [expr {$y - 2.3}]
    set y [below Bu$k [expr {$yP - 0.9}] [list vdd _ $op $on]]

    # Coupling capacitors, the gate spines continuing their bottom plates
    set ygate [track Rs$k $gp]
    coupling xc${k}p [expr {-$xcap}] $yc $above $tp [expr {-$xstub}] $ygate -1
    coupling xc${k}n $xcap $yc $above $tn $xstub $ygate 1
    dict set spines $gp [expr {-$xstub}]
    dict set spines $gn $xstub
    dict set spines $op [expr {-$xstub}]
    dict set spines $on $xstub

    # Gate resistors, one column each side. The near end joins the bottom plate's outer edge and the
    # far end (vcm) leaves outwards. Matching: the two resistors are mirrored, not interdigitated.
    set ybot [expr {$yc - $hh + 3.2}]
    set yend [expr {$ybot + 1.08}]
    channel V$k $yend 0.6 vcm
    set count [lindex $stripes 2]
    foreach side {-1 1} name [list xr${k}p xr${k}n] {
        set xs {}
        for {set i 0} {$i < $count} {incr i} {lappend xs [expr {$side * ($xstripe + 1.2 * $i)}]}
        resistor $name $xs $ybot $lstripe
        set xnear [lindex $xs 0]
        via1 $xnear $yend
        via2 $xnear $yend
        set xplate [expr {$side * ($xcap + $hw - 0.4)}]
        rect metal3 [expr {min($xnear, $xplate) - 0.3}] [expr {$yend - 0.3}] [expr {max($xnear, $xplate) + 0.3}] [expr {$yend + 0.3}]
        set xfar [lindex $xs end]
        if {$side < 0} {
            drop V$k vcm $xfar $yend 0
        } else {
            # East far end: its own short spine down to the reset channel's vcm track
            via1 $xfar $yend
            rect metal2 [expr {$xfar - 0.13}] [expr {$yend - 0.15}] [expr {$xeast + 0.13}] [expr {$yend + 0.15}]
            set yv [track Rs$k vcm]
            via2 $xeast $yend
            via2 $xeast $yv
            rect metal3 [expr {$xeast - 0.15}] [expr {$yv - 0.15}] [expr {$xeast + 0.15}] [expr {$yend + 0.15}]
            lappend spans(Rs$k,vcm) $xeast
        }
    }

    # Reset row: the inverter's PMOS, then the two resets and the differential short, symmetric
    # about x = 0
    set rrow [list [list tap n 2 vdd] [finger xib xi${k}b rst$k vdd rst${k}b] [list tap n 2 vdd] \
        [finger xs xs${k}p rst${k}b vcm $gp] [finger xsd xs${k}d rst${k}b $gp $gn] \
        [finger xs xs${k}n rst${k}b $gn vcm] [list tap n 2 vdd]]
    set x0 [expr {-[dict get [centres $rrow] xs${k}d]}]
    set x1 [row $x0 $yR Ra$k Rs$k $rrow]
    rect nwell [expr {$x0 - 0.6}] [expr {$yR - 0.45}] [expr {$x1 + 0.6}] [expr {$yR + [lindex $size(xsd) 1] + 1.0}]
    set xinv [dict get [centres $rrow] xi${k}b]
    dict set spines rst${k}b [expr {$x0 + $xinv - 2.4}]
    dict set spines rst$k [expr {$x0 + $xinv - 3.2}]

    # NMOS row: the pair as one common-centroid array (dummy, p, n, n, p, dummy) with the tail's
    # units on both sides, the odd one east
    set half [expr {[lindex $size(xta) 3] / 2}]
    set tail [fingers xta xt${k}a vbn t$k vss]
    set pairp [fingers xm xm${k}p $gp $on s$k]
    set pairn [fingers xm xm${k}n $gn $op s$k]
    set pair {}
    set npair [llength $pairp]
    for {set i 0} {$i < $npair} {incr i} {
        if {$i < $npair / 2} {
            lappend pair [lindex $pairp $i] [lindex $pairn $i]
        } else {
            lappend pair [lindex $pairn $i] [lindex $pairp $i]
        }
    }
    set nrow [concat \
        [list [list tap p 2 vss] [finger xia xi${k}a rst$k rst${k}b vss]] \
        [lrange $tail 0 [expr {$half - 1}]] \
        [list [list tap p 2 vss] [finger xd xd${k}a vss vss vss]] $pair [list [finger xd xd${k}b vss vss vss] [list tap p 2 vss]] \
        [lrange $tail $half end] \
        [list [finger xtb xt${k}b en s$k t$k] [list tap p 2 vss]]]
    set middle [centres $nrow]
    set x0 [expr {-([dict get $middle [lindex [lindex $pair [expr {$npair - 1}]] 0]] + [dict get $middle [lindex [lindex $pair $npair] 0]]) / 2.0}]
    row $x0 $yN Bl$k C$k $nrow

    # PMOS row: the loads at the middle, each side's bleed beside its load as one device whose
    # fingers share their drains, mirrored about x = 0. Matching: the p and n bleeds are mirrored,
    # not interleaved, so that each output stays on its own side.
    lassign $size(xl) model w l
    set xload [expr {$l / 2.0 + 0.5}]
    dev xl${k}p $model $w $l [expr {-$xload}] $yP $op $op vdd A$k Bu$k
    dev xl${k}n $model $w $l $xload $yP $on vdd $on A$k Bu$k
    set edge [expr {$xload + $l / 2.0 + 0.145 + 0.71}]
    lassign $size(xb) model w l nf
    set xbleed [expr {$edge + $nf / 2.0 * ($l + 0.29)}]
    dev xb${k}p $model $w $l [expr {-$xbleed}] $yP vbp vdd $op A$k Bu$k $nf
    dev xb${k}n $model $w $l $xbleed $yP vbp vdd $on A$k Bu$k $nf
    set xtap [expr {$xbleed + $nf / 2.0 * ($l + 0.29) + 0.755}]
    foreach x [list [expr {-$xtap}] $xtap] {tap n $x $yP 1.2 Bu$k vdd}
    rect nwell [expr {-$xtap - 1.0}] [expr {$yP - 0.45}] [expr {$xtap + 1.0}] [expr {$yP + max($w, [lindex $size(xl) 1], 1.2) + 0.6}]

    set yc [expr {[track Bu$k vdd] - $hh - 2.4}]
}

# BIAS SECTION
# Above stage 1's resistors, so that its tracks reach the spines clear of their joins
set yf 31.0
below K0 [expr {$yf + 8.2}] {vss vcm}
filter xccm -4.0 $yf [lindex $plates 3] K0 vcm vss
set ystripe [expr {[track K0 vcm] + 2.4}]
lassign [stripe xrcm 6.0 $ystripe [lindex $stripes 4]] ylow yhigh
drop K0 vcm 6.0 $ylow 0
set y [expr {$ystripe + [lindex $stripes 4] + 5.4}]
channel C0 $y 0.6 {ncm nbp vss vbp dcm}
drop C0 dcm 6.0 $yhigh 0
set yN [expr {[track C0 dcm] + 0.8}]
channel Bl0 [expr {$yN + 3.0}] 0.6 {vss vbn en}
channel Bu0 [expr {[track Bl0 en] + 0.6}] 0.6 {vdd vbp dcm}
set yP [expr {[track Bu0 dcm] + 0.9}]
channel A0 [expr {$yP + [lindex $size(xmcm2) 1] + 1.1}] 0.6 {dcm vbp}
set nrow [list {tap p 2 vss} [finger xmcm0 xmcm0 vbn ncm vss] [finger xmcm1 xmcm1 en dcm ncm] {tap p 2 vss} \
    [finger xmbp1 xmbp1 en nbp vbp] [finger xmbp0 xmbp0 vbn vss nbp] {tap p 2 vss}]
row [expr {-4.0 - [rowlength $nrow] / 2.0}] $yN Bl0 C0 $nrow
set prow [concat [list {tap n 2 vdd} [finger xmcm2 xmcm2 dcm vdd dcm] {tap n 2 vdd}] \
    [fingers xmbp2 xmbp2 vbp vbp vdd] [list {tap n 2 vdd}]]
set x0 [expr {-4.0 - [rowlength $prow] / 2.0}]
set x1 [row $x0 $yP A0 Bu0 $prow]
rect nwell [expr {$x0 - 0.6}] [expr {$yP - 0.45}] [expr {$x1 + 0.6}] [expr {$yP + [lindex $size(xmcm2) 1] + 0.6}]
dict set spines dcm 10.5

# WIRING
finish $spines

# PORTS
# The outputs leave at the south edge, each on its own side, rather than east towards the detector,
# so that neither runs past the other.
set i 0
foreach {net channel end} {in_p K1 min in_n K1 max en Bl0 min rst1 Bl1 min rst2 Bl2 min rst3 Bl3 min vbn Bl0 min \
        out_p Bu3 min out_n Bu3 max vdd Bu0 min vss C0 min} {
    set y [track $channel $net]
    set xs $spans($channel,$net)
    if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
    set xp [tcl::mathfunc::$end {*}$xs]
    box [um [expr {$xp - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$xp + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port make [incr i]
}

# OUTPUT
select top cell
extract no all
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout"}]
file mkdir $out
gds write $out/wurx_ifamp.gds
quit -noprompt
