# DEVICES
# Total width, length and finger count of every device, as in the schematic.
set sizes {
    xm_enp   pfet_01v8     4    0.15 1
    xm_enn   nfet_01v8     2    0.15 1
    xm_t0p   pfet_01v8     0.84 0.15 1
    xm_t0n   nfet_01v8     0.42 0.15 1
    xm_t1p   pfet_01v8     0.84 0.15 1
    xm_t1n   nfet_01v8     0.42 0.15 1
    xm_t2p   pfet_01v8     0.84 0.15 1
    xm_t2n   nfet_01v8     0.42 0.15 1
    xm_t3p   pfet_01v8     0.84 0.15 1
    xm_t3n   nfet_01v8     0.42 0.15 1
    xm_t4p   pfet_01v8     0.84 0.15 1
    xm_t4n   nfet_01v8     0.42 0.15 1
    xm_ref0  nfet_01v8     2    2    1
    xm_ref1  nfet_01v8     2    2    1
    xm_refsw nfet_01v8     0.84 0.15 1
    xm_refd  pfet_01v8     12.5 0.25 25
    xm_refoff pfet_01v8    0.42 0.15 1
    xm_fix   pfet_01v8     8    0.25 16
    xm_sw0   pfet_01v8     1    0.15 1
    xm_leg0  pfet_01v8     0.5  0.25 1
    xm_sw1   pfet_01v8     1    0.15 1
    xm_leg1  pfet_01v8     1    0.25 2
    xm_sw2   pfet_01v8     2    0.15 1
    xm_leg2  pfet_01v8     2    0.25 4
    xm_sw3   pfet_01v8     2    0.15 1
    xm_leg3  pfet_01v8     4    0.25 8
    xm_sw4   pfet_01v8     4    0.15 1
    xm_leg4  pfet_01v8     8    0.25 16
    xm_nd    nfet_01v8     0.5  0.5  1
    xm_noff  nfet_01v8     0.42 0.15 1
    xm_nc    nfet_01v8     0.5  0.5  1
    xm_pd    pfet_01v8     2    0.5  1
    xm_poff  pfet_01v8     0.42 0.15 1
    xm_1ps   pfet_01v8     8    0.5  1
    xm_1p    pfet_01v8_lvt 0.42 0.9  1
    xm_1n    nfet_01v8_lvt 0.42 0.15 1
    xm_1ns   nfet_01v8     2    0.5  1
    xm_2ps   pfet_01v8     8    0.5  1
    xm_2p    pfet_01v8_lvt 0.42 0.9  1
    xm_2n    nfet_01v8_lvt 0.42 0.15 1
    xm_2ns   nfet_01v8     2    0.5  1
    xm_3ps   pfet_01v8     8    0.5  1
    xm_3p    pfet_01v8_lvt 0.42 0.9  1
    xm_3n    nfet_01v8_lvt 0.42 0.15 1
    xm_3ns   nfet_01v8     2    0.5  1
    xm_r1    nfet_01v8     0.42 0.15 1
    xm_r2    pfet_01v8     0.42 0.15 1
    xm_r3    nfet_01v8     0.42 0.15 1
    xm_bpa   pfet_01v8     0.84 0.15 1
    xm_bpb   pfet_01v8     0.42 0.15 1
    xm_bna   nfet_01v8     0.84 0.15 1
    xm_bnb   nfet_01v8     0.84 0.15 1
    xm_op    pfet_01v8     2    0.15 1
    xm_on    nfet_01v8     1    0.15 1
}

# Kick capacitors: top plate, bottom plate, side in um
set kicks {
    xc_kr vpr en_b 7
    xc_kp vp  en_b 10
    xc_kn vn  en   6
}

foreach {name type w l nf} $sizes {
    set kind($name) $type
    set fw($name) [expr {double($w) / $nf}]
    set len($name) $l
    set count($name) $nf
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

# Track y of a net in a channel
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

# Half the diffusion width of a finger and the offset of its source and drain strips
proc half {l} {return [expr {$l / 2.0 + 0.29}]}
proc strip {l} {return [expr {$l / 2.0 + 0.145}]}

# Half the width of the metal 1 pad on a gate contact
proc pad {l} {return [expr {max($l / 2.0 - 0.02, 0.145)}]}

# Gate pad centre beyond the diffusion edge
proc reach {type} {return [expr {[string match p* $type] ? 0.32 : 0.275}]}

# One finger of the kit's generator, gate centre at x and diffusion from ybot up; a flipped finger
# has its gate contact below the diffusion
proc finger {name type w l x ybot {flip 0}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 1 botc 0
    select cell $name
    set width [magic::i2u [box width]]
    set height [magic::i2u [box height]]
    set below [expr {[string match p* $type] ? 0.31 : 0.13}]
    if {$flip} {
        upsidedown
        set low [expr {$height - $below - $w}]
    } else {
        set low $below
    }
    shift e [expr {$x - $width / 2.0}]
    shift n [expr {$ybot - $low}]
    select clear
}

# A finger wired to its channels
proc dev {name type w l x ybot gate left right gch sch} {
    finger $name $type $w $l $x $ybot
    set s [strip $l]
    set ygate [expr {$ybot + $w + [reach $type]}]
    drop $gch $gate $x $ygate 0
    drop $sch $left [expr {$x - $s}] $ybot -1
    drop $sch $right [expr {$x + $s}] $ybot 1
}

# A row of devices, each drawn as its fingers
proc row {x ybot gch sch devices} {
    global kind fw len count
    set last 0
    foreach {name gate left right} $devices {
        set l $len($name)
        for {set i 1} {$i <= $count($name)} {incr i} {
            if {$last > 0} {set x [expr {$x + ($last + $l) / 2.0 + 1.0}]}
            set id [expr {$count($name) > 1 ? "${name}_$i" : $name}]
            dev $id $kind($name) $fw($name) $l $x $ybot $gate $left $right $gch $sch
            set last $l
        }
    }
    return $x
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

# A via stack from metal 1 up to a metal 4 line that leaves the ring core for the net's spine
proc leave {net x y} {
    global exits
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    lappend exits($net) [list $x $y]
}

# Tracks in m2 from the first via to the net's spine, m3 spines joining the channels, and m4 lines
# from the ring core to the spines. Tracks are as tall as the via pads, because the DAC's tracks pass
# the spines and a pad that stands out beside a via pad leaves a notch.
proc finish {spines} {
    global tracks spans exits
    foreach key [array names spans] {
        lassign [split $key ,] channel net
        set xs $spans($key)
        if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
        set y [track $channel $net]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.2}]
    }
    dict for {net x} $spines {
        set ys {}
        foreach key [array names spans *,$net] {
            lassign [split $key ,] channel
            set y [track $channel $net]
            lappend ys $y
            via2 $x $y
        }
        if {[info exists exits($net)]} {
            foreach point $exits($net) {
                lassign $point xe ye
                lappend ys $ye
                via3 $x $ye
                rect metal4 [expr {$x - 0.16}] [expr {$ye - 0.16}] [expr {$xe + 0.16}] [expr {$ye + 0.16}]
            }
        }
        rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# Kick capacitor centred at x; its top plate (m4) comes up through via3 and via2 to its track,
# and its bottom plate (m3) goes straight up to its own track
proc kick {name x yc side top bottom} {
    global spans
    set wc [expr {$side + 1.86}]
    set hc [expr {$side + 0.4}]
    box [um [expr {$x - $wc / 2.0}]] [um [expr {$yc - $hc / 2.0}]] [um [expr {$x - $wc / 2.0}]] [um [expr {$yc - $hc / 2.0}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    # The bottom plate's m3 keeps 1.34 um from any other m3, so the top plate's via stack stands
    # 1.8 um above it.
    set xt [expr {$x - 0.73 - $side / 4.0}]
    set xb [expr {$x + $wc / 2.0 - 0.5}]
    set ytop [expr {$yc + $hc / 2.0 + 1.8}]
    rect metal4 [expr {$xt - 0.3}] [expr {$yc + $side / 2.0 - 1.5}] [expr {$xt + 0.3}] [expr {$ytop + 0.3}]
    via3 $xt $ytop
    set y [track C $top]
    rect metal3 [expr {$xt - 0.2}] $ytop [expr {$xt + 0.2}] $y
    via2 $xt $y
    lappend spans(C,$top) $xt
    set y [track C $bottom]
    rect metal3 [expr {$xb - 0.3}] [expr {$yc + $hc / 2.0 - 1.0}] [expr {$xb + 0.3}] $y
    via2 $xb $y
    lappend spans(C,$bottom) $xb
}

# SETUP
snap internal
load wurx_ring -force

# DAC ORDER
# The fixed units, the diode units and the five binary legs share one row of unit fingers. Each group
# is spread evenly over one half of the row and mirrored into the other, so every group's centroid
# sits on the row's centre. A group with an odd count puts one finger next to the centre line.
set groups {xm_fix xm_refd xm_leg0 xm_leg1 xm_leg2 xm_leg3 xm_leg4}
set wunit $fw(xm_fix)
set lunit $len(xm_fix)
set halfsum 0
set middle {}
foreach name $groups {
    if {abs($fw($name) - $wunit) > 1e-6 || $len($name) != $lunit} {error "$name is not built from the DAC unit"}
    set n $count($name)
    dict set share $name [expr {$n / 2}]
    dict set placed $name 0
    incr halfsum [expr {$n / 2}]
    if {$n % 2} {lappend middle $name}
}
if {[llength $middle] > 2} {error "more than two DAC groups have an odd finger count: $middle"}
set halfrow {}
for {set i 0} {$i < $halfsum} {incr i} {
    set best ""
    set deficit -1e9
    dict for {name n} $share {
        if {$n == 0} continue
        set lack [expr {($i + 1.0) * $n / $halfsum - [dict get $placed $name]}]
        if {$lack > $deficit} {
            set deficit $lack
            set best $name
        }
    }
    dict incr placed $best
    lappend halfrow $best
}
set order [concat xdum [lreverse $halfrow] $middle $halfrow xdum]

# CHANNELS
# Bottom to top: kick capacitors, channel C, NMOS row, channels Bl and Bu, PMOS row, channel A,
# channel D, the DAC row and channel G.
set capside 0
foreach {name top bottom side} $kicks {set capside [expr {max($capside, $side)}]}
set yc [expr {$capside / 2.0 + 0.5}]
set topC  [channel C [expr {$capside + 3.6}] 0.6 {vss en_b en vpr vp vn trim0_b trim1_b trim2_b trim3_b trim4_b ref_d}]
set yN    [expr {$topC + 0.8}]
set topBl [channel Bl [expr {$yN + 2.9}] 0.6 {en vbn vn en_b trim0 trim1 trim2 trim3 trim4}]
set topBu [channel Bu [expr {$topBl + 0.6}] 0.6 {vdd en_b vpr vp s0 s1 s2 s3 s4 trim0_b trim1_b trim2_b trim3_b trim4_b}]
set yP    [expr {$topBu + 0.9}]
set topA  [channel A [expr {$yP + 4.8}] 0.6 {en vp trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b}]
set topD  [channel D [expr {$topA + 0.8}] 0.6 {vdd vpr vn s0 s1 s2 s3 s4}]
set yU    [expr {$topD + 0.9}]
channel G [expr {$yU + $wunit + 1.1}] 0.6 {vpr vdd}

# NMOS ROW
set x0 2.0
tap p [expr {$x0 - 1.3}] $yN 1.5 C vss
set x [row $x0 $yN Bl C {
    xm_enn   en en_b vss
    xm_t0n   trim0 trim0_b vss
    xm_t1n   trim1 trim1_b vss
    xm_t2n   trim2 trim2_b vss
    xm_t3n   trim3 trim3_b vss
    xm_t4n   trim4 trim4_b vss
    xm_ref0  vbn ref_d vss
    xm_ref1  vbn vss ref_d
    xm_refsw en vpr ref_d
    xm_noff  en_b vn vss
    xm_nd    vn vn vss
    xm_nc    vn vss vp
}]
set xN [expr {$x + 1.5}]
tap p $xN $yN 1.5 C vss

# PMOS ROW
tap n [expr {$x0 - 1.3}] $yP 3.5 Bu vdd
set x [row $x0 $yP A Bu {
    xm_enp    en en_b vdd
    xm_t0p    trim0 trim0_b vdd
    xm_t1p    trim1 trim1_b vdd
    xm_t2p    trim2 trim2_b vdd
    xm_t3p    trim3 trim3_b vdd
    xm_t4p    trim4 trim4_b vdd
    xm_sw0    trim0_b vdd s0
    xm_sw1    trim1_b s1 vdd
    xm_sw2    trim2_b vdd s2
    xm_sw3    trim3_b s3 vdd
    xm_sw4    trim4_b vdd s4
    xm_refoff en vpr vdd
    xm_poff   en vp vdd
    xm_pd     vp vdd vp
}]
set xP [expr {$x + 1.5}]
tap n $xP $yP 3.5 Bu vdd
rect nwell [expr {$x0 - 1.95}] [expr {$yP - 0.45}] [expr {$xP + 0.65}] [expr {$yP + 4.4}]

# DAC ROW
# Unit fingers at one pitch, with a dummy at each end that has every terminal on vdd.
set pitch [expr {$lunit + 1.0}]
set x $x0
tap n [expr {$x - 1.3}] $yU [expr {$wunit + 0.92}] D vdd
set i 0
foreach name $order {
    switch -glob $name {
        xdum    {set nets {vdd vdd vdd}}
        xm_fix  {set nets {vpr vn vdd}}
        xm_refd {set nets {vpr vpr vdd}}
        xm_leg* {set nets [list vpr vn s[string index $name end]]}
    }
    dev xdac[incr i] $kind(xm_fix) $wunit $lunit $x $yU {*}$nets G D
    set x [expr {$x + $pitch}]
}
set xD [expr {$x - $pitch + 1.3}]
tap n $xD $yU [expr {$wunit + 0.92}] D vdd
rect nwell [expr {$x0 - 1.95}] [expr {$yU - 0.45}] [expr {$xD + 0.65}] [expr {$yU + $wunit + 1.3}]

# The row is longer than the latch-up distance from the end taps, so a tap strip in li runs above
# the gates and meets both tap columns.
rect nsc [expr {$x0 - 1.385}] [expr {$yU + $wunit + 0.75}] [expr {$xD + 0.085}] [expr {$yU + $wunit + 0.92}]
rect li [expr {$x0 - 1.385}] [expr {$yU + $wunit + 0.75}] [expr {$xD + 0.085}] [expr {$yU + $wunit + 0.92}]
rect nsd [expr {$x0 - 1.425}] [expr {$yU + $wunit + 0.63}] [expr {$xD + 0.125}] [expr {$yU + $wunit + 1.04}]

# KICK CAPACITORS
set x $x0
foreach {name top bottom side} $kicks {
    set x [expr {$x + ($side + 1.86) / 2.0}]
    kick $name $x $yc $side $top $bottom
    set x [expr {$x + ($side + 1.86) / 2.0 + 2.5}]
}

# SPINES
# Every net that meets more than one channel, or leaves the ring core, gets a metal 3 spine between
# the rows and the core.
set netlist {vss vdd en en_b vpr vp vn trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b s0 s1 s2 s3 s4}
set xs [expr {max($xN, $xP, $x) + 1.6}]
set spines {}
foreach net $netlist {
    dict set spines $net $xs
    set xs [expr {$xs + 0.8}]
}

# RING CORE
# Each column holds an input pair with its gate contacts facing each other across a 1 um band, the
# gate strap between them and the drain strap beside them. The ring's stage nodes (n1, n2, n3) and
# lo_b each run from a drain strap along metal 1 in the band to the next column's gate strap, so
# they see the same short wire. The starving devices sit above and below the pair, sharing its
# source strip, and a preset device sits beside the drain strap.
set columns {
    1  {xm_1ps vp vdd}  {xm_1p n3 n1 vdd} {xm_1n n3 n1} {xm_1ns vn vss} {xm_r1 en_b vss}
    2  {xm_2ps vp vdd}  {xm_2p n1 n2 vdd} {xm_2n n1 n2} {xm_2ns vn vss} {xm_r2 en vdd}
    3  {xm_3ps vp vdd}  {xm_3p n2 n3 vdd} {xm_3n n2 n3} {xm_3ns vn vss} {xm_r3 en_b vss}
    4  {}               {xm_bpa n3 lo_b vdd} {xm_bna n3 lo_b} {xm_bnb en vss} {xm_bpb en vdd}
    5  {}               {xm_op lo_b lo vdd} {xm_on lo_b lo} {} {}
}
foreach {k top pin nin bot pre} $columns {
    foreach part {top pin nin bot pre} {
        set name [lindex [set $part] 0]
        if {$name ne "" && $count($name) != 1} {error "$name must be a single finger in the ring core"}
    }
}

# Strap offset from the gate centre: clear of both gate pads, and far enough for a preset finger's
# diffusion beside the input finger's
set d 0.6
foreach {k top pin nin bot pre} $columns {
    foreach part {pin nin} {
        set l $len([lindex [set $part] 0])
        set d [expr {max($d, [pad $l] + 0.255, [half $l] + 0.415)}]
    }
}

# Column pitch: the preset's source wire runs up or down beside its gate contact, clear of the next
# column's source strip
set p 0
set previous ""
foreach {k top pin nin bot pre} $columns {
    set lp $len([lindex $pin 0])
    set ln $len([lindex $nin 0])
    if {$previous ne ""} {
        lassign $previous lr
        set p [expr {max($p, $d + 2 * [strip $lr] + 0.3 + 0.55 + max([strip $lp], [strip $ln]))}]
        set p [expr {max($p, $d + 2 * [strip $lr] + 0.145 + 0.27 + max([half $lp], [half $ln]))}]
    }
    set previous [expr {$pre ne "" ? $len([lindex $pre 0]) : 0.15}]
}

set hb 1.0
set xc0 [expr {$xs + 2.4}]
set yNtop [expr {$yN + 4.0}]
set yNpad [expr {$yNtop + 0.275}]
set yPpad [expr {$yNpad + $hb}]
set yPd [expr {$yPpad + 0.32}]
set ymid [expr {($yNpad + $yPpad) / 2.0}]
set gap 0.5

# Rails run through the middle of the starving devices
set vdd_lo -1e9
set vdd_hi 1e9
set vss_lo -1e9
set vss_hi 1e9
foreach {k top pin nin bot pre} $columns {
    set wp $fw([lindex $pin 0])
    set wn $fw([lindex $nin 0])
    if {$top ne ""} {
        set y0 [expr {$yPd + $wp + $gap}]
        set vdd_lo [expr {max($vdd_lo, $y0 + 0.2)}]
        set vdd_hi [expr {min($vdd_hi, $y0 + $fw([lindex $top 0]) - 0.2)}]
    }
    if {$bot ne ""} {
        set y1 [expr {$yNtop - $wn - $gap}]
        set vss_hi [expr {min($vss_hi, $y1 - 0.2)}]
        set vss_lo [expr {max($vss_lo, $y1 - $fw([lindex $bot 0]) + 0.2)}]
    }
}
if {$vdd_lo > $vdd_hi || $vss_lo > $vss_hi} {error "the starving devices share no rail height"}
set yvdd [expr {($vdd_lo + $vdd_hi) / 2.0}]
set yvss [expr {($vss_lo + $vss_hi) / 2.0}]

set x $xc0
set yvp -1e9
set yvn 1e9
set yen_p -1e9
set yen_n 1e9
foreach {k top pin nin bot pre} $columns {
    set xcol($k) $x
    lassign $pin name gate drain source
    set lp $len($name)
    set wp $fw($name)
    set sp [strip $lp]
    finger $name $kind($name) $wp $lp $x $yPd 1
    lassign $nin name gate drain nsource
    set ln $len($name)
    set wn $fw($name)
    set sn [strip $ln]
    finger $name $kind($name) $wn $ln $x [expr {$yNtop - $wn}] 0

    # gate strap
    rect metal1 [expr {$x - 0.115}] $yNpad [expr {$x + 0.115}] $yPpad

    # drain strap with its jogs from both drains
    set xd [expr {$x + $d}]
    set yjp [expr {$yPd + min($wp, 0.42) / 2.0}]
    set yjn [expr {$yNtop - min($wn, 0.42) / 2.0}]
    rect metal1 [expr {$xd - 0.115}] [expr {$yjn - 0.115}] [expr {$xd + 0.115}] [expr {$yjp + 0.115}]
    rect metal1 [expr {$x + $sp - 0.115}] [expr {$yjp - 0.115}] $xd [expr {$yjp + 0.115}]
    rect metal1 [expr {$x + $sn - 0.115}] [expr {$yjn - 0.115}] $xd [expr {$yjn + 0.115}]
    set xdrain($k) $xd

    # upper source: a starving device on the same strip, or vdd
    if {$top ne ""} {
        lassign $top name gate tsource
        set lt $len($name)
        set wt $fw($name)
        set st [strip $lt]
        set xt [expr {$x - $sp + $st}]
        set yt [expr {$yPd + $wp + $gap}]
        finger $name $kind($name) $wt $lt $xt $yt 0
        rect metal1 [expr {$x - $sp - 0.115}] [expr {$yPd + $wp - 0.1}] [expr {$x - $sp + 0.115}] [expr {$yt + 0.1}]
        via1 [expr {$xt + $st}] $yvdd
        set yg [expr {$yt + $wt + [reach $kind($name)]}]
        set yvp [expr {max($yvp, $yg)}]
        lappend gates(vp) [list $xt $yg]
    } else {
        rect metal1 [expr {$x - $sp - 0.115}] [expr {$yPd + $wp - 0.1}] [expr {$x - $sp + 0.115}] $yvdd
        via1 [expr {$x - $sp}] $yvdd
    }

    # lower source: a starving device on the same strip, or vss
    if {$bot ne ""} {
        lassign $bot name gate bsource
        set lb $len($name)
        set wb $fw($name)
        set sb [strip $lb]
        set xb [expr {$x - $sn + $sb}]
        set yb [expr {$yNtop - $wn - $gap - $wb}]
        finger $name $kind($name) $wb $lb $xb $yb 1
        rect metal1 [expr {$x - $sn - 0.115}] [expr {$yb + $wb - 0.1}] [expr {$x - $sn + 0.115}] [expr {$yNtop - $wn + 0.1}]
        via1 [expr {$xb + $sb}] $yvss
        set yg [expr {$yb - [reach $kind($name)]}]
        if {$gate eq "vn"} {
            set yvn [expr {min($yvn, $yg)}]
            lappend gates(vn) [list $xb $yg]
        } else {
            rect metal1 [expr {$xb - 0.145}] [expr {$yg - 0.115}] [expr {$xb + 0.145}] [expr {$yg + 0.115}]
            leave $gate $xb $yg
        }
    } else {
        rect metal1 [expr {$x - $sn - 0.115}] $yvss [expr {$x - $sn + 0.115}] [expr {$yNtop - $wn + 0.1}]
        via1 [expr {$x - $sn}] $yvss
    }

    # preset beside the drain strap, gate to a metal 4 line and source along the column's edge
    if {$pre ne ""} {
        lassign $pre name gate psource
        set lr $len($name)
        set wr $fw($name)
        set sr [strip $lr]
        set xr [expr {$xd + $sr}]
        set xv [expr {$xr + $sr + 0.3}]
        if {[string match p* $kind($name)]} {
            finger $name $kind($name) $wr $lr $xr $yPd 0
            set yg [expr {$yPd + $wr + [reach $kind($name)]}]
            set ys [expr {$yPd + $wr / 2.0}]
            set yend $yvdd
            set yen_p [expr {max($yen_p, $yg)}]
            lappend gates(pre_p) [list $xr $yg $gate]
        } else {
            finger $name $kind($name) $wr $lr $xr [expr {$yNtop - $wr}] 1
            set yg [expr {$yNtop - $wr - [reach $kind($name)]}]
            set ys [expr {$yNtop - $wr / 2.0}]
            set yend $yvss
            set yen_n [expr {min($yen_n, $yg)}]
            lappend gates(pre_n) [list $xr $yg $gate]
        }
        # The jog covers the strip's whole length, which leaves no slot beside the wire.
        set yfar [expr {[string match p* $kind($name)] ? $yPd + $wr : $yNtop - $wr}]
        rect metal1 [expr {$xr + $sr - 0.115}] [expr {min($ys - 0.115, $yfar)}] [expr {$xv + 0.115}] [expr {max($ys + 0.115, $yfar)}]
        rect metal1 [expr {$xv - 0.115}] [expr {min($ys, $yend) - 0.115}] [expr {$xv + 0.115}] [expr {max($ys, $yend) + 0.115}]
        via1 $xv $yend
    }
    set x [expr {$x + $p}]
}
set xlast [expr {$x - $p}]

# GATE LINES
# vp and vn in metal 1 across the starving gates, presets on metal 4 lines at their own height
foreach {net y} [list vp $yvp vn $yvn] {
    set xg {}
    foreach point $gates($net) {
        lassign $point xp yp
        rect metal1 [expr {$xp - 0.145}] [expr {min($yp, $y) - 0.115}] [expr {$xp + 0.145}] [expr {max($yp, $y) + 0.115}]
        lappend xg $xp
    }
    set xl [expr {$xc0 - 2.2}]
    rect metal1 $xl [expr {$y - 0.115}] [tcl::mathfunc::max {*}$xg] [expr {$y + 0.115}]
    leave $net [expr {$xl + 0.13}] $y
}
foreach {group y} [list pre_p $yen_p pre_n $yen_n] {
    foreach point $gates($group) {
        lassign $point xp yp gate
        rect metal1 [expr {$xp - 0.145}] [expr {min($yp, $y) - 0.115}] [expr {$xp + 0.145}] [expr {max($yp, $y) + 0.115}]
        leave $gate $xp $y
    }
}

# STAGE NODES
# n1, n2 and lo_b reach the next gate strap along metal 1, and n3 reaches both the buffer and
# stage 1. n3's return runs in metal 2 over two pitches, so n1 and n2 carry metal 2 of the same
# length, which keeps the three stage delays equal.
# The jumpers sit in the lower half of the band and n3's return in the upper half, so the metal 2
# does not lie over the metal 1.
set yjump [expr {$ymid - 0.3}]
set yback [expr {$ymid + 0.3}]
foreach k {1 2 3 4} {
    set next [expr {$k + 1}]
    rect metal1 $xdrain($k) [expr {$yjump - 0.115}] [expr {$xcol($next) + 0.115}] [expr {$yjump + 0.115}]
}
set span [expr {$xdrain(3) - $xcol(1)}]
foreach {k y} [list 1 [expr {$ymid + 1.0}] 2 [expr {$ymid - 0.9}]] {
    via1 $xdrain($k) $y
    rect metal2 [expr {$xdrain($k) - 0.13}] [expr {$y - 0.07}] [expr {$xdrain($k) + $span + 0.13}] [expr {$y + 0.07}]
}
via1 $xdrain(3) $yback
via1 $xcol(1) $yback
rect metal2 [expr {$xcol(1) - 0.13}] [expr {$yback - 0.07}] [expr {$xdrain(3) + 0.13}] [expr {$yback + 0.07}]

# LO OUTPUT
set xedge [expr {$xlast + $p + 1.5}]
via1 $xdrain(5) $ymid
rect metal2 [expr {$xdrain(5) - 0.13}] [expr {$ymid - 0.15}] $xedge [expr {$ymid + 0.15}]

# CORE TAPS AND RAILS
set ytop [expr {$yvp - 0.6}]
set ybot [expr {$yvn + 0.6}]
foreach xt [list [expr {$xc0 - 1.4}] [expr {$xlast + $p - 0.2}]] {
    foreach {type y0 y1 yrail} [list n [expr {$yPd + 0.5}] [expr {$yvp - 0.8}] $yvdd p [expr {$yvn + 0.8}] [expr {$yNtop - 0.6}] $yvss] {
        rect [expr {$type eq "n" ? "nsc" : "psc"}] [expr {$xt - 0.085}] $y0 [expr {$xt + 0.085}] $y1
        rect li [expr {$xt - 0.085}] [expr {$y0 - 0.08}] [expr {$xt + 0.085}] [expr {$y1 + 0.08}]
        rect [expr {$type eq "n" ? "nsd" : "psd"}] [expr {$xt - 0.125}] [expr {$y0 - 0.12}] [expr {$xt + 0.125}] [expr {$y1 + 0.12}]
        box [um [expr {$xt - 0.085}]] [um $y0] [um [expr {$xt + 0.085}]] [um $y1]
        sky130::mcon_draw vert
        rect metal1 [expr {$xt - 0.115}] $y0 [expr {$xt + 0.115}] $y1
        via1 $xt $yrail
    }
}
set xl [expr {$xc0 - 2.2}]
set xr [expr {$xlast + $p - 0.2}]
foreach {net y} [list vdd $yvdd vss $yvss] {
    rect metal2 $xl [expr {$y - 0.15}] [expr {$xr + 0.13}] [expr {$y + 0.15}]
    leave $net [expr {$xl + 0.13}] $y
}
rect nwell [expr {$xc0 - 2.05}] [expr {$yPd - 0.5}] [expr {$xr + 0.65}] [expr {$yvp + 0.2}]

# WIRING
finish $spines

# PORTS
set i 0
foreach {net channel} {en A trim4 A trim3 A trim2 A trim1 A trim0 A vbn Bl lo - vdd Bu vss C} {
    if {$net eq "lo"} {
        set x [expr {$xedge - 0.15}]
        set y $ymid
    } else {
        set y [track $channel $net]
        set x [tcl::mathfunc::min {*}$spans($channel,$net)]
    }
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port make [incr i]
}

# OUTPUT
select top cell
extract no all
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout"}]
file mkdir $out
gds write $out/wurx_ring.gds
quit -noprompt
