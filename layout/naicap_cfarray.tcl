# naicap feedback capacitor arrays

load naicap_cfarray
units microns
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# cut of 0.2 um drawn square, metals added by the caller
proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- capacitor array
# Active units sit on 18 columns by 10 rows, in a ring of dummy units. Column
# kinds are P (top plate INP), N (top plate INN) or D (dummy). The P columns
# flank the N block, with a dummy column between the sides whose TopMetal1
# strip on VCM shields INP from INN. The unit map is read top row first: F
# fixed, 0 to 4 the bit, D dummy. Every unit is paired with its point image
# about the array centre, so every bit but bit 0 has its centroid there.
# The fixed unit across from each bit 0 is unpaired. The N side's bit 0 sits at
# the edge of its block, so that both sides' fixed units lie right of the
# centre, at columns 8.61 (P) and 8.57 (N), and a gradient moves them alike.
set pitch_x 3.28
set pitch_y 3.28
set origin_x -14.0
set columns 18
set rows 10
set kinds {P P P P D N N N N N N N N D P P P P}
set unitmap {
    {4 F F 3 D F 4 F F 3 F F F D F F F F}
    {F 2 4 F D 3 F F 4 F 4 2 F D 2 F F 4}
    {F 4 F F D F F 2 F F F 4 F D F F 3 F}
    {3 F F 4 D 4 F 3 F 4 F F 3 D F 4 F F}
    {F 4 F 0 D 0 F 4 F 1 F 4 F D 1 3 F 4}
    {4 F 3 1 D F 4 F 1 F 4 F F D F F 4 F}
    {F F 4 F D 3 F F 4 F 3 F 4 D 4 F F 3}
    {F 3 F F D F 4 F F F 2 F F D F F 4 F}
    {4 F F 2 D F 2 4 F 4 F F 3 D F 4 2 F}
    {F F F F D F F F 3 F F 4 F D 3 F F 4}
}

# bottom-plate nets, their M4 track offset under the column, and their M3 bus
array set nets {
    P,F OUTN    N,F OUTP
    P,4 BP4     N,4 BN4
    P,3 BP3     N,3 BN3
    P,2 BP2     N,2 BN2
    P,1 BP1     N,1 BN1
    P,0 BP0     N,0 BN0
}
set offset(F) -1.05
set offset(4) -0.63
set offset(3) -0.21
set offset(2) 0.21
set offset(1) 0.63
set offset(0) 1.05

# draw the unit with a contact that fits the 1.14 um MIM; guard stays 0, since a
# guard ring turns the unit into a cap_rfcmim
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.14 l 1.15 cap_surround 0 doports 0]

proc colx {c} { return [expr {$::origin_x + $c * $::pitch_x}] }
proc rowy {r} { return [expr {$r * $::pitch_y}] }

proc kind {c} {
    if {$c < 0 || $c >= $::columns} {
        return D
    }
    return [lindex $::kinds $c]
}

proc group {c r} {
    if {$r < 0 || $r >= $::rows || [kind $c] == "D"} {
        return D
    }
    return [lindex [lindex $::unitmap [expr {$::rows - 1 - $r}]] $c]
}

# set the heights of the VCM vias, the side bars and the buses
set vcm_via_top [expr {[rowy $rows] + 1.64}]
set vcm_via_bottom [expr {[rowy -1] - 1.64}]
set vcm_top [expr {$vcm_via_top + 0.75}]
set vcm_bottom [expr {$vcm_via_bottom - 0.75}]
set inp_bottom [expr {$vcm_top + 1.64}]
set inp_top [expr {$inp_bottom + 2.0}]
set inn_top [expr {$vcm_bottom - 1.64}]
set inn_bottom [expr {$inn_top - 2.0}]
set left [expr {[colx -1] - 0.5 * $pitch_x}]
set right [expr {[colx $columns] + 0.5 * $pitch_x}]
set buses {OUTN OUTP VCM BP4 BN4 BP3 BN3 BP2 BN2 BP1 BN1 BP0 BN0}
set bus_top [expr {$inn_bottom - 2.6}]
set index 0
foreach net $buses {
    set busy($net) [expr {$bus_top - 0.6 * $index}]
    incr index
}

# place every unit, dummies included, but none in a dummy row under a top-plate
# strip on its way out, where that unit would load the summing node
for {set c -1} {$c <= $columns} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        if {$r == $rows && [kind $c] == "P"} continue
        if {$r == -1 && [kind $c] == "N"} continue
        getcell $unit child 0 0 parent [colx $c] [rowy $r]
    }
}

# surround every active unit with VCM Metal5, a line in each gap 0.24 um from
# the plates and a full plate over every other site
# The plates (2.34 x 2.35 um) and the lines are all wider than 0.39 um and run
# side by side for 2.35 um, so their space is 0.24 um (M5.e), not 0.21 um:
# 0.46 um lines in the 0.94 um column gaps, 0.45 um in the 0.93 um row gaps.
# The lines cover the M4 tracks in the row gaps, where the strips above would
# otherwise see each bit's track for its length and make the code steps uneven.
set half [expr {0.5 * $pitch_x}]
for {set c -1} {$c < $columns} {incr c} {
    set x [expr {[colx $c] + $half}]
    rect m5 [expr {$x - 0.23}] $inn_bottom [expr {$x + 0.23}] $vcm_top
}
for {set r -1} {$r < $rows} {incr r} {
    set y [expr {[rowy $r] + $half}]
    rect m5 $left [expr {$y - 0.225}] $right [expr {$y + 0.225}]
}
for {set c -1} {$c <= $columns} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        if {[group $c $r] != "D"} continue
        rect m5 [expr {[colx $c] - $half}] [expr {[rowy $r] - $half}] \
            [expr {[colx $c] + $half}] [expr {[rowy $r] + $half}]
    }
}
rect m5 $left [expr {[rowy $rows] - $half}] $right $vcm_top
rect m5 $left [expr {$inn_bottom - 0.6}] $right [expr {[rowy -1] + $half}]

# connect each active unit's bottom plate to its track, and note the track's top
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set group [group $c $r]
        if {$group == "D"} continue
        set x [expr {[colx $c] + $offset($group)}]
        set y [expr {[rowy $r] - 0.875}]
        cut via4 $x $y
        set key $c,$group
        if {![info exists tracktop($key)] || $y > $tracktop($key)} {
            set tracktop($key) $y
        }
    }
}

# run the tracks down under the VCM Metal5 to the buses
foreach key [array names tracktop] {
    lassign [split $key ,] c group
    set net $nets([kind $c],$group)
    set x [expr {[colx $c] + $offset($group)}]
    vwire m4 $x $tracktop($key) $busy($net)
    cut via3 $x $busy($net)
}

# put the dummies' top plates on VCM, tied down to the VCM Metal5 at the ends
# and in every row gap of a dummy column
proc vcm_via {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
for {set c -1} {$c <= $columns} {incr c} {
    set x [colx $c]
    switch [kind $c] {
        D {
            rect m6 [expr {$x - 0.82}] $vcm_bottom [expr {$x + 0.82}] $vcm_top
            for {set r -2} {$r <= $rows} {incr r} {
                vcm_via $x [expr {[rowy $r] + $half}]
            }
        }
        N {
            rect m6 [expr {$x - 0.82}] [expr {[rowy $rows] - 0.82}] [expr {$x + 0.82}] $vcm_top
            vcm_via $x $vcm_via_top
        }
        P {
            rect m6 [expr {$x - 0.82}] $vcm_bottom [expr {$x + 0.82}] [expr {[rowy -1] + 0.82}]
            vcm_via $x $vcm_via_bottom
        }
    }
}

# join the top plates, one TopMetal1 strip a column, P strips up to INP over
# the VCM ends, N strips down to INN
for {set c 0} {$c < $columns} {incr c} {
    set x [colx $c]
    switch [kind $c] {
        P {
            rect m6 [expr {$x - 0.82}] [expr {[rowy 0] - 0.82}] [expr {$x + 0.82}] $inp_top
        }
        N {
            rect m6 [expr {$x - 0.82}] $inn_bottom [expr {$x + 0.82}] [expr {[rowy [expr {$rows - 1}]] + 0.82}]
        }
    }
}
rect m6 [expr {[colx 0] - 0.82}] $inp_bottom [expr {[colx [expr {$columns - 1}]] + 0.82}] $inp_top
rect m6 [expr {[colx 5] - 0.82}] $inn_bottom [expr {[colx 12] + 0.82}] $inn_top
pin INP m6 [colx 8] $inp_bottom [colx 9] $inp_top
pin INN m6 [colx 8] $inn_bottom [colx 9] $inn_top

# draw a substrate ring on VSS around the array, clear of the VCM Metal5 by 1 um
set ring_left [expr {$left - 1.3}]
set ring_right [expr {$right + 1.3}]
set ring_bottom [expr {$inn_bottom - 1.9}]
set ring_top [expr {$inp_top + 1.3}]
proc ring_side {x1 y1 x2 y2} {
    rect pwell [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}
ring_side [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_bottom + 0.15}]
ring_side [expr {$ring_left - 0.15}] [expr {$ring_top - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]
ring_side [expr {$ring_left - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_left + 0.15}] [expr {$ring_top + 0.15}]
ring_side [expr {$ring_right - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_right + 0.15}] [expr {$ring_top + 0.15}]

# ---------------------------------------------------------------- switches
# One bit a block of six NMOS over six PMOS, each device in its own guard ring:
# P side to VCM and to OUTN, the two inverters, N side to OUTP and to VCM.
# Source and drain leave on Metal3 into a channel of Metal2 tracks outside the
# row, gates into the channel between the rows. The PMOS row sits 0.6 um to the
# right so that no NMOS and PMOS gate stub share a line.
# The gate contacts sit 0.4 um from the gate and the rings 0.6 um from the
# device, as the generator's defaults break the kit's pSD and Metal2 rules here.
set nmos_switch [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.5 l 0.13 nf 1 m 1 \
    guard 1 topc 1 botc 0 viagb 1 set_y_to_guard 0.6 gate_to_polycont 0.4]
set nmos_driver [magic::gencell_makecell sg13g2::sg13_lv_nmos w 0.3 l 0.13 nf 1 m 1 \
    guard 1 topc 1 botc 0 viagb 1 set_y_to_guard 0.6 gate_to_polycont 0.4]
set pmos_switch [magic::gencell_makecell sg13g2::sg13_lv_pmos w 3.0 l 0.13 nf 1 m 1 \
    guard 1 topc 0 botc 1 viagt 1 set_y_to_guard 0.6]
set pmos_driver [magic::gencell_makecell sg13g2::sg13_lv_pmos w 0.6 l 0.13 nf 1 m 1 \
    guard 1 topc 0 botc 1 viagt 1 set_y_to_guard 0.6]

set device_pitch 3.0
set bit_pitch 18.0
set first_bit -30.0
set yn -31.8
set yp [expr {$yn + 5.6}]

# channel tracks
set chan_a {VCM OUTN OUTP B_P B_N G GB}
set chan_b {G GB GAIN}
set chan_c {VCM OUTN OUTP B_P B_N G GB}
set index 0
foreach net $chan_a {
    set ya($net) [expr {$yn - 1.67 - 0.46 * $index}]
    incr index
}
set index 0
foreach net $chan_b {
    set yb($net) [expr {$yn + 1.7 + 0.46 * $index}]
    incr index
}
set index 0
foreach net $chan_c {
    set yc($net) [expr {$yp + 2.85 + 0.46 * $index}]
    incr index
}
set exit_y [expr {$yc(GB) + 0.5}]

# device columns: cell, drain, source and gate nets of the NMOS, then of the PMOS
set device_columns {
    {nmos_switch VCM B_P GB pmos_switch VCM B_P G}
    {nmos_switch OUTN B_P G pmos_switch OUTN B_P GB}
    {nmos_driver GB VSS GAIN pmos_driver GB VDD GAIN}
    {nmos_driver G VSS GB pmos_driver G VDD GB}
    {nmos_switch OUTP B_N G pmos_switch OUTP B_N GB}
    {nmos_switch VCM B_N GB pmos_switch VCM B_N G}
}

# offsets inside each generated device: centre shift so that the ring contacts
# line up, source/drain via, gate pad, and the widths that bring the small
# Metal1 and Metal2 pads to their minimum area
set shift(nmos_switch) 0.0
set shift(nmos_driver) -0.1
set shift(pmos_switch) 0.0
set shift(pmos_driver) 1.2
set sdvia(nmos_switch) -0.185
set sdvia(nmos_driver) -0.185
set sdvia(pmos_switch) 1.295
set sdvia(pmos_driver) 0.095
set gate(nmos_switch) 0.465
set gate(nmos_driver) 0.365
set gate(pmos_switch) -1.625
set gate(pmos_driver) -0.425
set sdpad(nmos_switch) {0.4 -0.405 0.035}
set sdpad(nmos_driver) {0.55 -0.33 -0.04}
set sdpad(pmos_switch) {0.2 -1.27 1.46}
set sdpad(pmos_driver) {0.6 -0.07 0.26}
set vss_rail [expr {$yn - 1.215}]
set vdd_rail [expr {$yp + 2.375}]

# widen the source and drain Metal2 outward
proc sdpads {x y cell} {
    lassign $::sdpad($cell) width bottom top
    rect m2 [expr {$x - 0.155 - $width}] [expr {$y + $bottom}] [expr {$x - 0.155}] [expr {$y + $top}]
    rect m2 [expr {$x + 0.155}] [expr {$y + $bottom}] [expr {$x + 0.155 + $width}] [expr {$y + $top}]
}

# land a Metal3 stub from a via on the device to its track or rail
proc stub {x y net row} {
    cut via2 $x $y
    if {$net == "VSS"} {
        set to $::vss_rail
    } elseif {$net == "VDD"} {
        set to $::vdd_rail
    } elseif {$row == "a"} {
        set to $::ya($net)
    } elseif {$row == "b"} {
        set to $::yb($net)
    } else {
        set to $::yc($net)
    }
    vwire m3 $x $y $to
    cut via2 $x $to
}

set last_bit [expr {$first_bit + 4 * $bit_pitch}]
foreach bit {4 3 2 1 0} {
    set xb [expr {$first_bit + (4 - $bit) * $bit_pitch}]
    set local(B_P) BP$bit
    set local(B_N) BN$bit

    # place the devices and their stubs
    set j 0
    foreach column $device_columns {
        lassign $column ncell nd ns ng pcell pd ps pg
        set xn [expr {$xb + $j * $device_pitch}]
        set xp [expr {$xn + 0.6}]
        set y [expr {$yn + $shift($ncell)}]
        getcell [set $ncell] child 0 0 parent $xn $y
        sdpads $xn $y $ncell
        rect m2 [expr {$xn - 0.1}] [expr {$y + $gate($ncell) - 0.145}] [expr {$xn + 0.1}] [expr {$y + $gate($ncell) + 0.655}]
        if {$ncell == "nmos_driver"} {
            rect m1 [expr {$xn - 0.405}] [expr {$y - 0.6}] [expr {$xn - 0.105}] [expr {$y - 0.08}]
            rect m1 [expr {$xn + 0.105}] [expr {$y - 0.6}] [expr {$xn + 0.405}] [expr {$y - 0.08}]
        }
        stub [expr {$xn - 0.255}] [expr {$y + $sdvia($ncell)}] $nd a
        stub [expr {$xn + 0.255}] [expr {$y + $sdvia($ncell)}] $ns a
        stub $xn [expr {$y + $gate($ncell)}] $ng b
        set y [expr {$yp + $shift($pcell)}]
        getcell [set $pcell] child 0 0 parent $xp $y
        sdpads $xp $y $pcell
        rect m2 [expr {$xp - 0.1}] [expr {$y + $gate($pcell) - 0.655}] [expr {$xp + 0.1}] [expr {$y + $gate($pcell) + 0.145}]
        stub [expr {$xp - 0.255}] [expr {$y + $sdvia($pcell)}] $pd c
        stub [expr {$xp + 0.255}] [expr {$y + $sdvia($pcell)}] $ps c
        stub $xp [expr {$y + $gate($pcell)}] $pg b
        incr j
    }

    # bit-local tracks
    set x1 [expr {$xb - 0.6}]
    set x2 [expr {$xb + 5 * $device_pitch + 1.2}]
    foreach net {B_P B_N G GB} {
        hwire m2 $ya($net) $x1 $x2
        hwire m2 $yc($net) $x1 $x2
    }
    foreach net $chan_b {
        hwire m2 $yb($net) $x1 $x2
    }

    # risers between the device columns: bottom plates, gate drives and the code
    set gap [expr {$xb + 1.85}]
    foreach net {B_P G GB GAIN B_N} {
        if {$net == "GAIN"} {
            vwire m3 $gap $yb(GAIN) [expr {$yn - 5.0}]
            cut via2 $gap $yb(GAIN)
            pin GAIN$bit m3 [expr {$gap - 0.1}] [expr {$yn - 5.15}] [expr {$gap + 0.1}] [expr {$yn - 4.85}]
        } elseif {$net == "G" || $net == "GB"} {
            vwire m3 $gap $ya($net) $yc($net)
            cut via2 $gap $ya($net)
            cut via2 $gap $yb($net)
            cut via2 $gap $yc($net)
        } else {
            vwire m3 $gap $ya($net) $exit_y
            cut via2 $gap $ya($net)
            cut via2 $gap $yc($net)
            cut via2 $gap $exit_y
            set bus $busy($local($net))
            vwire m2 $gap $exit_y $bus
            cut via2 $gap $bus
        }
        set gap [expr {$gap + $device_pitch}]
    }
}

# rails, and the shared tracks from the stack at the left edge
set xl [expr {$first_bit - 5.0}]
set xr [expr {$last_bit + 5 * $device_pitch + 1.2}]
rect nwell [expr {$first_bit + 0.6 - 1.225}] [expr {$yp - 2.835}] [expr {$last_bit + 5 * $device_pitch + 0.6 + 1.225}] [expr {$yp + 2.835}]
rect m2 [expr {$first_bit - 1.0}] [expr {$vss_rail - 0.145}] $xr [expr {$vss_rail + 0.145}]
rect m2 [expr {$first_bit - 1.0}] [expr {$vdd_rail - 0.145}] [expr {$xr + 0.6}] [expr {$vdd_rail + 0.145}]
pin VSS m2 [expr {$first_bit - 1.0}] [expr {$vss_rail - 0.145}] [expr {$first_bit - 0.6}] [expr {$vss_rail + 0.145}]
pin VDD m2 [expr {$first_bit - 1.0}] [expr {$vdd_rail - 0.145}] [expr {$first_bit - 0.6}] [expr {$vdd_rail + 0.145}]
set index 0
foreach net {OUTN OUTP VCM} {
    set x [expr {$xl + 1.0 * $index}]
    hwire m2 $ya($net) $x $xr
    hwire m2 $yc($net) $x $xr
    foreach y [list $ya($net) $yc($net)] {
        cut via2 $x $y
        cut via3 $x $y
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    if {$net == "VCM"} {
        pin VCM m2 [expr {$x + 1.0}] [expr {$ya(VCM) - 0.1}] [expr {$x + 1.4}] [expr {$ya(VCM) + 0.1}]
    }
    vwire m4 $x $ya($net) $busy($net)
    cut via3 $x $busy($net)
    incr index
}

# bring the VCM bus up to the array's Metal5 beside the tracks
foreach c [list -1 4 13 $columns] {
    set x [colx $c]
    vwire m4 $x $busy(VCM) [expr {$inn_bottom - 0.3}]
    cut via3 $x $busy(VCM)
    cut via4 $x [expr {$inn_bottom - 0.3}]
}

# tie the substrate ring to the VSS rail outside the stack
set x [expr {$xl - 2.0}]
rect m1 [expr {$x - 0.15}] [expr {$ring_bottom - 0.15}] [expr {$ring_left + 0.15}] [expr {$ring_bottom + 0.15}]
rect m1 [expr {$x - 0.15}] [expr {$vss_rail - 0.15}] [expr {$x + 0.15}] [expr {$ring_bottom + 0.15}]
rect m2 [expr {$x - 0.15}] [expr {$vss_rail - 0.145}] [expr {$first_bit - 0.6}] [expr {$vss_rail + 0.145}]
cut via1 $x $vss_rail

# bottom-plate buses across the array and the switches
foreach net $buses {
    rect m3 [expr {$xl - 0.3}] [expr {$busy($net) - 0.15}] [expr {$xr + 0.3}] [expr {$busy($net) + 0.15}]
}
pin OUTN m3 [expr {$xl - 0.3}] [expr {$busy(OUTN) - 0.15}] [expr {$xl + 0.3}] [expr {$busy(OUTN) + 0.15}]
pin OUTP m3 [expr {$xl - 0.3}] [expr {$busy(OUTP) - 0.15}] [expr {$xl + 0.3}] [expr {$busy(OUTP) + 0.15}]

# write the cell
select top cell
gds write naicap_cfarray.gds
quit -noprompt
