# ----------------------------------------------------------------------------
# tia_core.tcl    TIA core layout from the kit's device generators
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device units
# ----------------------------------------------------------------------------
# A schematic device is drawn as repeated units of one finger each, so a size
# change is one line here as long as the unit count in the rows still holds.
#
# unit          generator                      w       l
set units {
    mirror      nfet_01v8                      4       1
    pair        nfet_01v8_lvt                  8       0.25
    ncasc       nfet_01v8                      5       0.3
    cmpair      nfet_01v8_lvt                  4       0.5
    vbn         nfet_01v8                      2       0.3
    gatebias    nfet_01v8                      0.42    17
    porn        nfet_01v8                      0.42    2
    nmin        nfet_01v8                      0.42    0.15
    nslow       nfet_01v8                      0.42    0.8
    nlogic      nfet_01v8                      0.84    0.15
    nreturn     nfet_01v8_lvt                  0.42    0.15
    nbank1      nfet_01v8_lvt                  1       0.15
    nbank2      nfet_01v8_lvt                  4       0.15
    fold        pfet_01v8_lvt                  4.4     0.5
    pcasc       pfet_01v8_lvt                  4       0.35
    pbcasc      pfet_01v8_lvt                  2       0.35
    preplica    pfet_01v8_lvt                  1.6     0.35
    pref        pfet_01v8_lvt                  2       1
    pcharge     pfet_01v8_lvt                  0.42    8
    porp        pfet_01v8                      0.42    2
    pinv        pfet_01v8                      0.84    0.15
    pslow       pfet_01v8                      0.84    0.8
    pdrive      pfet_01v8                      1.68    0.15
    preturn     pfet_01v8_lvt                  0.42    0.35
    pbank1      pfet_01v8_lvt                  1       0.35
    pbank2      pfet_01v8_lvt                  4       0.35
    gatereplica pfet_01v8                      8       0.5
    preset      pfet_01v8_lvt                  1       0.35
    pseudo      pfet_01v8                      0.84    1
    rsense      res_high_po_0p35               0.35    125
    rservo      res_high_po_0p35               0.35    125
    rdiv        res_high_po_0p35               0.35    20
    rpbs        res_high_po_0p35               0.35    32
    rnbs        res_high_po_0p35               0.35    23
    cunit       cap_mim_m3_1                   2.08    2.08
    csense      cap_mim_m3_1                   3.8     3.8
    cservo      cap_mim_m3_1                   14      14
    cvcm        cap_mim_m3_1                   32      32
    cpor        cap_mim_m3_1                   16      16
}

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
set gap       0.7      ;# between units in a row
set ring_gap  0.9      ;# unit edge to tap ring centre line
set track     0.8      ;# m3 track pitch in a channel
set spine_w   0.4
set res_pitch 2.2

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# A row holds tap-ringed groups: {well net centre entries down}. An ntap
# group has a bare well with a tap at each end, to keep a summing node's well
# small. A device
# entry is {unit drain gate source}, a resistor entry {chain unit node node
# ...}, and "|" marks the group centre, right of which units are mirrored.
# Drains and sources go up to the channel above, except those on the nets in
# down. The bank switches take their summing node down and their plate up, so
# the two never run side by side: at code 0 every plate sits on its output,
# and each fF between plate and summing node adds to the feedback.
set rows {}

# tail, sinks and bias mirror
lappend rows {
    {psub vss 0 {
        {mirror vss vss vss} {mirror pb ib vss} {mirror vbp ib vss} {mirror cta ib vss}
        {mirror tail ib vss} {mirror tail ib vss} {mirror tail ib vss}
        {mirror sn ib vss} {mirror sp ib vss} {mirror sn ib vss} {mirror sp ib vss}
        {mirror tail ib vss} {mirror tail ib vss} {mirror tail ib vss} |
        {mirror tail ib vss} {mirror tail ib vss} {mirror tail ib vss}
        {mirror sn ib vss} {mirror sp ib vss} {mirror sn ib vss} {mirror sp ib vss}
        {mirror tail ib vss} {mirror tail ib vss} {mirror tail ib vss}
        {mirror cta ib vss} {mirror pbf ib vss} {mirror ib ib vss} {mirror vss vss vss}
    }}
}

# input pair, nfet cascodes, CMFB pair
lappend rows {
    {psub vss 0 {
        {cmpair cmd cms cta} {cmpair cmc vcm cta} {ncasc outp vbn sn} {ncasc outn vbn sp}
        {pair vss vss vss} {pair fn gp tail} |
        {pair fp gn tail} {pair vss vss vss}
        {ncasc outp vbn sn} {ncasc outn vbn sp} {cmpair cmd cms cta} {cmpair cmc vcm cta}
    }}
}

# input pair, cascode and pseudo-resistor bias
lappend rows {
    {psub vss 0 {
        {gatebias vgr ib vrb} {vbn vbn vbn nbs} {pair vss vss vss} {pair fp gn tail} |
        {pair fn gp tail} {pair vss vss vss} {gatebias vrb ib vss}
    }}
}

# folding sources and CMFB diodes
lappend rows {
    {nwell vdd 0 {
        {fold vdd vdd vdd} {fold xc7 cmc vdd} {fold fn cmg vdd} {fold fp cmg vdd} {fold fn cmg vdd}
        {fold fn pbf vdd} {fold fp pbf vdd} {fold fn pbf vdd} {fold fp pbf vdd}
        {fold fn pbf vdd} {fold fp pbf vdd} {fold fn pbf vdd} |
        {fold fp pbf vdd} {fold fn pbf vdd} {fold fp pbf vdd} {fold fn pbf vdd}
        {fold fp pbf vdd} {fold fn pbf vdd} {fold fp pbf vdd}
        {fold fp cmg vdd} {fold fn cmg vdd} {fold fp cmg vdd} {fold xc8 cmd vdd} {fold xf pbf vdd}
        {fold vdd vdd vdd}
    }}
}

# pfet cascodes and bias
lappend rows {
    {nwell vdd 0 {
        {pref pb pb vdd} {pref vbn pb vdd} {preplica vbp vbp pbs} {pbcasc pbf vbp xf}
        {pbcasc cmc vbp xc7} {pbcasc cmd vbp xc8}
        {pcasc outp vbp fn} {pcasc outn vbp fp} |
        {pcasc outp vbp fn} {pcasc outn vbp fp}
    }}
}

# common-mode divider and headroom resistors
lappend rows {
    {psub vss 0 {
        {chain rdiv vdd rt1 rt2 rt3 vcm rb1 rb2 rb3 rb4 vss} {chain rpbs vdd pbs}
        {chain rnbs nbs vss}
    }}
}

# CMFB sense and servo resistors
lappend rows {
    {psub vss 0 {
        {chain rservo outp sv1 sv2 sv3 sv4 sv5 sv6 sv7 svp} {chain rsense outp cr1 cms} |
        {chain rsense outn cr2 cms} {chain rservo outn sw1 sw2 sw3 sw4 sw5 sw6 sw7 svn}
    }}
}

# bank switch drive, eight devices a bit
proc drive_nfets {bit} {
    return [list [list nmin bitb$bit code$bit vss] [list nslow bitd$bit bitb$bit vss] \
        [list nlogic onb$bit code$bit an$bit] [list nlogic an$bit bitd$bit vss] \
        [list nlogic on$bit onb$bit vss] [list nmin ro$bit code$bit vss] \
        [list nmin ro$bit bitd$bit vss] [list nmin rob$bit ro$bit vss]]
}
proc drive_pfets {bit} {
    return [list [list pinv bitb$bit code$bit vdd] [list pslow bitd$bit bitb$bit vdd] \
        [list pinv onb$bit code$bit vdd] [list pinv onb$bit bitd$bit vdd] \
        [list pdrive on$bit onb$bit vdd] [list pdrive ro$bit code$bit op$bit] \
        [list pdrive op$bit bitd$bit vdd] [list pinv rob$bit ro$bit vdd]]
}

lappend rows [list [list psub vss 0 [concat [drive_nfets 0] [drive_nfets 1] | \
    [drive_nfets 2] [drive_nfets 3] \
    {{porn rst pc vss} {nmin rstb rst vss} {nmin vgr rst vss} {nbank2 outp rst outn} {nbank2 outp rst outn}
    {nreturn outp rst svp} {nreturn outn rst svn}}]]]

lappend rows [list [list nwell vdd 0 [concat [drive_pfets 0] [drive_pfets 1] | \
    [drive_pfets 2] [drive_pfets 3] \
    {{pcharge pc pb vdd} {porp rst pc vdd} {pinv rstb rst vdd} {pbank2 outp rstb outn} {pbank2 outp rstb outn}
    {preturn outp rstb svp} {preturn outn rstb svn}}]]]

# pseudo-resistors and their replica
lappend rows {
    {ntap inp -20.7 {{pseudo inp vgr srp}}}
    {nwell cms 0 {
        {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} |
        {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs}
        {preset rs rst cms}
    }}
    {ntap inn 15.5 {{pseudo inn vgr srn}}}
}

# bank and reset switches, nfets
lappend rows {
    {psub vss 0 {
        {nmin inp rst srp} {nbank2 inp on3 plp3} {nbank2 inp on2 plp2} {nbank1 inp on1 plp1}
        {nbank1 inp on0 plp0} {nreturn outp ro3 plp3} {nreturn outp ro2 plp2} {nreturn outp ro1 plp1}
        {nreturn outp ro0 plp0} |
        {nreturn outn ro0 pln0} {nreturn outn ro1 pln1} {nreturn outn ro2 pln2} {nreturn outn ro3 pln3}
        {nbank1 inn on0 pln0} {nbank1 inn on1 pln1} {nbank2 inn on2 pln2} {nbank2 inn on3 pln3}
        {nmin inn rst srn}
    } {inp inn}}
}

# bank and reset switches, pfets
lappend rows {
    {nwell vdd 0 {
        {preturn inp rstb srp} {pbank2 inp onb3 plp3} {pbank2 inp onb2 plp2} {pbank1 inp onb1 plp1}
        {pbank1 inp onb0 plp0} {preturn outp rob3 plp3} {preturn outp rob2 plp2} {preturn outp rob1 plp1}
        {preturn outp rob0 plp0} |
        {preturn outn rob0 pln0} {preturn outn rob1 pln1} {preturn outn rob2 pln2} {preturn outn rob3 pln3}
        {pbank1 inn onb0 pln0} {pbank1 inn onb1 pln1} {pbank2 inn onb2 pln2} {pbank2 inn onb3 pln3}
        {preturn inn rstb srn}
    } {inp inn}}
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Feedback array of one half, top row first, inside a ring of dummies. F is a
# fixed unit, 0 to 3 the bank bits, D a dummy tied to its own bottom plate.
set array {
    {3 3 2 D F D F 1 2 3 3}
    {3 3 2 1 F 0 F D 2 3 3}
}
set array_nets {F inp 0 plp0 1 plp1 2 plp2 3 plp3}
set array_centre 45
set cap_pitch_x 5.4
set cap_pitch_y 3.8

# Single capacitors below the first row: {unit top bottom centre}. Their
# plates leave upward between the columns of the arrays.
set singles {
    {cservo svp vss -52}
    {cpor   pc  vss -30.5}
    {cvcm   vcm vss 0}
    {cservo svn vss 52}
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc q {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {x y half} {
    box values [q [expr {$x - $half}]]um [q [expr {$y - $half}]]um \
        [q [expr {$x + $half}]]um [q [expr {$y + $half}]]um
}

# A via1 widens its m1 and m2 along the strip it lands on (ns) or across a
# gate pad (ew), so units at the shortest pitch stay apart.
proc via1 {x y {m1 ns} {m2 ns}} {
    foreach {layer direction} [list m1 $m1 m2 $m2] {
        square $x $y 0.13
        box grow [expr {$direction eq "ns" ? "n" : "e"}] 0.05um
        box grow [expr {$direction eq "ns" ? "s" : "w"}] 0.05um
        paint $layer
    }
    square $x $y 0.13
    paint via1
}
proc via2 {x y} {square $x $y 0.14; sky130::via2_draw}
proc via3 {x y} {square $x $y 0.16; sky130::via3_draw}
proc via4 {x y} {square $x $y 0.6;  sky130::via4_draw}

proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [q $x]um [q $y]um
    } else {
        getcell $cell child 0 0 parent [q $x]um [q $y]um
    }
}

# ----------------------------------------------------------------------------
# Unit cells
# ----------------------------------------------------------------------------
# Every unit is a cell drawn once by its generator with no guard ring, since
# the rows draw shared tap rings. Gate contacts sit above and below the
# channel, so a unit is centred on its gate.
set wide {}
set kind {}
set size {}
foreach {unit generator w l} $units {
    set device sky130_fd_pr__$generator
    set values [sky130::${device}_defaults]
    switch -glob $generator {
        *fet*   {set params {nf 1 m 1 guard 0 topc 1 botc 1}; dict set kind $unit mos}
        res*    {set params {nx 1 m 1 guard 0}; dict set kind $unit res}
        cap*    {set params {nx 1 ny 1}; dict set kind $unit cap}
    }
    set values [dict merge $values $params [list w $w l $l]]
    load u_$unit -silent
    box values 0 0 0 0
    sky130::${device}_draw $values
    if {[dict get $kind $unit] eq "mos"} {
        # The upper gate pad of a short unit is under the m1 minimum area.
        set pad [expr {$w / 2.0 + ([string match pfet* $generator] ? 0.32 : 0.275)}]
        rect m1 -0.18 [expr {$pad - 0.13}] 0.18 [expr {$pad + 0.13}]
    }
    select top cell
    set bbox [box values]
    dict set wide $unit [expr {[magic::i2u [lindex $bbox 2]] - [magic::i2u [lindex $bbox 0]]}]
    dict set size $unit [list $w $l [string match pfet* $generator]]
}

# ----------------------------------------------------------------------------
# Row placement, in row coordinates
# ----------------------------------------------------------------------------
# Each terminal is {net x y direction}: a via1 at (x, y) and an m2 stub up or
# down to the net's m3 track in the channel beside the row.
load tia_core -silent
set placed {}
set terms {}
set jumpers {}
set rings {}
set extent {}

proc unit_terms {unit x flip nets down} {
    global size
    lassign [dict get $size $unit] w l pfet
    lassign $nets drain gate source
    set side [expr {$flip ? -1 : 1}]
    set dx [expr {$l / 2.0 + 0.145}]
    set pad [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    set terms [list [list $gate $x [expr {-$pad}] down]]
    foreach net [list $drain $source] outward [list [expr {-$side}] $side] {
        set at [expr {$x + $outward * $dx}]
        if {$net in $down} {
            lappend terms [list $net [expr {$at + $outward * 0.3}] 0 down [list jog [expr {-$outward * 0.3}]]]
        } else {
            lappend terms [list $net $at 0 up]
        }
    }
    return $terms
}

foreach row $rows {
    set row_terms {}
    set row_cells {}
    set row_top 0
    set row_rings {}
    set row_jumpers {}
    foreach group $row {
        lassign $group well ring_net centre entries down
        set split [lsearch $entries |]
        if {$split < 0} {
            set left {}
            set right $entries
        } else {
            set left [lreverse [lrange $entries 0 [expr {$split - 1}]]]
            set right [lrange $entries [expr {$split + 1}] end]
        }
        set xmin $centre
        set xmax $centre
        set top 0
        foreach {side list} [list -1 $left 1 $right] {
            set edge [expr {$centre + $side * $gap / 2.0}]
            if {$split < 0} {set edge $centre}
            foreach entry $list {
                if {[lindex $entry 0] eq "chain"} {
                    set unit [lindex $entry 1]
                    set nodes [lrange $entry 2 end]
                    lassign [dict get $size $unit] w l
                    set count [expr {[llength $nodes] - 1}]
                    set end [expr {$l / 2.0 + 1.0}]
                    set xs {}
                    for {set i 0} {$i < $count} {incr i} {
                        set x [expr {$edge + $side * ($res_pitch / 2.0 + $i * $res_pitch)}]
                        lappend xs $x
                        lappend row_cells [list u_$unit $x 0]
                    }
                    set edge [expr {$edge + $side * $count * $res_pitch}]
                    # Node k joins strips k-1 and k, at the bottom for odd k.
                    for {set k 0} {$k <= $count} {incr k} {
                        set y [expr {$k % 2 ? -$end : $end}]
                        set x [lindex $xs [expr {min($k, $count - 1)}]]
                        if {$k > 0 && $k < $count} {
                            lappend row_jumpers [list [lindex $xs [expr {$k - 1}]] $x $y]
                        }
                        lappend row_terms [list [lindex $nodes $k] $x $y [expr {$y > 0 ? "up" : "down"}] chain]
                    }
                    set top [expr {max($top, $l / 2.0 + 2.1)}]
                } else {
                    set unit [lindex $entry 0]
                    set width [dict get $wide $unit]
                    set x [expr {$edge + $side * $width / 2.0}]
                    set edge [expr {$edge + $side * ($width + $gap)}]
                    set flip [expr {$side < 0 ? 0 : ($split >= 0)}]
                    lappend row_cells [list u_$unit $x $flip]
                    foreach term [unit_terms $unit $x $flip [lrange $entry 1 3] $down] {
                        lappend row_terms $term
                    }
                    lassign [dict get $size $unit] w l
                    set top [expr {max($top, $w / 2.0 + 0.7)}]
                }
                set xmin [expr {min($xmin, $edge)}]
                set xmax [expr {max($xmax, $edge)}]
            }
        }
        if {$well eq "ntap"} {
            set taps [list [expr {$xmin - 0.7}] [expr {$xmax - $gap + 0.7}]]
            lappend row_rings [list $well $ring_net [expr {$xmin - 1.3}] [expr {$xmax - $gap + 1.3}] $top $taps]
            foreach tap $taps {lappend row_terms [list $ring_net $tap 0 up tap]}
            set row_top [expr {max($row_top, $top + 0.6)}]
            continue
        }
        set ring_x1 [expr {$xmin - $ring_gap}]
        set ring_x2 [expr {$xmax + $ring_gap}]
        set ring_y [expr {$top + $ring_gap}]
        lappend row_rings [list $well $ring_net $ring_x1 $ring_x2 $ring_y]
        lappend row_terms [list $ring_net [expr {$ring_x1 + 0.5}] $ring_y up ring]
        lappend row_terms [list $ring_net [expr {$ring_x2 - 0.5}] $ring_y up ring]
        set row_top [expr {max($row_top, $ring_y + 0.6)}]
    }
    lappend placed $row_cells
    lappend terms $row_terms
    lappend rings $row_rings
    lappend jumpers $row_jumpers
    lappend extent $row_top
}

# ----------------------------------------------------------------------------
# Channels and row heights
# ----------------------------------------------------------------------------
# Channel k lies under row k. Its lower tracks take the up stubs of row k-1,
# its upper tracks the down stubs of row k, so no two stubs cross.
# A net with one terminal is a joint inside a resistor chain and gets no stub.
set count {}
foreach row_terms $terms {
    foreach term $row_terms {dict incr count [lindex $term 0]}
}
foreach cap $singles {dict incr count [lindex $cap 1] 2; dict incr count [lindex $cap 2] 2}
foreach net {inp inn plp0 plp1 plp2 plp3 pln0 pln1 pln2 pln3 outp outn cms} {dict incr count $net 2}

# The summing nodes and outputs keep a free track and 3 um of spine
# clearance on each side, since every fF there moves the gain.
set quiet {inp inn gp gn outp outn}

set rows_count [llength $rows]
set channels {}
for {set k 0} {$k <= $rows_count} {incr k} {
    set lower {}
    set upper {}
    if {$k > 0} {
        foreach term [lindex $terms [expr {$k - 1}]] {
            lassign $term net x y direction
            if {$direction eq "up" && [dict get $count $net] > 1 && $net ni $lower} {lappend lower $net}
        }
    }
    if {$k < $rows_count} {
        foreach term [lindex $terms $k] {
            lassign $term net x y direction
            if {$direction eq "down" && [dict get $count $net] > 1 && $net ni $upper} {lappend upper $net}
        }
    }
    lappend channels [list $lower $upper]
}

set cap_row_top 34
set y $cap_row_top
set row_y {}
set track_y {}
for {set k 0} {$k <= $rows_count} {incr k} {
    lassign [lindex $channels $k] lower upper
    set y [expr {$y + 0.7}]
    foreach group {lower upper} {
        foreach net [set $group] {
            if {$net in $quiet} {set y [expr {$y + $track}]}
            dict lappend track_y $net [list $k $group $y]
            set y [expr {$y + $track}]
            if {$net in $quiet} {set y [expr {$y + $track}]}
        }
    }
    set y [expr {$y + 0.3}]
    if {$k < $rows_count} {
        set half [lindex $extent $k]
        lappend row_y [expr {$y + $half}]
        set y [expr {$y + 2 * $half}]
    }
}
set channels_top $y

proc track_of {net k group} {
    global track_y
    foreach entry [dict get $track_y $net] {
        if {[lindex $entry 0] == $k && [lindex $entry 1] eq $group} {return [lindex $entry 2]}
    }
    error "no track for $net in channel $k $group"
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
set track_x {}
for {set k 0} {$k < $rows_count} {incr k} {
    set yc [lindex $row_y $k]
    foreach cell [lindex $placed $k] {
        lassign $cell name x flip
        place $name $x $yc $flip
    }

    # tap rings, and the bare wells of the pseudo-resistors
    foreach ring [lindex $rings $k] {
        lassign $ring well net x1 x2 half taps
        if {$well eq "ntap"} {
            rect nwell $x1 [expr {$yc - $half}] $x2 [expr {$yc + $half}]
            foreach tap $taps {
                rect nsd [expr {$tap - 0.205}] [expr {$yc - 0.205}] [expr {$tap + 0.205}] [expr {$yc + 0.205}]
                rect nsc [expr {$tap - 0.085}] [expr {$yc - 0.085}] [expr {$tap + 0.085}] [expr {$yc + 0.085}]
                rect li [expr {$tap - 0.085}] [expr {$yc - 0.205}] [expr {$tap + 0.085}] [expr {$yc + 0.205}]
            }
            continue
        }
        box values [q $x1]um [q [expr {$yc - $half}]]um [q $x2]um [q [expr {$yc + $half}]]um
        if {$well eq "nwell"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    }

    # resistor chain joints
    foreach joint [lindex $jumpers $k] {
        lassign $joint xa xb y
        rect m1 $xa [expr {$yc + $y - 0.3}] $xb [expr {$yc + $y + 0.3}]
    }

    # stubs
    foreach term [lindex $terms $k] {
        lassign $term net x y direction kind
        if {[dict get $count $net] < 2} continue
        set y [expr {$yc + $y}]
        if {$direction eq "up"} {
            set to [track_of $net [expr {$k + 1}] lower]
            dict lappend track_x "$net [expr {$k + 1}] lower" $x
        } else {
            set to [track_of $net $k upper]
            dict lappend track_x "$net $k upper" $x
        }
        switch [lindex $kind 0] {
            ring    -
            tap     {square $x $y 0.085; paint mcon; via1 $x $y ew ns}
            chain   {via1 $x $y ns}
            jog {
                # A drain or source taken down steps outward first, clear of
                # the gate via below it.
                set from [expr {$x + [lindex $kind 1]}]
                via1 $from $y ns
                set out [expr {$x > $from ? 0.13 : -0.13}]
                rect m2 [expr {$from - $out}] [expr {$y - 0.18}] [expr {$x + $out}] [expr {$y + 0.18}]
            }
            default {
                set along [expr {$direction eq "down" ? "ew" : "ns"}]
                via1 $x $y $along $along
            }
        }
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $to
        via2 $x $to
    }
}

# ----------------------------------------------------------------------------
# Feedback arrays
# ----------------------------------------------------------------------------
# Both halves share one pattern, mirrored. Bottom plates (m3) are joined on
# the output by narrow straps, not a sheet, which keeps the summing node's
# plates 1.5 fF further from the output. The ring sits on vss, so its plates
# load no output. Each column of top plates leaves on m5 over the ring.
# Nothing is painted on a top plate itself, because m4 or a via4 drawn over
# the plate contact splits it. Columns join and land between the plates.
set spines {}
set y_exit [expr {$channels_top + 1.5}]
set y0 [expr {$y_exit + 3.2}]
foreach {half side out plate} {p 1 outp plp n -1 outn pln} {
    set xc [expr {-$side * $array_centre}]
    set xs {}
    for {set c 0} {$c < 13} {incr c} {lappend xs [expr {$xc + $side * ($c - 6) * $cap_pitch_x}]}

    # bottom plates, the ring on vss and the units inside on the output
    set top_y [expr {$y0 + 3 * $cap_pitch_y + 1.24}]
    foreach y [list $y0 [expr {$y0 + 3 * $cap_pitch_y}]] {
        rect m3 [lindex $xs 0] [expr {$y - 0.3}] [expr {[lindex $xs 12] + $side * 3.0}] [expr {$y + 0.3}]
    }
    foreach c {0 12} {
        set x [expr {[lindex $xs $c] + $side * 1.71}]
        rect m3 [expr {$x - 0.3}] [expr {$y0 - 1.24}] [expr {$x + 0.3}] $top_y
    }
    foreach r {1 2} {
        set y [expr {$y0 + $r * $cap_pitch_y}]
        set x1 [expr {$r == 1 ? [lindex $xs 0] + $side * 2.49 : [lindex $xs 1]}]
        rect m3 $x1 [expr {$y - 0.3}] [lindex $xs 11] [expr {$y + 0.3}]
    }
    for {set c 1} {$c < 12} {incr c} {
        set x [expr {[lindex $xs $c] + $side * 1.71}]
        rect m3 [expr {$x - 0.3}] [expr {$y0 + $cap_pitch_y - 1.24}] [expr {$x + 0.3}] [expr {$y0 + 2 * $cap_pitch_y + 1.24}]
    }

    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 13} {incr c} {
            set x [lindex $xs $c]
            set y [expr {$y0 + $r * $cap_pitch_y}]
            place u_cunit $x $y [expr {$side < 0}]
            set net D
            if {$r > 0 && $r < 3 && $c > 0 && $c < 12} {
                set net [lindex $array [expr {2 - $r}] [expr {$c - 1}]]
            }
            if {$net eq "D"} {
                rect m4 [expr {$x + $side * 0.115}] [expr {$y - 0.3}] [expr {$x + $side * 1.5}] [expr {$y + 0.3}]
            }
        }
    }

    # top plate columns
    for {set c 1} {$c < 12} {incr c} {
        set x [expr {[lindex $xs $c] - $side * 0.73}]
        set lower [lindex $array 1 [expr {$c - 1}]]
        set upper [lindex $array 0 [expr {$c - 1}]]
        set y_lower [expr {$y0 + $cap_pitch_y}]
        set y_upper [expr {$y0 + 2 * $cap_pitch_y}]
        if {$lower ne "D"} {
            set net $lower
            set y $y_lower
            if {$upper eq $lower} {
                rect m4 [expr {$x - 0.5}] [expr {$y_lower + 0.845}] [expr {$x + 0.5}] [expr {$y_upper - 0.845}]
            }
        } elseif {$upper ne "D"} {
            set net $upper
            set y $y_upper
        } else continue
        set net [dict get $array_nets $net]
        if {$net ne "inp"} {set net $plate[string index $net end]}
        if {$net eq "inp" && $half eq "n"} {set net inn}
        set land [expr {$y - $cap_pitch_y / 2.0}]
        rect m4 [expr {$x - 0.5}] $land [expr {$x + 0.5}] [expr {$y - 0.845}]
        via4 $x $land
        rect m5 [expr {$x - 0.8}] [expr {$y_exit - 0.8}] [expr {$x + 0.8}] [expr {$land + 0.8}]
        via4 $x $y_exit
        lappend spines [list $net $x $y_exit fixed]
    }

    # output, out past the ring between its first two rows
    set x [expr {[lindex $xs 0] + $side * 2.7}]
    set x_out [expr {[lindex $xs 0] - $side * 2.5}]
    set y_gap [expr {$y0 + $cap_pitch_y / 2.0}]
    via3 $x [expr {$y0 + $cap_pitch_y}]
    rect m4 [expr {$x - 0.2}] [expr {$y_gap - 0.2}] [expr {$x + 0.2}] [expr {$y0 + $cap_pitch_y}]
    rect m4 $x [expr {$y_gap - 0.2}] $x_out [expr {$y_gap + 0.2}]
    rect m4 [expr {$x_out - 0.2}] $y_exit [expr {$x_out + 0.2}] [expr {$y_gap + 0.2}]
    lappend spines [list $out $x_out $y_exit fixed]

    # ring to vss at the inner end
    set x [expr {[lindex $xs 12] + $side * 2.7}]
    via3 $x $y0
    rect m4 [expr {$x - 0.2}] $y_exit [expr {$x + 0.2}] $y0
    lappend spines [list vss $x $y_exit fixed]

    # CMFB sense capacitor beside the array, its bottom plate on the output
    set x [expr {-$side * 5}]
    set y [expr {$y0 + 1.5 * $cap_pitch_y}]
    place u_csense $x $y [expr {$side > 0}]
    set strap [expr {[lindex $xs 11] + $side * 1.71}]
    via3 $strap $y
    rect m4 $strap [expr {$y - 0.2}] [expr {$x - $side * 2.5}] [expr {$y + 0.2}]
    set x [expr {$x + $side * 0.73}]
    rect m4 [expr {$x - 0.2}] $y_exit [expr {$x + 0.2}] [expr {$y - 1.705}]
    lappend spines [list cms $x $y_exit fixed]
}

# ----------------------------------------------------------------------------
# Single capacitors
# ----------------------------------------------------------------------------
set y [expr {$cap_row_top / 2.0}]
foreach cap $singles {
    lassign $cap unit top bottom x
    lassign [dict get $size $unit] w
    set side [expr {$x > 0 ? -1 : 1}]
    place u_$unit $x $y [expr {$side < 0}]
    lappend spines [list $top [expr {$x - $side * 0.73}] $y fixed]
    lappend spines [list $bottom [expr {$x + $side * ($w / 2.0 + 0.67)}] $y fixed]
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# A capacitor's own spine runs only to the nearest track of its net. A net on
# more than one track gets one more spine, placed at the middle of its stubs
# and moved sideways until it clears every other spine. Plate and summing-node
# spines from the arrays then stop in the top channels instead of running side
# by side down through the bank rows.
proc clear {net x y1 y2} {
    global taken quiet
    foreach span $taken {
        lassign $span other xo ya yb
        set apart [expr {$net in $quiet || $other in $quiet ? 3.0 : 1.0}]
        if {abs($x - $xo) < $apart && $y1 < $yb + 0.5 && $y2 > $ya - 0.5} {return 0}
    }
    return 1
}

set reach {}
dict for {key xs} $track_x {
    lassign $key net k group
    dict lappend reach $net [track_of $net $k $group]
}
set taken {}
set drawn {}
foreach spine $spines {
    lassign $spine net x y
    set near $y
    if {[dict exists $reach $net]} {
        set near [lindex [lsort -real -command [list apply {{y a b} {
            expr {abs($a - $y) < abs($b - $y) ? -1 : 1}}} $y] [dict get $reach $net]] 0]
    }
    set span [list $net $x [expr {min($y, $near)}] [expr {max($y, $near)}]]
    if {![clear {*}$span]} {error "the $net spine at x = $x meets another"}
    lappend taken $span
    dict lappend drawn $net [lrange $span 1 end]
}

dict for {net ys} $reach {
    if {[llength $ys] < 2} continue
    set xs {}
    dict for {key list} $track_x {
        if {[lindex $key 0] eq $net} {set xs [concat $xs $list]}
    }
    set xs [lsort -real $xs]
    set middle [q [lindex $xs [expr {[llength $xs] / 2}]]]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + (($step % 2) ? 1 : -1) * ($step + 1) / 2}]
        if {[clear $net $x $y1 $y2]} break
    }
    lappend taken [list $net $x $y1 $y2]
    dict lappend drawn $net [list $x $y1 $y2]
}

foreach span $taken {
    lassign $span net x y1 y2
    rect m4 [expr {$x - $spine_w / 2}] $y1 [expr {$x + $spine_w / 2}] $y2
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
dict for {key xs} $track_x {
    lassign $key net k group
    set y [track_of $net $k $group]
    set ends $xs
    if {[dict exists $drawn $net]} {
        foreach span [dict get $drawn $net] {
            lassign $span x y1 y2
            if {$y < $y1 - 0.01 || $y > $y2 + 0.01} continue
            lappend ends $x
            via3 $x $y
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.25}]
    set x2 [expr {max([tcl::mathfunc::max {*}$ends] + 0.25, $x1 + 1.0)}]
    rect m3 $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Each port is labelled once, on m3 at a stub of its first track.
foreach net {inp inn gp gn outp outn cmc cmg svp svn srp srn code0 code1 code2 code3 ib vdd vss} {
    set key [lsearch -inline -glob [dict keys $track_x] "$net *"]
    lassign $key net k group
    square [tcl::mathfunc::min {*}[dict get $track_x $key]] [track_of $net $k $group] 0.1
    label $net c metal3
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/tia_core.gds
puts "tia_core: [llength $taken] spines, channels up to [format %.1f $channels_top] um"
