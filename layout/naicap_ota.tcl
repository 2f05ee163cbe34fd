# naicap_ota layout

units microns
snap internal
drc off
set cell naicap_ota

# start from an empty cell, never from a .mag left by an earlier run
file delete -force $cell.mag
load $cell -silent
box 0um 0um 0um 0um

# devices: type, total w, l, fingers, drain, gate, source
array set device {
    MNIB  {n 1    8    2  IB       IB   VSS}
    MNBA  {n 1    8    2  rep_tail IB   VSS}
    M1R   {n 6    0.35 3  VBP1     VCM  rep_tail}
    MPBA  {p 15   3    2  rep_fold VBP1 VDD}
    MPBAC {p 14   2    2  VBP1     VBP2 rep_fold}
    MNBB  {n 0.5  8    1  VBP2     IB   VSS}
    MPR2  {p 7    2    1  VBP2     VBP2 rep_casc}
    MPR1  {p 0.7  2    1  rep_casc VBP2 VDD}
    MPBC  {p 7.5  3    1  VBN2     VBP1 VDD}
    MNR2  {n 2    2    1  VBN2     VBN2 rep_sink}
    MNR1  {n 0.25 10   1  rep_sink VBN2 VSS}
    MTAIL {n 14   8    28 TAIL     IB   VSS}
    M1    {n 40   0.35 20 DN       INP  TAIL}
    M2    {n 40   0.35 20 DP       INN  TAIL}
    M1C   {n 10   1    5  FN       VDD  DN}
    M2C   {n 10   1    5  FP       VDD  DP}
    MPFP  {p 97.5 3    13 FP       VBP1 VDD}
    MPFN  {p 97.5 3    13 FN       VBP1 VDD}
    MPCP  {p 15   2    3  FP       CMY  VDD}
    MPCN  {p 15   2    3  FN       CMY  VDD}
    MPKP  {p 14   2    2  OUTP     VBP2 FP}
    MPKN  {p 14   2    2  OUTN     VBP2 FN}
    MNKP  {n 4    2    2  OUTP     VBN2 SP}
    MNKN  {n 4    2    2  OUTN     VBN2 SN}
    MNSP  {n 1    8    2  SP       IB   VSS}
    MNSN  {n 1    8    2  SN       IB   VSS}
    MCTA  {n 1    8    2  CA       IB   VSS}
    MCTB  {n 1    8    2  CB       IB   VSS}
    MC1   {n 0.5  4    1  CMX      OUTP CA}
    MC2   {n 0.5  4    1  cmy_diode VCM CA}
    MC3   {n 0.5  4    1  CMX      OUTN CB}
    MC4   {n 0.5  4    1  cmy_diode VCM CB}
    MPX   {p 10   2    2  CMX      CMX  VDD}
    MPY   {p 10   2    2  cmy_fold cmy_diode VDD}
    MPYC  {p 14   2    2  cmy_diode VBP2 cmy_fold}
    RCM   {r 0.5  1    1  CMY      CMY  cmy_diode}
}

# rows from the bottom: device and fingers of each unit, D for a dummy finger
# Thirteen fingers a side cannot share one centroid in a single row. The second
# half mirrors the first with the sides swapped, which leaves the two centroids
# 0.08 finger pitches apart.
set fold {A B B A A B B A A B B A A B B A A B B A A B B A A B}
set rows {}
lappend rows {n {MTAIL 7 MTAIL 7}}
lappend rows {n {MTAIL 7 MTAIL 7}}
lappend rows {n {MNSP D MNSP 1 MNSN 1 MNSN 1 MNSP 1 MCTA 1 MCTB 1 MCTB 1 MCTA 1 MNIB 2 MNBA 2 MNBB 1 MNBB D MNR1 1}}
lappend rows {n {MC1 D MC1 1 MC2 1 MC4 1 MC3 1 MC3 D MNKP 1 MNKN 1 MNKN 1 MNKP 1 M1R 3 MNR2 1 RCM 1}}

# input pair common centroid over two rows, the second mirrored
lappend rows {n {M1 D M1 5 M2 5 M2 5 M1 5 M1 D M1C 5}}
lappend rows {n {M2 D M2 5 M1 5 M1 5 M2 5 M2 D M2C 5}}
set units {MPFP D}
foreach side $fold {lappend units [expr {$side eq "A" ? "MPFP" : "MPFN"}] 1}
lappend units MPFP D
lappend rows [list p $units]
lappend rows {p {MPCP 3 MPCN 3 MPKP 2 MPKN 2 MPX 2 MPY 2 MPYC 2 MPBA 2 MPBAC 2 MPR2 1 MPR1 1 MPBC 1}}

set ports {VDD VSS INP INN OUTP OUTN VCM IB}

# inner nets that the stability bench reaches
set probes {CMY cmy_diode}

# layout rules used below, in um
set unit_gap 1.2
set ring_gap 0.6
set ring_width 0.6
set track_pitch 0.7
set wire 0.3
set via 0.26

proc snap5 {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    paint $layer
}

# square via with metal pads on both layers
proc via_at {kind x y} {
    set h [expr {$::wire / 2.0}]
    set v [expr {$::via / 2.0}]
    switch $kind {
        via1 {set below metal1; set above metal2}
        via2 {set below metal2; set above metal3}
        via3 {set below metal3; set above metal4}
    }
    rect $below [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $above [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $kind [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
}

# expand the rows into units: device, fingers, drain, gate, source
set row_units {}
foreach row $rows {
    lassign $row type units
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set list {}
    foreach {name nf} $units {
        lassign $device($name) dtype w l fingers drain gate source
        set wf [expr {double($w) / $fingers}]
        if {$nf eq "D"} {
            lappend list [list $type $wf $l 1 $supply $supply $supply]
        } else {
            lappend list [list $dtype $wf $l $nf $drain $gate $source]
        }
    }
    lappend row_units $list
}

# list the nets of each channel: gates, drains and the ring go up, sources down
set nrows [llength $rows]
for {set k 0} {$k <= $nrows} {incr k} {set channel_nets($k) {}}
for {set r 0} {$r < $nrows} {incr r} {
    set supply [expr {[lindex $rows $r 0] eq "n" ? "VSS" : "VDD"}]
    lappend channel_nets([expr {$r + 1}]) $supply
    foreach unit [lindex $row_units $r] {
        lassign $unit type wf l nf drain gate source
        if {$drain ne $gate || $gate ne $source} {
            lappend channel_nets([expr {$r + 1}]) $drain $gate
        }
        lappend channel_nets($r) $source
    }
}
for {set k 0} {$k <= $nrows} {incr k} {
    set channel_nets($k) [lsort -unique $channel_nets($k)]
}

# draw one unit centred at (cx, y) with its straps
# Returns its stubs: {net {x ...} y direction}, where any x of the list will do.
proc draw_unit {name type wf l nf drain gate source cx y} {
    set gen [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set params [dict merge [sg13g2::${gen}_defaults] [list w $wf l $l nf $nf \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    box [snap5 $cx]um [snap5 $y]um [snap5 $cx]um [snap5 $y]um
    puts "placing $name: $gen w=$wf l=$l nf=$nf"
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    delete
    # The generator centres the poly, so the diffusion sits 0.095 um below the origin.
    getcell $def child 0 0 parent [snap5 $cx]um [snap5 [expr {$y + 0.095}]]um
    identify $name
    select clear
    set pitch [expr {$l + 0.38}]
    set hw [expr {$wf / 2.0}]

    # connect the gates along the top contacts
    set left [expr {$cx - [unit_width $l $nf] / 2.0 - 0.3}]
    set right [expr {$cx + [unit_width $l $nf] / 2.0 + 0.3}]
    set g0 [expr {$cx - (($nf - 1) * $pitch + $l) / 2.0}]
    set g1 [expr {$cx + (($nf - 1) * $pitch + $l) / 2.0}]
    set gy [expr {$y + max($hw, 0.3) + 0.33}]
    rect metal1 $g0 [expr {$y + $hw + 0.12}] $g1 [expr {$gy + 0.17}]
    set stubs [list [list $gate [span [expr {$g0 + 0.15}] [expr {$g1 - 0.15}]] $gy up]]

    # strap the drains on metal2 and the sources below on metal1
    set drains {}
    set sources {}
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$i % 2 == 0} {lappend drains $sx} else {lappend sources $sx}
    }
    # A narrow drain takes its via beside the finger, clear of the gate contact.
    set shift [expr {$hw < 0.2 ? -0.15 : 0.0}]
    foreach sx $drains {
        via_at via1 [expr {$sx + $shift}] $y
    }
    rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    lappend stubs [list $drain [span [expr {$left + 0.15}] [expr {$right - 0.15}]] $y drain]
    set sy [expr {$y - $hw - 0.45}]
    foreach sx $sources {
        rect metal1 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] [expr {$y - $hw + 0.1}]
    }
    rect metal1 $left [expr {$sy - 0.15}] $right [expr {$sy + 0.15}]
    lappend stubs [list $source [span [expr {$left + 0.15}] [expr {$right - 0.15}]] $sy down]

    # tie a dummy's drain, gate and source together
    if {$drain eq $gate && $gate eq $source} {
        set dx [lindex $drains 0]
        rect metal1 [expr {$dx - 0.1}] $sy [expr {$dx + 0.1}] [expr {$gy + 0.17}]
        rect metal1 [expr {$dx - 0.1}] [expr {$y + $hw + 0.12}] $g1 [expr {$gy + 0.17}]
        return [lrange $stubs end end]
    }
    return $stubs
}

# draw the rsil link centred at (cx, y), its ends joined on metal1 only
proc draw_resistor {name w l top bottom cx y} {
    set params [dict merge [sg13g2::rsil_defaults] [list w $w l $l guard 0 bar 0 vias 0 doports 0]]
    box [snap5 $cx]um [snap5 $y]um [snap5 $cx]um [snap5 $y]um
    puts "placing $name: rsil w=$w l=$l"
    magic::gencell sg13g2::rsil $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [snap5 $cx]um [snap5 $y]um
    identify $name
    select clear
    set end [expr {$l / 2.0 + 0.2}]
    return [list [list $top [list $cx] [expr {$y + $end}] up] \
                 [list $bottom [list $cx] [expr {$y - $end}] down]]
}

# places along a strap, 0.1 um apart
proc span {x1 x2} {
    if {$x2 < $x1} {return [list [expr {($x1 + $x2) / 2.0}]]}
    set xs {}
    for {set i 0} {$x1 + $i * 0.1 <= $x2 + 0.001} {incr i} {lappend xs [expr {$x1 + $i * 0.1}]}
    return $xs
}

# unit width from its fingers, as the generator draws it
proc unit_width {l nf} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

# stack channels and rows from the bottom
set margin 0.8
set y 0.0
set xmax 0.0
for {set r 0} {$r <= $nrows} {incr r} {
    set channel_y($r) [expr {$y + $margin}]
    set y [expr {$y + 2 * $margin + [llength $channel_nets($r)] * $track_pitch}]
    if {$r == $nrows} break

    lassign [lindex $rows $r] type
    set height 0.0
    foreach unit [lindex $row_units $r] {
        set height [expr {max($height, [lindex $unit 1])}]
    }
    set y1 $y
    set inner [expr {$ring_width + $ring_gap}]
    set yc [expr {$y1 + $inner + 0.6 + $height / 2.0}]
    set y2 [expr {$yc + max($height / 2.0, 0.3) + 0.5 + $inner}]
    set x [expr {$inner}]
    set stubs {}
    set count 0
    foreach unit [lindex $row_units $r] {
        lassign $unit kind wf l nf drain gate source
        if {$kind eq "r"} {
            set width 0.9
            lappend stubs {*}[draw_resistor r${r}u$count $wf $l $drain $source \
                [expr {$x + $width / 2.0}] $yc]
        } else {
            set width [unit_width $l $nf]
            lappend stubs {*}[draw_unit r${r}u$count $kind $wf $l $nf $drain $gate $source \
                [expr {$x + $width / 2.0}] $yc]
        }
        set x [expr {$x + $width + $unit_gap}]
        incr count
    }
    set x2 [expr {$x - $unit_gap + $inner}]
    set xmax [expr {max($xmax, $x2)}]

    # guard ring: substrate ties around NMOS, well ties around PMOS
    if {$type eq "n"} {
        set diff psd; set cont psc; set supply VSS
    } else {
        set diff nsd; set cont nsc; set supply VDD
        rect nwell -0.4 [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    }
    foreach {a b c d} [list 0 $y1 $x2 [expr {$y1 + $ring_width}] \
                            0 [expr {$y2 - $ring_width}] $x2 $y2 \
                            0 $y1 $ring_width $y2 \
                            [expr {$x2 - $ring_width}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect metal1 $a $b $c $d
        rect $cont [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
    lappend stubs [list $supply [span 1.0 [expr {$x2 - 1.0}]] [expr {$y2 - $ring_width / 2.0}] up]
    set row_stubs($r) $stubs
    set y [expr {$y2 + 0.4}]
}
set ytop $y

# give each net of a channel its own metal3 track
for {set k 0} {$k <= $nrows} {incr k} {
    set i 0
    foreach net $channel_nets($k) {
        set track_y($k,$net) [expr {$channel_y($k) + $wire / 2.0 + $i * $track_pitch}]
        set track_x($k,$net) {}
        incr i
    }
}

# run the stubs on metal2 into their channels
# The stubs with the fewest places go first, and each takes the first place
# that keeps clear of the stubs already in its channel.
proc clear_of {x taken} {
    foreach t $taken {
        if {abs($x - $t) < 0.75} {return 0}
    }
    return 1
}
for {set k 0} {$k <= $nrows} {incr k} {set pending($k) {}}
for {set r 0} {$r < $nrows} {incr r} {
    foreach stub $row_stubs($r) {
        set k [expr {[lindex $stub 3] eq "down" ? $r : $r + 1}]
        lappend pending($k) [linsert $stub 0 [llength [lindex $stub 1]]]
    }
}
for {set k 0} {$k <= $nrows} {incr k} {
    set taken {}
    foreach stub [lsort -integer -index 0 $pending($k)] {
        lassign $stub count net xs sy kind
        set x {}
        foreach candidate $xs {
            if {[clear_of $candidate $taken]} {set x $candidate; break}
        }
        if {$x eq {}} {error "no room for a $net stub in channel $k"}
        lappend taken $x
        if {$kind ne "drain"} {via_at via1 $x $sy}
        set ty $track_y($k,$net)
        rect metal2 [expr {$x - $wire / 2.0}] [expr {min($sy, $ty) - $wire / 2.0}] \
            [expr {$x + $wire / 2.0}] [expr {max($sy, $ty) + $wire / 2.0}]
        via_at via2 $x $ty
        lappend track_x($k,$net) $x
    }
}

# join each net's channels with a metal4 riser left of the rows
# The input risers come first, with VSS beside them, so that no output riser
# runs along an input; one beside INP added 1.3 fF of feedback to one side.
set riser_x -1.2
set all_nets [lsort -unique [concat {*}[lmap k [lsort -integer [array names channel_nets]] {set channel_nets($k)}]]]
set first {INP INN VSS}
foreach net [concat $first [lmap net $all_nets {expr {$net in $first ? [continue] : $net}}]] {
    set found {}
    for {set k 0} {$k <= $nrows} {incr k} {
        if {[info exists track_y($k,$net)]} {lappend found $k}
    }
    if {[llength $found] < 2} continue
    set ys {}
    foreach k $found {
        lappend track_x($k,$net) $riser_x
        lappend ys $track_y($k,$net)
        via_at via3 $riser_x $track_y($k,$net)
    }
    rect metal4 [expr {$riser_x - $wire / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $wire / 2.0}] \
        [expr {$riser_x + $wire / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $wire / 2.0}]
    set riser_x [expr {$riser_x - 0.8}]
}

# draw the tracks and label the ports on them
set labelled {}
for {set k 0} {$k <= $nrows} {incr k} {
    foreach net $channel_nets($k) {
        set xs $track_x($k,$net)
        set ty $track_y($k,$net)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $wire / 2.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $wire / 2.0}]
        rect metal3 $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]
        if {$net in $ports && $net ni $labelled} {
            box values [snap5 $x1] [snap5 [expr {$ty - $wire / 2.0}]] [snap5 $x2] [snap5 [expr {$ty + $wire / 2.0}]]
            label $net c metal3
            port make
            lappend labelled $net
        } elseif {$net in $probes && $net ni $labelled} {
            box values [snap5 $x1] [snap5 [expr {$ty - $wire / 2.0}]] [snap5 $x2] [snap5 [expr {$ty + $wire / 2.0}]]
            label $net c metal3
            lappend labelled $net
        }
    }
}
puts "naicap_ota: [llength $labelled] nets labelled, cell [format %.1f [expr {$xmax - $riser_x}]] x [format %.1f $ytop] um"

# write the cell
select top cell
gds write $cell
quit -noprompt
