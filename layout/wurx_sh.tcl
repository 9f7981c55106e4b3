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

# Track y of a net in a channel
proc track {channel net} {
    global tracks spans
    set y [dict get $tracks($channel) $net]
    return $y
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

# Well or substrate tap column with its wire to the rail track
proc tap {kind x ybot h channel net} {
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x - 0.085}] $ybot [expr {$x + 0.085}] [expr {$ybot + $h}]
    rect li [expr {$x - 0.085}] [expr {$ybot - 0.08}] [expr {$x + 0.085}] [expr {$ybot + $h + 0.08}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x - 0.125}] [expr {$ybot - 0.12}] [expr {$x + 0.125}] [expr {$ybot + $h + 0.12}]
    box [um [expr {$x - 0.085}]] [um $ybot] [um [expr {$x + 0.085}]] [um [expr {$ybot + $h}]]
    sky130::mcon_draw vert
    drop $channel $net $x $ybot 0
}

# Tracks in m2 from the first via to the net's spine, and m3 spines joining the channels
proc finish {spines xspine} {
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
            via2 $x $y
        }
        rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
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

proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Hold capacitor centred at x; its top plate (m4) comes up through via3 and via2 to its track,
# and its bottom plate (m3) goes up to the vdd track
proc hold {name x yc net side} {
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
    set y [track C $net]
    rect metal3 [expr {$xt - 0.2}] $ytop [expr {$xt + 0.2}] $y
    via2 $xt $y
    lappend spans(C,$net) $xt
    set y [track C vdd]
    rect metal3 [expr {$xb - 0.3}] [expr {$yc + 11.0}] [expr {$xb + 0.3}] $y
    via2 $xb $y
    lappend spans(C,vdd) $xb
}

# SETUP
snap internal
load wurx_sh -force

# CHANNELS
set yc 11.5
set topC  [channel C [expr {$yc + 14.0}] 0.6 {vdd vss smp_base_b base in sig smp_sig_b}]
set yN    [expr {$topC + 0.8}]
set topBl [channel Bl [expr {$yN + 2.0}] 0.6 {smp_base smp_base_b smp_sig_b smp_sig}]
set topBu [channel Bu [expr {$topBl + 0.6}] 0.6 {vdd smp_base_b base in sig smp_sig_b}]
set yP    [expr {$topBu + 0.9}]
channel A [expr {$yP + 3.1}] 0.6 {smp_base smp_base_b smp_sig_b smp_sig}

# BASELINE AND SIGNAL HALVES
# The sig half mirrors the base half about x = 0, switches innermost.
foreach {half side} {base -1 sig 1} {
    set s [string index $half 0]
    set clock smp_$half
    set clockb smp_${half}_b
    set pins [expr {$side < 0 ? [list $half in] : [list in $half]}]
    dev x${s}p pfet_01v8_lvt 2 0.35 [expr {1.0 * $side}] $yP $clockb {*}$pins A Bu
    dev x${s}dp pfet_01v8_lvt 1 0.35 [expr {2.3 * $side}] $yP $clock $half $half A Bu
    dev x${s}n nfet_01v8_lvt 1 0.15 [expr {1.0 * $side}] $yN $clock {*}$pins Bl C
    dev x${s}dn nfet_01v8_lvt 0.5 0.15 [expr {2.3 * $side}] $yN $clockb $half $half Bl C
    set pins [expr {$side < 0 ? [list vdd $clockb] : [list $clockb vdd]}]
    dev xi${s}2 pfet_01v8 0.84 0.15 [expr {3.5 * $side}] $yP $clock {*}$pins A Bu
    set pins [expr {$side < 0 ? [list vss $clockb] : [list $clockb vss]}]
    dev xi${s}1 nfet_01v8 0.42 0.15 [expr {3.5 * $side}] $yN $clock {*}$pins Bl C
    tap n [expr {4.8 * $side}] $yP 2 Bu vdd
    tap p [expr {4.8 * $side}] $yN 1 C vss
    hold xc$s [expr {12.6 * $side}] $yc $half $side
}
rect nwell -5.4 [expr {$yP - 0.45}] 5.4 [expr {$yP + 2.6}]

# WIRING
set spines {in 0 vdd -9.6}
set x 6.0
foreach {left right} {base sig smp_base smp_sig smp_base_b smp_sig_b} {
    dict set spines $left [expr {-$x}]
    dict set spines $right $x
    set x [expr {$x + 0.8}]
}
finish $spines 0

# PORTS
set i 0
foreach {net channel} {in C smp_base A smp_sig A base C sig C vdd Bu vss C} {
    set y [track $channel $net]
    set x0 [lindex $spans($channel,$net) 0]
    box [um [expr {$x0 - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x0 + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port make [incr i]
}

# OUTPUT
select top cell
extract no all
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout"}]
file mkdir $out
gds write $out/wurx_sh.gds
quit -noprompt
