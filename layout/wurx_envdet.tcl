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

# A row of fingers from x, spaced by their gate lengths
proc row {x ybot gch sch devices} {
    set last 0
    foreach {name type w l gate left right} $devices {
        if {$last > 0} {set x [expr {$x + ($last + $l) / 2.0 + 1.0}]}
        dev $name $type $w $l $x $ybot $gate $left $right $gch $sch
        set last $l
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
            via2 $x $y
        }
        rect metal3 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    }
}

# SETUP
snap internal
load wurx_envdet -force

# HOLD CAPACITOR
# Sixteen units in a 4 x 4 array. The generator joins each column's plates, so one metal 3 sheet
# joins the bottom plates and a metal 4 bar above the array joins the top plates.
# Each top plate is contacted over a fifth of its width. Magic counts metal 4 over metal 3 as wiring
# even where the plate between them shields it, and a full cover added 0.6 pF to out.
set units 4
set pitch 24.46 ;# column pitch of the generator
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xch w 21.4 l 21.4 nx $units ny $units ccov 20
select cell xch
lassign [box values] x0 y0 x1 y1
shift e [expr {-[magic::i2u $x0]}]
shift n [expr {-[magic::i2u $y0]}]
set width [magic::i2u [expr {$x1 - $x0}]]
set ytop [magic::i2u [expr {$y1 - $y0}]]
select clear
rect metal3 0 0.6 $width [expr {$ytop - 0.6}]
for {set i 0} {$i < $units} {incr i} {
    set x [expr {$i * $pitch + 10.9}] ;# centre of the top plate
    rect metal4 [expr {$x - 1.0}] [expr {$ytop - 0.5}] [expr {$x + 1.0}] [expr {$ytop + 1.6}]
}
rect metal4 9.9 [expr {$ytop + 0.6}] [expr {($units - 1) * $pitch + 11.9}] [expr {$ytop + 1.6}]

# CHANNELS
set topC  [channel C [expr {$ytop + 3.0}] 0.6 {vdd vss out tail drn enb rst}]
set yN    [expr {$topC + 0.8}]
set topBl [channel Bl [expr {$yN + 3.0}] 0.6 {in_n in_p vbn en rst_n enb rst vss}]
set topBu [channel Bu [expr {$topBl + 0.6}] 0.6 {vdd drn enb rst}]
set yP    [expr {$topBu + 0.9}]
channel A [expr {$yP + 3.1}] 0.6 {en rst_n enb}

# The top plate comes down to out through a via stack 1.8 um above the bottom plate, which keeps
# its metal 3 clear of the capacitor, and the bottom plate rises straight to vdd.
set xout 30.0
via3 $xout [expr {$ytop + 1.2}]
rect metal3 [expr {$xout - 0.2}] [expr {$ytop + 1.0}] [expr {$xout + 0.2}] [track C out]
via2 $xout [track C out]
lappend spans(C,out) $xout
set xvdd 27.0
rect metal3 [expr {$xvdd - 0.3}] [expr {$ytop - 1.0}] [expr {$xvdd + 0.3}] [track C vdd]
via2 $xvdd [track C vdd]
lappend spans(C,vdd) $xvdd

# NMOS ROW
set x0 20.0
tap p [expr {$x0 - 1.3}] $yN 2 C vss
set x [row $x0 $yN Bl C {
    xie1 nfet_01v8 0.42 0.15 en vss enb
    xir1 nfet_01v8 0.42 0.15 rst_n vss rst
    xre nfet_01v8 0.42 1 enb vss out
    xrs nfet_01v8 1 0.15 rst vss out
    xtb nfet_01v8 1 0.15 en out tail
    xta1 nfet_01v8 2 2 vbn tail vss
    xta2 nfet_01v8 2 2 vbn vss tail
    xta3 nfet_01v8 2 2 vbn tail vss
    xta4 nfet_01v8 2 2 vbn vss tail
}]

# FOLLOWERS
# The followers sit in one common-centroid array (p n n p) between two dummies, and each follower
# has one finger of either orientation. The array has its own p-well, tapped to out and isolated by
# deep n-well inside an n-well ring on vdd. The dummies' diffusions are on out, because one on vss
# would forward-bias against that well.
# The substrate tap before the ring keeps the tail within 15 um of a tap (LU.2), which the taps in
# the isolated well do not count for.
tap p [expr {$x + 2.2}] $yN 2 C vss
set ring0 [expr {$x + 3.0}] ;# outer edges of the n-well ring
set x [row [expr {$ring0 + 3.65}] $yN Bl C {
    xfd1 nfet_01v8_lvt 2 0.5 vss out out
    xfp1 nfet_01v8_lvt 2 0.5 in_p drn out
    xfn1 nfet_01v8_lvt 2 0.5 in_n out drn
    xfn2 nfet_01v8_lvt 2 0.5 in_n drn out
    xfp2 nfet_01v8_lvt 2 0.5 in_p out drn
    xfd2 nfet_01v8_lvt 2 0.5 vss out out
}]
set ring1 [expr {$x + 3.65}]
tap p [expr {$ring0 + 2.2}] $yN 2 C out
tap p [expr {$ring1 - 2.2}] $yN 2 C out

# ISOLATED WELL
# The ring is 1.6 um wide and overlaps the deep n-well by 0.45 um outside and 1.15 um inside, where
# 0.4 and 1.03 um are required.
tap n [expr {$ring0 + 0.8}] $yN 2 C vdd
tap n [expr {$ring1 - 0.8}] $yN 2 C vdd
set ylow [expr {$yN - 2.1}]
set yhigh [expr {$yN + 4.5}]
rect dnwell [expr {$ring0 + 0.45}] [expr {$ylow + 0.45}] [expr {$ring1 - 0.45}] [expr {$yhigh - 0.45}]
rect pwell [expr {$ring0 + 1.6}] [expr {$ylow + 1.6}] [expr {$ring1 - 1.6}] [expr {$yhigh - 1.6}]
rect nwell $ring0 $ylow [expr {$ring0 + 1.6}] $yhigh
rect nwell [expr {$ring1 - 1.6}] $ylow $ring1 $yhigh
rect nwell $ring0 $ylow $ring1 [expr {$ylow + 1.6}]
rect nwell $ring0 [expr {$yhigh - 1.6}] $ring1 $yhigh

set xend [expr {$ring1 + 0.6}]
tap p $xend $yN 2 C vss

# PMOS ROW
tap n [expr {$x0 - 1.3}] $yP 2 Bu vdd
set x [row $x0 $yP A Bu {
    xie2 pfet_01v8 0.84 0.15 en vdd enb
    xir2 pfet_01v8 0.84 0.15 rst_n vdd rst
    xsw pfet_01v8_lvt 2 0.35 enb vdd drn
}]
tap n [expr {$x + 1.375}] $yP 2 Bu vdd
rect nwell [expr {$x0 - 1.95}] [expr {$yP - 0.45}] [expr {$x + 2.05}] [expr {$yP + 2.6}]

# WIRING
set spines {}
set x [expr {$xend + 1.2}]
foreach net {vss vdd en rst_n enb rst drn} {
    dict set spines $net $x
    set x [expr {$x + 0.8}]
}
finish $spines

# PORTS
set i 0
foreach {net channel} {in_p Bl in_n Bl en A rst_n A vbn Bl out C vdd Bu vss C} {
    set y [track $channel $net]
    set xp [tcl::mathfunc::min {*}$spans($channel,$net)]
    box [um [expr {$xp - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$xp + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port make [incr i]
}

# OUTPUT
select top cell
extract no all
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/layout"}]
file mkdir $out
gds write $out/wurx_envdet.gds
quit -noprompt
