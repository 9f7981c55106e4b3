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

# SETUP
snap internal
load wurx_slicer -force

# CHANNELS
set topC  [channel C 0.5 0.6 {vss clkb q p1 outa outb p2 qb}]
set yN    [expr {$topC + 0.8}]
set topBl [channel Bl [expr {$yN + 1.5}] 0.6 {clk q outa clkb outb qb}]
set topBu [channel Bu [expr {$topBl + 0.6}] 0.6 {vdd clkb qx q outa p1 tail p2 outb qb qbx}]
set yP    [expr {$topBu + 0.9}]
set wpair 14
channel A [expr {$yP + $wpair + 1.1}] 0.6 {clk q outa sig clkb base outb qb vdd}

# INPUT PAIR
# Eleven sig fingers and nine base fingers, mirrored about the centre except for the middle pair,
# which puts the two centroids 0.2 um apart. Dummies close both ends, and their drains sit on p2
# so that p1 and p2 carry eleven drains each.
set order {D A B A B A B A B A A B A B A B A B A B A D}
set pitch 2.0
set x [expr {-10.5 * $pitch}]
set i 0
foreach finger $order {
    switch $finger {
        A {set nets {sig p1 tail}}
        B {set nets {base p2 tail}}
        D {set nets {vdd p2 vdd}}
    }
    dev xpair[incr i] pfet_01v8_lvt $wpair 1 $x $yP {*}$nets A Bu
    set x [expr {$x + $pitch}]
}

# PMOS ROW
# The latch pair sits symmetrically at both ends of the array.
dev xlp1 pfet_01v8_lvt 12 0.5 -22.75 $yP outb outa p1 A Bu
dev xlp2 pfet_01v8_lvt 12 0.5  22.75 $yP outa p2 outb A Bu
dev xna4 pfet_01v8 0.84 0.15 -24.075 $yP qb q qx A Bu
dev xnb4 pfet_01v8 0.84 0.15  24.075 $yP q qbx qb A Bu
dev xna3 pfet_01v8 0.84 0.15 -25.225 $yP outa qx vdd A Bu
dev xnb3 pfet_01v8 0.84 0.15  25.225 $yP outb vdd qbx A Bu
dev xic2 pfet_01v8 0.84 0.15 -26.375 $yP clk clkb vdd A Bu
dev xtail pfet_01v8_lvt 4 1 26.8 $yP clkb vdd tail A Bu
tap n -27.575 $yP [expr {$wpair + 0.92}] Bu vdd
tap n  28.1 $yP [expr {$wpair + 0.92}] Bu vdd
rect nwell -28.25 [expr {$yP - 0.45}] 28.75 [expr {$yP + $wpair + 1.3}]

# The pair is longer than the latch-up distance from the end taps, so a tap strip in li runs above
# the gates and meets both tap columns.
rect nsc -27.66 [expr {$yP + $wpair + 0.75}] 28.185 [expr {$yP + $wpair + 0.92}]
rect li -27.66 [expr {$yP + $wpair + 0.75}] 28.185 [expr {$yP + $wpair + 0.92}]
rect nsd -27.7 [expr {$yP + $wpair + 0.63}] 28.225 [expr {$yP + $wpair + 1.04}]

# NMOS ROW
dev xln1 nfet_01v8 0.5 0.15 -0.7 $yN outb outa vss Bl C
dev xln2 nfet_01v8 0.5 0.15  0.7 $yN outa vss outb Bl C
dev xr1 nfet_01v8 0.42 0.15 -1.85 $yN clkb outa vss Bl C
dev xr2 nfet_01v8 0.42 0.15  1.85 $yN clkb vss outb Bl C
dev xr3 nfet_01v8 0.42 0.15 -3.0 $yN clkb p1 vss Bl C
dev xr4 nfet_01v8 0.42 0.15  3.0 $yN clkb vss p2 Bl C
dev xna2 nfet_01v8 0.42 0.15 -4.15 $yN qb q vss Bl C
dev xnb2 nfet_01v8 0.42 0.15  4.15 $yN q vss qb Bl C
dev xna1 nfet_01v8 0.42 0.15 -5.3 $yN outa q vss Bl C
dev xnb1 nfet_01v8 0.42 0.15  5.3 $yN outb vss qb Bl C
dev xic1 nfet_01v8 0.42 0.15 -6.45 $yN clk clkb vss Bl C
tap p -7.65 $yN 0.5 C vss
tap p  6.5 $yN 0.5 C vss

# WIRING
# Each net of a differential pair gets its spine on its own side, mirrored, so that both carry the
# same track length. clkb runs up the centre line because its coupling into outa or outb moves the
# threshold by some 7 mV a femtofarad.
set spines {}
set x 29.35
foreach {left right} {outa outb p1 p2 q qb} {
    dict set spines $left [expr {-$x}]
    dict set spines $right $x
    set x [expr {$x + ($left eq "p1" ? 1.4 : 0.8)}]
}
dict set spines clkb 0
foreach net {vdd clk} {
    dict set spines $net $x
    set x [expr {$x + 0.8}]
}

finish $spines 0

# PORTS
set i 0
foreach {net channel} {sig A base A clk A q A vdd Bu vss C} {
    set y [track $channel $net]
    set x0 [tcl::mathfunc::max {*}$spans($channel,$net)]
    box [um [expr {$x0 - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x0 + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port make [incr i]
}

# OUTPUT
select top cell
extract no all
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout"}]
file mkdir $out
gds write $out/wurx_slicer.gds
quit -noprompt
