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

# Channels hold one metal 2 track a net, one column's channels at the same heights as another's. A net
# on every column takes the same slot in each, and an empty slot (_) gets no track.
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

# One finger of the kit's generator; x is the gate centre and ybot the diffusion's lower edge
proc dev {name type w l x ybot gate left right gch sch} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 guard 0 topc 1 botc 0
    select cell $name
    set width [magic::i2u [box width]]
    set below [expr {[string match p* $type] ? 0.31 : 0.13}]
    shift e [expr {$x - $width / 2.0}]
    shift n [expr {$ybot - $below}]
    select clear
    set s [expr {$l / 2.0 + 0.145}]
    set ygate [expr {$ybot + $w + ([string match p* $type] ? 0.205 : 0.16) + 0.115}]
    drop $gch $gate $x $ygate 0
    drop $sch $left [expr {$x - $s}] $ybot -1
    drop $sch $right [expr {$x + $s}] $ybot 1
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

# Coupling capacitor centred at x, flipped on the east side so that the pair is mirrored. Its top
# plate (m4) comes up through via3 and via2 to its track, and its bottom plate (m3) rises to its own.
proc coupling {name x yc channel top bottom side} {
    global spans
    box [um [expr {$x - 11.93}]] [um [expr {$yc - 11.2}]] [um [expr {$x - 11.93}]] [um [expr {$yc - 11.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22 l 22
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
    # The bottom plate's m3 keeps 1.34 um from any other m3, so the top plate's via stack stands
    # 1.8 um above it.
    set xt [expr {$x - 4.0 * $side}]
    set xb [expr {$x + 4.0 * $side}]
    set ytop [expr {$yc + 13.0}]
    rect metal4 [expr {$xt - 0.3}] [expr {$yc + 9.0}] [expr {$xt + 0.3}] [expr {$ytop + 0.3}]
    via3 $xt $ytop
    set y [track $channel $top]
    rect metal3 [expr {$xt - 0.2}] $ytop [expr {$xt + 0.2}] $y
    via2 $xt $y
    lappend spans($channel,$top) $xt
    set y [track $channel $bottom]
    rect metal3 [expr {$xb - 0.3}] [expr {$yc + 11.0}] [expr {$xb + 0.3}] $y
    via2 $xb $y
    lappend spans($channel,$bottom) $xb
}

# The filter capacitor, a square of the given side centred at x, wired as the coupling capacitors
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

# A resistor drawn as stripes in series, joined alternately at the top and the bottom. Both ends come
# out at the bottom and drop to their tracks. level sets how far beyond the stripes its joins run, so
# that two interdigitated resistors join on separate metal 2 lines.
proc resistor {name xs ybot l channel first last level} {
    set i 0
    set previous {}
    foreach x $xs {
        lassign [stripe ${name}_[incr i] $x $ybot $l] ylow yhigh
        if {[llength $previous]} {
            lassign $previous xp
            if {$i % 2 == 0} {
                set yj [expr {$ybot + $l + 4.16 + 0.6 * $level}]
                set yc $yhigh
            } else {
                set yj [expr {$ybot - 0.6 * $level}]
                set yc $ylow
            }
            foreach xc [list $xp $x] {
                rect metal1 [expr {$xc - 0.115}] [expr {min($yj, $yc)}] [expr {$xc + 0.115}] [expr {max($yj, $yc)}]
                via1 $xc $yj
            }
            rect metal2 [expr {min($xp, $x) - 0.13}] [expr {$yj - 0.15}] [expr {max($xp, $x) + 0.13}] [expr {$yj + 0.15}]
        }
        set previous [list $x]
    }
    drop $channel $first [lindex $xs 0] [expr {$ybot + 1.08}] 0
    drop $channel $last [lindex $xs end] [expr {$ybot + 1.08}] 0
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
# Columns west to east: the bias section, then stages 1, 2 and 3, so the outputs leave on the east
# edge, which faces the detector. Bottom to top, each column holds its capacitors, their channel K,
# its resistors, and an NMOS and a PMOS row with their channels C, Bl, Bu and A.
set pitch 58.0
set xbias 0.0
set yc 12.0
set ystripe 31.5
set lseg 50
# Slots of the channels. The two nets of a pair never lie side by side, and an output lies beside
# its own side's gate, where their coupling opposes the pair's Miller capacitance, never beside the
# other side's.
set own(0) {K {_ _ vss vcm _ _} C {ncm nbp vss vbp dcm _ _} Bl {_ _ vss vbn en _} \
    Bu {_ _ vdd vcm vbp dcm _ _} A {dcm _ vbp _ _}}
foreach k {1 2 3} {
    lassign [list g${k}p g${k}n] gp gn
    lassign [expr {$k < 3 ? [list o${k}p o${k}n] : {out_p out_n}}] op on
    lassign [expr {$k > 1 ? [list o[expr {$k - 1}]p o[expr {$k - 1}]n] : {in_p in_n}}] tp tn
    set own($k) [list K [list $tp $gp vss vcm $gn $tn] C [list $op s$k vss vbp t$k $on rst${k}b] \
        Bl [list $gp rst$k vss vbn en $gn] Bu [list $op $gp vdd vcm vbp $gn $on rst${k}b] \
        A [list $op rst${k}b vbp rst$k $on]]
}

proc channels {ybase} {
    global own
    set top {}
    foreach k {0 1 2 3} {
        dict for {name nets} $own($k) {
            if {![dict exists $ybase $name]} continue
            dict set top $name [channel $name$k [dict get $ybase $name] 0.6 $nets]
        }
    }
    return $top
}

set ybase [dict create K [expr {$yc + 14.0}] C 88.0]
set tops [channels $ybase]
set yN [expr {[dict get $tops C] + 0.8}]
dict set ybase Bl [expr {$yN + 3.0}]
set tops [channels $ybase]
dict set ybase Bu [expr {[dict get $tops Bl] + 0.6}]
set tops [channels $ybase]
set yP [expr {[dict get $tops Bu] + 0.9}]
dict set ybase A [expr {$yP + 9.1}]
set tops [channels $ybase]
if {$ystripe < [dict get $tops K] + 2.4} {error "the resistors' joins reach channel K"}
if {$ystripe + $lseg + 5.4 > [dict get $ybase C]} {error "the resistors' joins reach channel C"}

# STAGES
foreach k {1 2 3} {
    set x0 [expr {$k * $pitch}]
    lassign [dict get $own($k) K] tp gp - - gn tn
    set op [expr {$k < 3 ? "o${k}p" : "out_p"}]
    set on [expr {$k < 3 ? "o${k}n" : "out_n"}]

    # Coupling capacitors side by side, mirrored about the stage's centre line
    coupling xc${k}p [expr {$x0 - 12.6}] $yc K$k $tp $gp -1
    coupling xc${k}n [expr {$x0 + 12.6}] $yc K$k $tn $gn 1

    # Gate resistors interdigitated, eight stripes each; the n resistor mirrors the p resistor
    set xsp {}
    set xsn {}
    for {set i 0} {$i < 8} {incr i} {
        lappend xsp [expr {$x0 - 9.0 + 2.4 * $i}]
        lappend xsn [expr {$x0 + 9.0 - 2.4 * $i}]
    }
    resistor xr${k}p $xsp $ystripe $lseg K$k $gp vcm 1
    resistor xr${k}n $xsn $ystripe $lseg K$k $gn vcm 2

    # NMOS row: the pair as one common-centroid array (dummy, p, n, n, p, dummy), with the tail
    # units split evenly on both sides
    set tail {}
    for {set i 1} {$i <= 4} {incr i} {lappend tail [list xt${k}a_$i nfet_01v8 2 2 vbn [expr {$i % 2 ? "t$k" : "vss"}] [expr {$i % 2 ? "vss" : "t$k"}]]}
    set tail2 {}
    for {set i 5} {$i <= 8} {incr i} {lappend tail2 [list xt${k}a_$i nfet_01v8 2 2 vbn [expr {$i % 2 ? "vss" : "t$k"}] [expr {$i % 2 ? "t$k" : "vss"}]]}
    set nrow [concat \
        [list [list tap p 2 vss] [list xi${k}a nfet_01v8 0.42 0.15 rst$k rst${k}b vss]] \
        $tail \
        [list [list tap p 2 vss] \
            [list xd${k}a nfet_01v8_lvt 1.5 0.25 vss vss vss] \
            [list xm${k}p_1 nfet_01v8_lvt 1.5 0.25 $gp $on s$k] \
            [list xm${k}n_1 nfet_01v8_lvt 1.5 0.25 $gn $op s$k] \
            [list xm${k}n_2 nfet_01v8_lvt 1.5 0.25 $gn s$k $op] \
            [list xm${k}p_2 nfet_01v8_lvt 1.5 0.25 $gp s$k $on] \
            [list xd${k}b nfet_01v8_lvt 1.5 0.25 vss vss vss] \
            [list tap p 2 vss]] \
        $tail2 \
        [list [list xt${k}b nfet_01v8 2 0.15 en s$k t$k] [list tap p 2 vss]]]
    row [expr {$x0 - [rowlength $nrow] / 2.0}] $yN Bl$k C$k $nrow

    # PMOS row: bleeds and loads as one mirrored array, the resets symmetric about the centre line
    set left [list [list xs${k}p pfet_01v8_lvt 0.42 0.35 rst${k}b vcm $gp]]
    set right {}
    set names {bp bn bp bn bp bn lp}
    set i 0
    foreach f $names {
        incr i
        switch $f {
            bp {set d [list xb${k}p_$i pfet_01v8_lvt 1.2 0.5 vbp $op vdd]}
            bn {set d [list xb${k}n_$i pfet_01v8_lvt 1.2 0.5 vbp vdd $on]}
            lp {set d [list xl${k}p pfet_01v8_lvt 1.25 0.5 $op vdd $op]}
        }
        lappend left $d
    }
    set i 7
    foreach f [lreverse $names] {
        incr i
        switch $f {
            bp {set d [list xb${k}p_$i pfet_01v8_lvt 1.2 0.5 vbp vdd $op]}
            bn {set d [list xb${k}n_$i pfet_01v8_lvt 1.2 0.5 vbp $on vdd]}
            lp {set d [list xl${k}n pfet_01v8_lvt 1.25 0.5 $on $on vdd]}
        }
        lappend right $d
    }
    lappend right [list xs${k}n pfet_01v8_lvt 0.42 0.35 rst${k}b $gn vcm]
    set prow [concat \
        [list [list tap n 2 vdd] [list xi${k}b pfet_01v8 0.84 0.15 rst$k vdd rst${k}b]] \
        $left \
        [list [list xs${k}d pfet_01v8_lvt 4 0.35 rst${k}b $gp $gn]] \
        $right \
        [list [list tap n 2 vdd]]]
    row [expr {$x0 - [rowlength $prow] / 2.0}] $yP A$k Bu$k $prow
}

# BIAS SECTION
filter xccm [expr {$xbias - 4.0}] $yc 10 K0 vcm vss
set x [expr {$xbias + 6.0}]
lassign [stripe xrcm $x $ystripe 20] ylow yhigh
drop K0 vcm $x $ylow 0
drop C0 dcm $x $yhigh 0
set nrow {
    {tap p 2 vss}
    {xmcm0 nfet_01v8 2 2 vbn ncm vss}
    {xmcm1 nfet_01v8 1 0.15 en dcm ncm}
    {tap p 2 vss}
    {xmbp1 nfet_01v8 1 0.15 en nbp vbp}
    {xmbp0 nfet_01v8 2 2 vbn vss nbp}
    {tap p 2 vss}
}
row [expr {$xbias - [rowlength $nrow] / 2.0}] $yN Bl0 C0 $nrow
set prow {
    {tap n 2 vdd}
    {xmcm2 pfet_01v8_lvt 8 0.35 dcm vdd dcm}
    {tap n 2 vdd}
    {xmbp2_1 pfet_01v8_lvt 2 0.5 vbp vbp vdd}
    {xmbp2_2 pfet_01v8_lvt 2 0.5 vbp vdd vbp}
    {tap n 2 vdd}
}
row [expr {$xbias - [rowlength $prow] / 2.0}] $yP A0 Bu0 $prow

# WELLS
set west [expr {$xbias - 12.0}]
set east [expr {3 * $pitch + 24.0}]
rect nwell $west [expr {$yP - 0.45}] $east [expr {$yP + 8.6}]

# WIRING
# The shared nets have their spines at the west end, and each stage's own nets theirs in the gap to
# its west.
set spines {}
set x [expr {$xbias - 12.0}]
foreach net {vss vdd vcm vbp vbn en} {
    dict set spines $net $x
    set x [expr {$x - 0.8}]
}
dict set spines dcm [expr {$xbias + 10.5}]
# Each gap holds, west to east, an output, the next stage's gate and its resets, then the other gate
# and output, so the two nets of a pair stand apart and an output stands beside the gate that it
# already drives through its coupling capacitor.
foreach k {1 2 3} {
    set x [expr {$k * $pitch - 32.0}]
    set nets [list o[expr {$k - 1}]p g${k}p rst${k}b rst$k g${k}n o[expr {$k - 1}]n]
    if {$k == 1} {set nets [lrange $nets 1 end-1]}
    foreach net $nets {
        dict set spines $net $x
        set x [expr {$x + 1.0}]
    }
}
dict set spines out_p [expr {3 * $pitch + 26.2}]
dict set spines out_n [expr {3 * $pitch + 28.2}]
foreach net {in_p in_n} {lappend spans(K1,$net) [expr {$pitch - 26.0}]}
finish $spines

# PORTS
set i 0
foreach {net channel end} {in_p K1 min in_n K1 min en Bl0 min rst1 A1 min rst2 A2 min rst3 A3 min vbn Bl0 min \
        out_p C3 max out_n C3 max vdd Bu0 min vss C0 min} {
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
