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
    xm_refd  pfet_01v8     6    2    12
    xm_refoff pfet_01v8    0.42 0.15 1
    xm_fix   pfet_01v8     12   2    24
    xm_sw0   pfet_01v8     0.5  0.15 1
    xm_leg0  pfet_01v8     0.5  2    1
    xm_sw1   pfet_01v8     1    0.15 1
    xm_leg1  pfet_01v8     1    2    2
    xm_sw2   pfet_01v8     2    0.15 1
    xm_leg2  pfet_01v8     2    2    4
    xm_sw3   pfet_01v8     4    0.15 1
    xm_leg3  pfet_01v8     4    2    8
    xm_sw4   pfet_01v8     8    0.15 2
    xm_leg4  pfet_01v8     8    2    16
    xm_nd    nfet_01v8     1    0.5  1
    xm_noff  nfet_01v8     0.42 4    1
    xm_nc    nfet_01v8     0.5  0.5  1
    xm_pd    pfet_01v8     2    0.5  1
    xm_poff  pfet_01v8     0.42 0.15 1
    xm_1ps   pfet_01v8     32   0.5  2
    xm_1p    pfet_01v8_lvt 1.26 0.75 1
    xm_1n    nfet_01v8_lvt 1.26 0.15 1
    xm_1ns   nfet_01v8     3.4  0.5  1
    xm_2ps   pfet_01v8     32   0.5  2
    xm_2p    pfet_01v8_lvt 1.26 0.75 1
    xm_2n    nfet_01v8_lvt 1.26 0.15 1
    xm_2ns   nfet_01v8     3.4  0.5  1
    xm_3ps   pfet_01v8     32   0.5  2
    xm_3p    pfet_01v8_lvt 1.26 0.75 1
    xm_3n    nfet_01v8_lvt 1.26 0.15 1
    xm_3ns   nfet_01v8     3.4  0.5  1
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
    xc_kr vpr en_b 13
    xc_kp vp  en_b 18
    xc_kn vn  en   8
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

# Offset of a finger's source and drain strips from its gate centre
proc strip {l} {return [expr {$l / 2.0 + 0.145}]}

# Gate pad centre beyond the diffusion edge
proc reach {type} {return [expr {[string match p* $type] ? 0.32 : 0.275}]}

# One finger of the kit's generator, gate centre at x and diffusion from ybot up; a flipped finger
# has its gate contact below the diffusion
proc finger {name type w l x ybot {flip 0}} {
    box 0um 0um 0um 0um
    # A long gate is contacted over a third of its length, which keeps its pad small.
    set cover [expr {$l > 1.0 ? 30 : 100}]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 1 botc 0 polycov $cover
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

# A finger wired to its channels; a flipped finger has its gate channel below and its source and
# drain channel above. A diode finger or a dummy (tie) joins its left terminal to its own gate contact in
# metal 1, and a dummy's gate then needs no track.
proc dev {name type w l x ybot gate left right gch sch {flip 0} {tie 0}} {
    finger $name $type $w $l $x $ybot $flip
    set s [strip $l]
    if {$flip} {
        set ygate [expr {$ybot - [reach $type]}]
        set yterm [expr {$ybot + $w}]
        set yedge [expr {$ybot + 0.1}]
    } else {
        set ygate [expr {$ybot + $w + [reach $type]}]
        set yterm $ybot
        set yedge [expr {$ybot + $w - 0.1}]
    }
    if {!$tie || $gate ne "vdd"} {drop $gch $gate $x $ygate 0}
    if {$tie} {
        set xl [expr {$x - $s}]
        area metal1 [expr {$xl - 0.115}] $yedge [expr {$xl + 0.115}] [expr {$ygate + ($flip ? -0.115 : 0.115)}]
        area metal1 [expr {$xl - 0.115}] [expr {$ygate - 0.115}] $x [expr {$ygate + 0.115}]
    }
    if {!$tie || $gate eq "vdd"} {drop $sch $left [expr {$x - $s}] $yterm -1}
    drop $sch $right [expr {$x + $s}] $yterm 1
}

# A row of devices, each drawn as its fingers. rowtall keeps the row's widest finger.
proc row {x ybot gch sch devices} {
    global kind fw len count rowtall
    set last 0
    set rowtall 0
    foreach {name gate left right} $devices {
        set l $len($name)
        set rowtall [expr {max($rowtall, $fw($name))}]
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
    global spans risers
    set wc [expr {$side + 1.86}]
    set hc [expr {$side + 0.4}]
    box [um [expr {$x - $wc / 2.0}]] [um [expr {$yc - $hc / 2.0}]] [um [expr {$x - $wc / 2.0}]] [um [expr {$yc - $hc / 2.0}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    # The bottom plate's m3 keeps 1.34 um from any other m3, so the top plate's via stack stands
    # 1.8 um above it.
    set xt [expr {$x - 0.73 - $side / 4.0}]
    set xb [expr {$x + $wc / 2.0 - 0.5}]
    lappend risers $xt $xb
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

# Rectangle from two corners in any order
proc area {layer x0 y0 x1 y1} {
    rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc mcon {x y {dir default}} {
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw $dir
}

# Poly contact with its poly and li pads
proc pcont {x y} {
    area poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    area pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    area li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# Diffusion contact column with its li, inside a strip from y0 to y1
proc contact {type x y0 y1} {
    set lo [expr {min($y0, $y1) + 0.06}]
    set hi [expr {max($y0, $y1) - 0.06}]
    area ${type}dc [expr {$x - 0.085}] $lo [expr {$x + 0.085}] $hi
    area li [expr {$x - 0.085}] [expr {$lo - 0.08}] [expr {$x + 0.085}] [expr {$hi + 0.08}]
}

# A painted diffusion row on the base line y, growing up for PMOS (p) and down for NMOS (n). Elements run
# west to east: {s width height net contact} is a strip, {g length height net type} a gate. Returns the
# centre x of every element.
proc diffrow {type y x elements} {
    set sign [expr {$type eq "p" ? 1 : -1}]
    set centres {}
    foreach element $elements {
        lassign $element what size h net extra
        set x1 [expr {$x + $size}]
        set yfar [expr {$y + $sign * $h}]
        lappend centres [expr {($x + $x1) / 2.0}]
        if {$what eq "s"} {
            area ${type}diff $x $y $x1 $yfar
            if {$extra} {contact $type [expr {($x + $x1) / 2.0}] $y $yfar}
        } else {
            area $extra $x $y $x1 $yfar
            area poly $x [expr {$y - $sign * 0.13}] $x1 $y
            area poly $x $yfar $x1 [expr {$yfar + $sign * 0.13}]
        }
        set x $x1
    }
    return $centres
}

# Distance from a row's west end to the centre of its element with the given net, and the row's length
proc reachof {elements net} {
    set x 0
    foreach element $elements {
        lassign $element what size
        if {[lindex $element 3] eq $net} {return [expr {$x + $size / 2.0}]}
        set x [expr {$x + $size}]
    }
    error "no element on $net"
}

proc lengthof {elements} {
    set x 0
    foreach element $elements {set x [expr {$x + [lindex $element 1]}]}
    return $x
}

# Magic's device layer for a kit model
proc fet {name} {
    global kind
    return [string map {_01v8_lvt lvt _01v8 ""} $kind($name)]
}

# SETUP
snap internal
load wurx_ring -force

# DAC ORDER
# The fixed units, the diode units and the five binary legs share an array of unit fingers. Every cell
# has a partner mirrored through the array's centre that holds the same group, so each group's centroid
# is the centre. The pairs are filled from the centre outwards with every group spread evenly over them.
# A group with an odd count takes the centre cell, which an odd number of rows and columns provides.
set groups {xm_fix xm_refd xm_leg0 xm_leg1 xm_leg2 xm_leg3 xm_leg4}
set dacrows 5
set wunit $fw(xm_fix)
set lunit $len(xm_fix)
set units 0
set halfsum 0
set odd {}
foreach name $groups {
    if {abs($fw($name) - $wunit) > 1e-6 || $len($name) != $lunit} {error "$name is not built from the DAC unit"}
    set n $count($name)
    incr units $n
    dict set share $name [expr {$n / 2}]
    dict set placed $name 0
    incr halfsum [expr {$n / 2}]
    if {$n % 2} {lappend odd $name}
}
set daccolumns [expr {($units + $dacrows - 1) / $dacrows}]
if {[llength $odd] % 2 && $dacrows % 2 && $daccolumns % 2 == 0} {incr daccolumns}
set cells [expr {$dacrows * $daccolumns}]
set pitch [expr {$lunit + 1.0}]
set reachtap [expr {$lunit / 2.0 + 0.29 + 0.5}]
set xdw [expr {2.0 - $reachtap}]
set xde [expr {2.0 + ($daccolumns + 1.5) * $pitch + $reachtap}]
set pairs {}
for {set r 0} {$r < $dacrows} {incr r} {
    for {set c 0} {$c < $daccolumns} {incr c} {
        set i [expr {$r * $daccolumns + $c}]
        set j [expr {$cells - 1 - $i}]
        set distance [expr {hypot($c - ($daccolumns - 1) / 2.0, 3.0 * ($r - ($dacrows - 1) / 2.0))}]
        if {$i < $j} {lappend pairs [list $distance $i $j]}
        if {$i == $j} {set cell($i) [expr {[llength $odd] ? [lindex $odd 0] : "xdum"}]}
    }
}
if {$cells % 2} {set odd [lrange $odd 1 end]}
if {[llength $odd]} {error "the DAC has more groups of odd count than centre cells: $odd"}
set pairs [lsort -real -index 0 $pairs]
set k 0
foreach pair $pairs {
    lassign $pair distance i j
    set best xdum
    if {$k < $halfsum} {
        set deficit -1e9
        dict for {name n} $share {
            if {$n == 0} continue
            set lack [expr {($k + 1.0) * $n / $halfsum - [dict get $placed $name]}]
            if {$lack > $deficit} {
                set deficit $lack
                set best $name
            }
        }
        dict incr placed $best
    }
    set cell($i) $best
    set cell($j) $best
    incr k
}

# CHANNELS
# Bottom to top: kick capacitors, channel C, NMOS row, channels Bl and Bu, PMOS row, channel A, and the
# DAC array with its own channels. The ring core sits east of the spines.
set capside 0
foreach {name top bottom side} $kicks {set capside [expr {max($capside, $side)}]}
set yc [expr {$capside / 2.0 + 0.5}]
set topC  [channel C [expr {$capside + 3.6}] 0.6 {vss en_b en vpr vp vn trim0_b trim1_b trim2_b trim3_b trim4_b ref_d}]
set yN    [expr {$topC + 0.8}]
set topBl [channel Bl [expr {$yN + 2.9}] 0.6 {en vbn vn en_b trim0 trim1 trim2 trim3 trim4}]
set topBu [channel Bu [expr {$topBl + 0.6}] 0.6 {vdd en_b vpr vp s0 s1 s2 s3 s4 trim0_b trim1_b trim2_b trim3_b trim4_b}]
set yP    [expr {$topBu + 0.9}]
set topA  [channel A [expr {$yP + 4.8}] 0.6 {en vp trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b}]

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
# The well also covers the generator's own well of the tallest finger, so tall neighbours leave no notch.
rect nwell [expr {$x0 - 1.95}] [expr {$yP - 0.45}] [expr {$xP + 0.65}] [expr {$yP + max(4.4, $rowtall + 0.5)}]

# KICK CAPACITORS
set risers {}
set x $x0
foreach {name top bottom side} $kicks {
    set x [expr {$x + ($side + 1.86) / 2.0}]
    kick $name $x $yc $side $top $bottom
    set x [expr {$x + ($side + 1.86) / 2.0 + 2.5}]
}

# SPINES
# Every net that meets more than one channel, or leaves the ring core, gets a metal 3 spine between
# the rows and the core. The spines stand right after the rows to keep the channels short, and skip
# the places where a kick capacitor's metal 3 riser comes up to channel C.
set netlist {vss vdd en en_b vpr vp vn trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b s0 s1 s2 s3 s4}
set xs [expr {max($xN, $xP) + 1.6}]
set spines {}
foreach net $netlist {
    while {[llength [lmap xr $risers {if {abs($xr - $xs) < 0.85} {set xr} else continue}]]} {
        set xs [expr {$xs + 0.8}]
    }
    dict set spines $net $xs
    set xs [expr {$xs + 0.8}]
}

# RING CORE
# The stages and the LO buffer are painted rather than taken from the generator, so that devices can
# share diffusion. An NMOS row and a PMOS row face each other across a band that holds every gate contact
# and the stage nodes. Each column's PMOS and NMOS inputs share one poly gate, and an li strap joins
# their drains across the band. The starving NMOS shares its source diffusion with the input NMOS, each
# preset shares its input's drain, and the starving PMOS stands above the PMOS row on the input's source.
# West to east the columns are stage 2, stage 3, stage 1 mirrored (drains facing west) and the buffer.
# n3 then reaches stage 1 and the buffer, both east of it, and only n1 runs back over two columns.
# Track A runs low in the band and track B high, far enough apart that the nodes on them barely couple.
# Each gate contact sits on its node's track.
set H 1.25
set trackA 0.51
set trackB [expr {$H - 0.34}]

proc stagerows {k} {
    global fw len kind count
    foreach part {p n ps ns} {set $part xm_$k$part}
    set r xm_r$k
    if {$count($ps) != 2 || $count($ns) != 1 || $count($p) != 1 || $count($n) != 1} {
        error "stage $k: the core is drawn for two starving PMOS fingers and single other fingers"
    }
    set wn $fw($n)
    set wns $fw($ns)

    # The source between the starving NMOS and the lvt input is 0.415 um long, the lvt implant's clearance.
    if {$wns > $wn} {
        set q [list [list s 0.25 $wns q 0] [list s 0.165 $wn q 0]]
    } elseif {$wns < $wn} {
        set q [list [list s 0.165 $wns q 0] [list s 0.25 $wn q 0]]
    } else {
        set q [list [list s 0.415 $wn q 0]]
    }
    set nrow [concat [list [list s 0.29 $wns vss 1] [list g $len($ns) $wns vn [fet $ns]]] $q \
        [list [list g $len($n) $wn in [fet $n]] [list s 0.29 $wn n$k 1]]]
    set prow [list [list s 0.29 $fw($p) pk 1] [list g $len($p) $fw($p) in [fet $p]] [list s 0.29 $fw($p) n$k 1]]

    # preset on the input's drain
    set wr $fw($r)
    set pmos [string match p* $kind($r)]
    set preset [list [list s 0.125 $wr n$k 0] [list g $len($r) $wr pre [fet $r]] \
        [list s 0.29 $wr [expr {$pmos ? "vdd" : "vss"}] 1]]
    if {$pmos} {
        if {$wr >= $fw($p)} {error "$r must be narrower than $p"}
        set prow [concat $prow $preset]
    } else {
        if {$wr >= $wn} {error "$r must be narrower than $n"}
        set nrow [concat $nrow $preset]
    }
    return [list n $nrow p $prow]
}

# Strips of two neighbouring columns that both carry the same supply can merge
proc shared {a b} {
    lassign $a wa sa ha na ca
    lassign $b wb sb hb nb cb
    return [expr {$wa eq "s" && $wb eq "s" && $na eq $nb && $na in {vss vdd} && $ca && $cb && $ha == $hb}]
}

# Centre x and height of the contacted strips, or centre x of the gates, on a net
proc find {info type net {what s}} {
    set result {}
    foreach element [dict get $info rows $type] x [dict get $info x$type] {
        lassign $element kind size h name extra
        if {$name ne $net || $kind ne $what} continue
        if {$what eq "s" && !$extra} continue
        lappend result [expr {$what eq "s" ? [list $x $h] : $x}]
    }
    return $result
}

# Shared gate across the band, with its contact on its node's track, shifted by offset
proc gatepad {x ln lp track offset} {
    global yb yt trackA trackB
    set xpc [expr {$x + $offset}]
    set y [expr {$yb + ($track eq "A" ? $trackA : $trackB)}]
    set lw [expr {min($ln, $lp)}]
    area poly [expr {$x - $ln / 2.0}] $yb [expr {$x + $ln / 2.0}] [expr {$yb + 0.13}]
    area poly [expr {$x - $lw / 2.0}] $yb [expr {$x + $lw / 2.0}] $yt
    area poly [expr {$x - $lp / 2.0}] [expr {$yt - 0.13}] [expr {$x + $lp / 2.0}] $yt
    pcont $xpc $y
    if {$track eq "B"} {area poly [expr {min($xpc - 0.135, $x - $lw / 2.0)}] $y [expr {max($xpc + 0.135, $x + $lw / 2.0)}] [expr {$yt - 0.13}]}
    mcon $xpc $y
    return $xpc
}

# Drain strap in li from the NMOS drain contact to the PMOS one. It jogs low in the band, so only the
# PMOS drain's leg crosses the band, clear of the input poly. The jog rises by lift to clear the li of a
# preset's source contact.
proc strap {xn xp track {lift 0}} {
    global yb yt trackA trackB
    area li [expr {$xn - 0.085}] $yb [expr {$xn + 0.085}] [expr {$yb + $lift + 0.17}]
    area li [expr {min($xn, $xp) - 0.085}] [expr {$yb + $lift}] [expr {max($xn, $xp) + 0.085}] [expr {$yb + $lift + 0.17}]
    area li [expr {$xp - 0.085}] [expr {$yb + $lift}] [expr {$xp + 0.085}] $yt
    if {$track ne ""} {mcon $xp [expr {$yb + ($track eq "A" ? $trackA : $trackB)}]}
    return $xp
}

# Tap column in li alone, so metal 1 lines can cross it
proc tapcol {type x y0 y1} {
    rect ${type}sc [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.08}] [expr {$x + 0.085}] [expr {$y1 + 0.08}]
    rect ${type}sd [expr {$x - 0.125}] [expr {$y0 - 0.12}] [expr {$x + 0.125}] [expr {$y1 + 0.12}]
}

# Buffer: a NAND of n3 and en, then the output inverter. Its columns are written west to east, with the
# NAND's drains (lo_b) west of its n3 gate and the inverter's (lo) east of its gate.
foreach name {bpa bpb bna bnb op on} {
    set w$name $fw(xm_$name)
    set l$name $len(xm_$name)
}
if {!($wbpb < $wbpa && $wbpa < $wop && $wbna == $wbnb && $wbnb < $won)} {error "the buffer's widths no longer fit its drawn jogs"}
set stretch [expr {$lbna / 2.0 + 0.25 + $lbnb + 0.39 + $lon / 2.0 - $lbpa / 2.0 - 0.1 - $lop / 2.0}]
if {$stretch < 0.29} {error "the buffer's output gate cannot be aligned"}
set bufrows [list \
    p [list [list s 0.29 $wbpb vdd 1] [list g $lbpb $wbpb pre [fet xm_bpb]] [list s 0.1 $wbpb lo_b 0] \
        [list s 0.29 $wbpa lo_b 1] [list g $lbpa $wbpa in [fet xm_bpa]] [list s 0.1 $wbpa vdd 0] \
        [list s $stretch $wop vdd 1] [list g $lop $wop out [fet xm_op]] [list s 0.29 $wop lo 1]] \
    n [list [list s 0.29 $wbna lo_b 1] [list g $lbna $wbna in [fet xm_bna]] [list s 0.25 $wbna bm 0] \
        [list g $lbnb $wbnb pre [fet xm_bnb]] [list s 0.1 $wbnb vss 0] [list s 0.29 $won vss 1] \
        [list g $lon $won out [fet xm_on]] [list s 0.29 $won lo 1]]]

# Column positions, relative to stage 2's gate
set lps $len(xm_1ps)
set starving [expr {2 * ($lps + 0.29) + 0.29}]
set order {}
set g 0.0
set previous ""
foreach {tag side} {2 1 3 1 1 -1 B 1} {
    set rows [expr {$tag eq "B" ? $bufrows : [stagerows $tag]}]
    if {$side < 0} {
        foreach type {n p} {dict set rows $type [lreverse [dict get $rows $type]]}
    }
    set info [dict create tag $tag side $side rows $rows]
    foreach type {n p} {
        set list [dict get $rows $type]
        dict set info west$type [reachof $list in]
        dict set info east$type [expr {[lengthof $list] - [reachof $list in]}]
    }
    if {$tag ne "B"} {
        dict set info pk [expr {[reachof [dict get $rows p] pk] - [dict get $info westp]}]
        if {$len(xm_${tag}ps) != $lps} {error "the starving PMOS differ in length"}
    }
    if {$previous ne ""} {
        set need 0
        foreach type {n p} {
            set last [lindex [dict get $previous rows $type] end]
            set first [lindex [dict get $rows $type] 0]
            set reach [expr {[dict get $previous east$type] + [dict get $info west$type]}]
            if {[shared $last $first]} {
                set need [expr {max($need, $reach - [lindex $last 1])}]
            } else {
                set need [expr {max($need, $reach + 0.27)}]
            }
        }
        if {[dict exists $previous pk] && [dict exists $info pk]} {
            set need [expr {max($need, $starving + 0.27 + [dict get $previous pk] - [dict get $info pk])}]
        }
        set g [expr {$g + $need}]
    }
    dict set info g $g
    lappend order $info
    set previous $info
}

# Heights above the band's base (yb) and below it
set wpmax 0
set hpmax 0
set wnmax 0
set wnsmax 0
foreach k {1 2 3} {
    set wpmax [expr {max($wpmax, $fw(xm_${k}p))}]
    set wnmax [expr {max($wnmax, $fw(xm_${k}n))}]
    set wnsmax [expr {max($wnsmax, $fw(xm_${k}ns))}]
}
set wps $fw(xm_1ps)
foreach info $order {
    foreach element [dict get $info rows p] {set hpmax [expr {max($hpmax, [lindex $element 2])}]}
}
set yenp [expr {$H + $wpmax + 0.4}]
set yvdd [expr {max($yenp + 0.84, $H + $hpmax + 0.5)}]
set ystarve [expr {$yvdd + 0.45}]
set yvp [expr {$ystarve + $wps + 0.28}]
set yenb [expr {-($wnmax + 0.4)}]
set yenn [expr {$yenb - 0.94}]
set yvn [expr {-($wnsmax + 0.28)}]
set yvss [expr {-($wnsmax + 1.2)}]

# West and east ends, and the exits' column
set west 1e9
set east -1e9
foreach info $order {
    set g [dict get $info g]
    foreach type {n p} {
        set west [expr {min($west, $g - [dict get $info west$type])}]
        set east [expr {max($east, $g + [dict get $info east$type])}]
    }
    if {[dict exists $info pk]} {set west [expr {min($west, $g + [dict get $info pk] - $starving / 2.0)}]}
}
set xtapw [expr {$west - 0.6}]
set xexit [expr {$xtapw - 1.0}]
set xcore [expr {max($xs + 1.6 - $xexit, $xde + 0.65 - $east)}]
set yb [expr {$yN + 2.0}]
set yt [expr {$yb + $H}]
set xtape [expr {$xcore + $east + 0.6}]
set xtapw [expr {$xcore + $xtapw}]
set xexit [expr {$xcore + $xexit}]

# ROWS
set columns {}
set drawn {}
foreach info $order {
    set g [expr {$xcore + [dict get $info g]}]
    dict set info g $g
    foreach type {n p} {
        set y [expr {$type eq "n" ? $yb : $yt}]
        dict set info x$type [diffrow $type $y [expr {$g - [dict get $info west$type]}] [dict get $info rows $type]]
    }
    dict set columns [dict get $info tag] $info
    lappend drawn $info
}
set order $drawn

# STARVING PMOS
# Two fingers on the input's source strip, sources outwards. The pk strip's li runs straight down to
# the input's source contact.
set vddlegs {}
set vpgates {}
foreach k {1 2 3} {
    set info [dict get $columns $k]
    set xpk [expr {[dict get $info g] + [dict get $info pk]}]
    set name xm_${k}ps
    set list [list [list s 0.29 $wps vdd 1] [list g $lps $wps vp [fet $name]] [list s 0.29 $wps pk 1] \
        [list g $lps $wps vp [fet $name]] [list s 0.29 $wps vdd 1]]
    set centres [diffrow p [expr {$yb + $ystarve}] [expr {$xpk - [reachof $list pk]}] $list]
    lassign $centres xv0 xg0 - xg1 xv1
    lappend vddlegs $xv0 $xv1
    lappend vpgates $xg0 $xg1
    area li [expr {$xpk - 0.085}] [expr {$yt + $fw(xm_${k}p) - 0.1}] [expr {$xpk + 0.085}] [expr {$yb + $ystarve + 0.1}]
    foreach xv [list $xv0 $xv1] {
        area li [expr {$xv - 0.085}] [expr {$yb + $yvdd - 0.085}] [expr {$xv + 0.085}] [expr {$yb + $ystarve + 0.1}]
    }
}

# VP AND VN
# The starving gates of each kind meet on a poly bar beyond their diffusion, contacted at the west end.
set xg [tcl::mathfunc::max {*}$vpgates]
area poly $xtapw [expr {$yb + $yvp - 0.15}] [expr {$xg + $lps / 2.0}] [expr {$yb + $yvp + 0.15}]
pcont $xtapw [expr {$yb + $yvp}]
mcon $xtapw [expr {$yb + $yvp}]
set xg -1e9
foreach k {1 2 3} {
    set info [dict get $columns $k]
    set x [find $info n vn g]
    set l $len(xm_${k}ns)
    area poly [expr {$x - $l / 2.0}] [expr {$yb + $yvn}] [expr {$x + $l / 2.0}] [expr {$yb - $fw(xm_${k}ns)}]
    set xg [expr {max($xg, $x + $l / 2.0)}]
}
area poly $xtapw [expr {$yb + $yvn - 0.15}] $xg [expr {$yb + $yvn + 0.15}]
pcont $xtapw [expr {$yb + $yvn}]
mcon $xtapw [expr {$yb + $yvn}]

# PRESETS AND ENABLES
# Each gate runs past the taller diffusion beside it to a contact, offset towards its drain side so that
# the contact's li stays clear of the source's li. The NMOS presets (en_b) and the buffer's series NMOS
# (en) have their own lines below the NMOS row, and the PMOS preset and the buffer's parallel PMOS (en)
# share one above the PMOS row.
set enb {}
set enn {}
set enp {}
foreach k {1 2 3} {
    set info [dict get $columns $k]
    set side [dict get $info side]
    set r xm_r$k
    set type [string index $kind($r) 0]
    set x [find $info $type pre g]
    set xpc [expr {$x - $side * 0.14}]
    if {$type eq "n"} {
        set y [expr {$yb + $yenb}]
        area poly [expr {$x - $len($r) / 2.0}] $y [expr {$x + $len($r) / 2.0}] [expr {$yb - $fw($r)}]
        lappend enb $xpc
    } else {
        set y [expr {$yb + $yenp}]
        area poly [expr {$x - $len($r) / 2.0}] [expr {$yt + $fw($r)}] [expr {$x + $len($r) / 2.0}] $y
        lappend enp $xpc
    }
    pcont $xpc $y
    mcon $xpc $y
}
set info [dict get $columns B]
set x [find $info p pre g]
set y [expr {$yb + $yenp}]
area poly [expr {$x - $lbpb / 2.0}] [expr {$yt + $wbpb}] [expr {$x + $lbpb / 2.0}] $y
pcont [expr {$x + 0.14}] $y
mcon [expr {$x + 0.14}] $y
lappend enp [expr {$x + 0.14}]
set x [find $info n pre g]
set y [expr {$yb + $yenn}]
area poly [expr {$x - $lbnb / 2.0}] $y [expr {$x + $lbnb / 2.0}] [expr {$yb - $wbnb}]
pcont [expr {$x - 0.14}] $y
mcon [expr {$x - 0.14}] $y
lappend enn [expr {$x - 0.14}]

# STAGE NODES
# Every node is an li strap, one metal 1 track in the band and the next gate's poly. n1 on track A spans
# the most columns, so n2 and n3 on track B are lengthened to n1's length, which keeps the three stage
# delays equal. lo_b takes track A east of n1.
set nodes {}
foreach {k track} {1 A 2 B 3 B} {
    set info [dict get $columns $k]
    lassign [lindex [find $info n n$k] 0] xn
    lassign [lindex [find $info p n$k] 0] xp
    set lift [expr {[string match n* $kind(xm_r$k)] ? 0.19 : 0}]
    dict lappend nodes n$k [strap $xn $xp $track $lift]
}

# Stage 2's contact sits on its drain side, towards n1's far end. The low jog of its strap leaves room.
foreach {k net track offset} {2 n1 A 0.13 3 n2 B 0 1 n3 B 0} {
    set info [dict get $columns $k]
    dict lappend nodes $net [gatepad [dict get $info g] $len(xm_${k}n) $len(xm_${k}p) $track $offset]
}
set info [dict get $columns B]
set xb [dict get $info g]
dict lappend nodes n3 [gatepad $xb $lbna $lbpa B 0.13]
lassign [lindex [find $info n lo_b] 0] xn
lassign [lindex [find $info p lo_b] 0] xp
dict lappend nodes lo_b [strap $xn $xp A]
set xo [find $info n out g]
dict lappend nodes lo_b [gatepad $xo $lon $lop A -0.13]

set longest 0
foreach net {n1 n2 n3} {
    set xs [dict get $nodes $net]
    set longest [expr {max($longest, [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
}
foreach {net grow track} {n1 -1 A n2 -1 B n3 1 B lo_b 0 A} {
    set xs [dict get $nodes $net]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$grow < 0} {set lo [expr {$hi - $longest}]}
    if {$grow > 0} {set hi [expr {$lo + $longest}]}
    set y [expr {$yb + ($track eq "A" ? $trackA : $trackB)}]
    rect metal1 [expr {$lo - 0.145}] [expr {$y - 0.07}] [expr {$hi + 0.145}] [expr {$y + 0.07}]
}

# LO OUTPUT
# lo leaves on metal 2 at the east edge, which faces the mixer.
lassign [lindex [find $info n lo] 0] xn
lassign [lindex [find $info p lo] 0] xp
strap $xn $xp ""
set ylo [expr {$yt + $wop / 2.0}]
mcon $xp $ylo vert
via1 $xp $ylo
set xedge [expr {$xtape + 1.0}]
rect metal2 [expr {$xp - 0.13}] [expr {$ylo - 0.15}] $xedge [expr {$ylo + 0.15}]

# SUPPLIES
# Source strips reach the vdd line above the PMOS row, or the substrate tap strip below the NMOS row, in
# li. Legs that come within 0.45 um of each other share one li landing.
foreach info $order {
    foreach item [find $info p vdd] {
        lassign $item x h
        area li [expr {$x - 0.085}] [expr {$yt + $h - 0.1}] [expr {$x + 0.085}] [expr {$yb + $yvdd + 0.085}]
        lappend vddlegs $x
    }
    foreach item [find $info n vss] {
        lassign $item x h
        area li [expr {$x - 0.085}] [expr {$yb + $yvss}] [expr {$x + 0.085}] [expr {$yb - $h + 0.1}]
    }
}
set vddlegs [lsort -real $vddlegs]
set group [list [lindex $vddlegs 0]]
foreach x [concat [lrange $vddlegs 1 end] 1e9] {
    if {$x - [lindex $group end] < 0.45} {
        lappend group $x
        continue
    }
    set y [expr {$yb + $yvdd}]
    area li [expr {[lindex $group 0] - 0.085}] [expr {$y - 0.085}] [expr {[lindex $group end] + 0.085}] [expr {$y + 0.085}]
    set last -1e9
    foreach xv $group {
        if {$xv - $last >= 0.36} {
            mcon $xv $y
            set last $xv
        }
    }
    set group [list $x]
}

# CORE TAPS
# n-tap columns at both ends of the PMOS side, and one p-tap strip along the bottom that carries vss.
tapcol n $xtapw [expr {$yt + 0.3}] [expr {$yb + $ystarve + $wps - 0.3}]
tapcol n $xtape [expr {$yt + 0.3}] [expr {$yb + $yvdd + 0.3}]
foreach x [list $xtapw $xtape] {mcon $x [expr {$yb + $yvdd}]}
set y [expr {$yb + $yvss}]
rect psc [expr {$xtapw - 0.3}] [expr {$y - 0.085}] $xtape [expr {$y + 0.085}]
rect li [expr {$xtapw - 0.38}] [expr {$y - 0.085}] [expr {$xtape + 0.08}] [expr {$y + 0.085}]
rect psd [expr {$xtapw - 0.34}] [expr {$y - 0.205}] [expr {$xtape + 0.04}] [expr {$y + 0.205}]
box [um [expr {$xtapw - 0.3}]] [um [expr {$y - 0.085}]] [um $xtape] [um [expr {$y + 0.085}]]
sky130::mcon_draw
rect nwell [expr {$xtapw - 0.5}] [expr {$yt - 0.18}] [expr {$xtape + 0.5}] [expr {$yb + $yvp + 0.45}]

# CORE EXITS
# Each line runs west in metal 1 to a via stack at one column, and a metal 4 line takes it to its spine.
foreach {net y xend} [list \
    en   $yenp [tcl::mathfunc::max {*}$enp] \
    vdd  $yvdd $xtape \
    vp   $yvp  $xtapw \
    en_b $yenb [tcl::mathfunc::max {*}$enb] \
    en   $yenn [tcl::mathfunc::max {*}$enn] \
    vn   $yvn  $xtapw \
    vss  $yvss $xtapw] {
    set y [expr {$yb + $y}]
    rect metal1 [expr {$xexit - 0.18}] [expr {$y - 0.115}] $xend [expr {$y + 0.115}]
    leave $net $xexit $y
}
set coretop [expr {$yb + $yvp + 0.45}]

# DAC ARRAY
# Rows of unit fingers, each with a dummy at both ends that has every terminal on vdd. The gate channels
# carry vpr alone, with nothing beside it but the tap strip. Odd rows are
# flipped, so two rows share each channel, and a tap strip in li runs along each gate channel between the
# end tap columns. Odd rows sit half a pitch east, so that the wires of two rows never meet on one column
# of a shared channel. The shift keeps every mirrored pair's centroid on the array's centre.
set y [expr {max($topA + 0.8, $coretop + 1.0)}]
for {set r 0} {$r < $dacrows} {incr r 2} {
    set top [channel D$r $y 0.6 {vdd vn s0 s1 s2 s3 s4}]
    set ybot($r) [expr {$top + 0.9}]
    set top [channel G$r [expr {$ybot($r) + $wunit + 1.1}] 0.6 {vpr}]
    set ytap($r) [expr {$top + 0.7}]
    set ybot([expr {$r + 1}]) [expr {$ytap($r) + 0.95}]
    set y [expr {$ybot([expr {$r + 1}]) + $wunit + 0.9}]
}
if {$dacrows % 2 == 0} {channel D$dacrows $y 0.6 {vdd vn s0 s1 s2 s3 s4}}
set i 0
for {set r 0} {$r < $dacrows} {incr r} {
    set flip [expr {$r % 2}]
    set names [list xdum]
    for {set c 0} {$c < $daccolumns} {incr c} {lappend names $cell([expr {$r * $daccolumns + $c}])}
    lappend names xdum
    set x [expr {$x0 + $flip * $pitch / 2.0}]
    foreach name $names {
        switch -glob $name {
            xdum    {set nets {vdd vdd vdd}}
            xm_fix  {set nets {vpr vn vdd}}
            xm_refd {set nets {vpr vpr vdd}}
            xm_leg* {set nets [list vpr vn s[string index $name end]]}
        }
        dev xdac[incr i] $kind(xm_fix) $wunit $lunit $x $ybot($r) {*}$nets G[expr {$r - $flip}] D[expr {$r + $flip}] $flip \
            [expr {$name in {xm_refd xdum}}]
        set x [expr {$x + $pitch}]
    }
}
for {set r 0} {$r < $dacrows} {incr r 2} {
    set ytop [expr {$r + 1 < $dacrows ? $ybot([expr {$r + 1}]) + $wunit : $ytap($r) + 0.085}]
    foreach x [list $xdw $xde] {tap n $x $ybot($r) [expr {$ytop - $ybot($r)}] D$r vdd}
    set y $ytap($r)
    rect nsc [expr {$xdw - 0.085}] [expr {$y - 0.085}] [expr {$xde + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$xdw - 0.085}] [expr {$y - 0.085}] [expr {$xde + 0.085}] [expr {$y + 0.085}]
    rect nsd [expr {$xdw - 0.125}] [expr {$y - 0.205}] [expr {$xde + 0.125}] [expr {$y + 0.205}]
}
rect nwell [expr {$xdw - 0.65}] [expr {$ybot(0) - 0.45}] [expr {$xde + 0.65}] [expr {$ytop + 0.45}]
if {$xde + 0.65 > $xedge} {error "the DAC array reaches past the LO edge"}

# WIRING
finish $spines

# PORTS
set i 0
foreach {net channel} {en A trim4 A trim3 A trim2 A trim1 A trim0 A vbn Bl lo - vdd Bu vss C} {
    if {$net eq "lo"} {
        set x [expr {$xedge - 0.15}]
        set y $ylo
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
