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
# Active units sit on 12 columns by 15 rows, with one ring of dummy units around
# them. Column kinds are P (top plate INP) or N (top plate INN); the pattern is its
# own mirror image, so both sides share the centre column line. The unit map is
# read top row first: F fixed, 0 to 4 the bit, D dummy. Units of one bit are
# placed in pairs point-symmetric about the centre, so every bit but bit 0 has its
# centroid there; bit 0 is the one unit beside the centre on each side.
set pitch_x 3.28
set pitch_y 2.70
set columns 12
set rows 15
set kinds {P N P N P N N P N P N P}
set unitmap {
    {D D F F F F F 3 4 4 D D}
    {F F 4 4 F F F F F F F F}
    {F F F F F 3 4 F F 2 3 F}
    {F F 4 F 4 F 3 F 4 F 4 F}
    {F F F 4 F 4 F 1 F 3 2 4}
    {3 F F F 2 2 3 3 F F F 4}
    {F F 4 F 4 4 F F F F F F}
    {F F F 1 0 0 F F 1 F F F}
    {F F F F F F 4 4 F 4 F F}
    {4 F F F 3 3 2 2 F F F 3}
    {4 2 3 F 1 F 4 F 4 F F F}
    {F 4 F 4 F 3 F 4 F 4 F F}
    {F 3 2 F F 4 3 F F F F F}
    {F F F F F F F F 4 4 F F}
    {D D 4 4 3 F F F F F D D}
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
set buses {OUTN OUTP BP4 BN4 BP3 BN3 BP2 BN2 BP1 BN1 BP0 BN0}
set bus_top [expr {-$pitch_y - 2.5}]
set index 0
foreach net $buses {
    set busy($net) [expr {$bus_top - 0.6 * $index}]
    incr index
}

# draw the unit with a contact that fits the 1.14 um MIM; guard stays 0, since a
# guard ring turns the unit into a cap_rfcmim
set unit [magic::gencell_makecell sg13g2::cap_cmim w 1.14 l 1.15 cap_surround 0 doports 0]

proc colx {c} { return [expr {$c * $::pitch_x}] }
proc rowy {r} { return [expr {$r * $::pitch_y}] }

# place every unit, dummies included
for {set c -1} {$c <= $columns} {incr c} {
    for {set r -1} {$r <= $rows} {incr r} {
        getcell $unit child 0 0 parent [colx $c] [rowy $r]
    }
}

# connect each active unit's bottom plate to its track, and note the track's top
set left [expr {-$pitch_x - 1.2}]
set right [expr {$columns * $pitch_x + 1.2}]
for {set r 0} {$r < $rows} {incr r} {
    set row [lindex $unitmap [expr {$rows - 1 - $r}]]
    for {set c 0} {$c < $columns} {incr c} {
        set group [lindex $row $c]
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

# run the tracks down to the buses
foreach key [array names tracktop] {
    lassign [split $key ,] c group
    set net $nets([lindex $kinds $c],$group)
    set x [expr {[colx $c] + $offset($group)}]
    vwire m4 $x $tracktop($key) $busy($net)
    cut via3 $x $busy($net)
}

# short the dummies, both plates on the column's top plate; the outer columns
# are one merged bottom plate with top vias between the units
set top_y [expr {[rowy $rows] + 1.175}]
set bottom_y [expr {[rowy -1] - 1.175}]
foreach c [list -1 $columns] {
    set x [colx $c]
    rect m5 [expr {$x - 1.17}] $bottom_y [expr {$x + 1.17}] $top_y
    for {set r -1} {$r < $rows} {incr r} {
        set y [expr {[rowy $r] + $pitch_y / 2.0}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}
for {set c 0} {$c < $columns} {incr c} {
    set x [colx $c]
    rect m5 [expr {$x - 0.31}] $top_y [expr {$x + 0.31}] [expr {$top_y + 0.64}]
    rect via5 [expr {$x - 0.31}] [expr {$top_y + 0.02}] [expr {$x + 0.31}] [expr {$top_y + 0.64}]
    rect m5 [expr {$x - 0.31}] [expr {$bottom_y - 0.64}] [expr {$x + 0.31}] $bottom_y
    rect via5 [expr {$x - 0.31}] [expr {$bottom_y - 0.64}] [expr {$x + 0.31}] [expr {$bottom_y - 0.02}]
}

# join the four inner dummies in the corners to the dummy row beside them
foreach c {0 1 10 11} {
    set x [colx $c]
    rect m5 [expr {$x - 1.17}] [expr {[rowy -1] + 1.0}] [expr {$x + 1.17}] [expr {[rowy 0] - 1.0}]
    rect m5 [expr {$x - 1.17}] [expr {[rowy [expr {$rows - 1}]] + 1.0}] [expr {$x + 1.17}] [expr {[rowy $rows] - 1.0}]
}

# top plates: one TopMetal1 strip a column, P strips up to INP, N strips down to INN
set strip_top [expr {$top_y + 0.96}]
set strip_bottom [expr {$bottom_y - 0.96}]
set inp_bottom [expr {$strip_top + 1.64}]
set inn_top [expr {$strip_bottom - 1.64}]
for {set c -1} {$c <= $columns} {incr c} {
    set x [colx $c]
    if {$c < 0} {
        set kind P
    } elseif {$c == $columns} {
        set kind N
    } else {
        set kind [lindex $kinds $c]
    }
    if {$kind == "P"} {
        rect m6 [expr {$x - 0.82}] $strip_bottom [expr {$x + 0.82}] [expr {$inp_bottom + 1.0}]
    } else {
        rect m6 [expr {$x - 0.82}] [expr {$inn_top - 1.0}] [expr {$x + 0.82}] $strip_top
    }
}
rect m6 [expr {[colx -1] - 0.82}] $inp_bottom [expr {[colx [expr {$columns - 1}]] + 0.82}] [expr {$inp_bottom + 2.0}]
rect m6 [expr {[colx 1] - 0.82}] [expr {$inn_top - 2.0}] [expr {[colx $columns] + 0.82}] $inn_top
pin INP m6 [colx 4] $inp_bottom [colx 5] [expr {$inp_bottom + 2.0}]
pin INN m6 [colx 6] [expr {$inn_top - 2.0}] [colx 7] $inn_top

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
set yn -24.6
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
        vwire m4 $x $ya($net) $yc($net)
        pin VCM m2 [expr {$x + 1.0}] [expr {$ya(VCM) - 0.1}] [expr {$x + 1.4}] [expr {$ya(VCM) + 0.1}]
    } else {
        vwire m4 $x $ya($net) $busy($net)
        cut via3 $x $busy($net)
    }
    incr index
}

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
