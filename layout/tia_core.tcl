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
    nslow       nfet_01v8                      0.42    4
    nmid        nfet_01v8                      0.42    0.5
    mcapn       nfet_01v8                      4       4
    mcap2n      nfet_01v8                      2       2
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
    pslow       pfet_01v8                      0.84    2
    plong       pfet_01v8                      0.84    4
    mcapp       pfet_01v8                      4       4
    mcap2p      pfet_01v8                      2       2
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
# small. A device entry is {unit drain gate source}, a resistor entry {chain
# unit node node ...}, and "|" marks the group centre, right of which units
# are mirrored. Drains and sources go up to the channel above, except those on
# the nets in down. The bank and its switches are drawn apart from the rows,
# in the feedback blocks.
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
        {porn rst pc vss}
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
        {pcasc outp vbp fn} {pcasc outn vbp fp} {pcharge pc pb vdd} {porp rst pc vdd}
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

# bank switch drive, twenty-one devices of each kind a bit: three delay stages
# (b1, b2, b3) and the four enables of tia_switch
proc drive_nfets {bit} {
    set c code$bit
    return [list [list nslow s1$bit $c vss] [list mcap2n vss s1$bit vss] [list nmin b1$bit s1$bit vss] \
        [list nmid s2$bit b1$bit vss] [list mcapn vss s2$bit vss] [list nmin b2$bit s2$bit vss] \
        [list nslow s3$bit b2$bit vss] [list mcap2n vss s3$bit vss] [list nmin b3$bit s3$bit vss] \
        [list nlogic onb$bit b1$bit vss] [list nlogic onb$bit b2$bit vss] [list nlogic on$bit onb$bit vss] \
        [list nlogic aob$bit $c hn$bit] [list nlogic hn$bit b3$bit vss] [list nlogic ao$bit aob$bit vss] \
        [list nlogic ka$bit b1$bit kn$bit] [list nlogic kn$bit b2$bit vss] [list nlogic kab$bit ka$bit vss] \
        [list nlogic kb$bit $c vss] [list nlogic kb$bit b3$bit vss] [list nlogic kbb$bit kb$bit vss]]
}
proc drive_pfets {bit} {
    set c code$bit
    return [list [list pslow s1$bit $c vdd] [list mcap2p vdd s1$bit vdd] [list pinv b1$bit s1$bit vdd] \
        [list plong s2$bit b1$bit vdd] [list mcapp vdd s2$bit vdd] [list pinv b2$bit s2$bit vdd] \
        [list pslow s3$bit b2$bit vdd] [list mcap2p vdd s3$bit vdd] [list pinv b3$bit s3$bit vdd] \
        [list pdrive onb$bit b1$bit gp$bit] [list pdrive gp$bit b2$bit vdd] [list pdrive on$bit onb$bit vdd] \
        [list pinv aob$bit $c vdd] [list pinv aob$bit b3$bit vdd] [list pdrive ao$bit aob$bit vdd] \
        [list pinv ka$bit b1$bit vdd] [list pinv ka$bit b2$bit vdd] [list pdrive kab$bit ka$bit vdd] \
        [list pdrive kb$bit $c mp$bit] [list pdrive mp$bit b3$bit vdd] [list pdrive kbb$bit kb$bit vdd]]
}

lappend rows [list [list psub vss 0 [concat [drive_nfets 0] | [drive_nfets 1]]]]
lappend rows [list [list nwell vdd 0 [concat [drive_pfets 0] | [drive_pfets 1]]]]

lappend rows [list [list psub vss 0 [concat [drive_nfets 2] | [drive_nfets 3] \
    {{nmin rstb rst vss} {nmin vgr rst vss} {nbank2 outp rst outn} {nbank2 outp rst outn}
    {nreturn outp rst svp} {nreturn outn rst svn}}]]]

lappend rows [list [list nwell vdd 0 [concat [drive_pfets 2] | [drive_pfets 3] \
    {{pinv rstb rst vdd} {pbank2 outp rstb outn} {pbank2 outp rstb outn}
    {preturn outp rstb svp} {preturn outn rstb svn}}]]]

# pseudo-resistors and their replica
lappend rows {
    {ntap inp -20.7 {{pseudo inp vgr srp}}}
    {nwell cms 0 {
        {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} |
        {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs} {gatereplica vgr vgr rs}
        {preset rs rst cms}
    }}
    {ntap inn 20.7 {{pseudo inn vgr srn}}}
}

# reset switches of the summing nodes
lappend rows {
    {psub vss 0 {{nmin inp rst srp} | {nmin inn rst srn}} {inp inn}}
}
lappend rows {
    {nwell vdd 0 {{preturn inp rstb srp} | {preturn inn rstb srn}} {inp inn}}
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# Single capacitors below the first row: {unit top bottom centre}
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
foreach net {inp inn outp outn cms} {dict incr count $net 2}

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
# Feedback blocks
# ----------------------------------------------------------------------------
# Each half is drawn in its own frame, u outward from the centre line, and
# mirrored onto x = -u for the P half, so both halves match line for line.
# Along u: the fixed units' column, then one cluster a bit. A cluster has its
# nfets in a substrate ring and its pfets in an n-well ring, in the order inp,
# summing nfet, top plate, top park nfet, cms, bottom park nfet, bottom plate,
# output nfet, outp, outp, output pfet, bottom plate, bottom park pfet, cms,
# top park pfet, top plate, summing pfet, inp, so each plate meets only its
# own switches and neighbours share a net. Each bit's units stand in one
# column above its cluster. Between the rows and the columns lie, from the
# bottom, the summing-node bus, the switches, the cms line, the top-plate
# joints, the bottom-plate joints and the output bus. Every gate is driven
# from below by an m4 spine that crosses the summing-node bus at right angles.
#
# bit  summing nfet  summing pfet  units
set bits {
    0    nbank1        pbank1        1
    1    nbank1        pbank1        2
    2    nbank2        pbank2        4
    3    nbank2        pbank2        8
}
set unit_pitch  3.8    ;# bottom plates 1.2 apart
set well_gap    2.0    ;# substrate ring to n-well ring, centre lines
set ring_half   3.6    ;# row centre to ring centre line
set fixed_u     4.0    ;# fixed column centre from the centre line

# A gate or rail is taken to m4 one step below its contact, clear of the
# terminal vias beside a short unit.
proc stack {x y} {
    via1 $x $y ew ew
    set y_via [expr {$y - 0.4}]
    rect m2 [expr {$x - 0.18}] [expr {$y_via - 0.19}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    via2 $x $y_via
    rect m3 [expr {$x - 0.3}] [expr {$y_via - 0.3}] [expr {$x + 0.3}] [expr {$y_via + 0.3}]
    via3 $x $y_via
    return $y_via
}

proc ring {well u1 u2 y1 y2 s} {
    box values [q [expr {min($s * $u1, $s * $u2)}]]um [q $y1]um \
        [q [expr {max($s * $u1, $s * $u2)}]]um [q $y2]um
    if {$well eq "nwell"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
}

proc column {u y_bottom count s} {
    global unit_pitch
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$y_bottom + 1.24 + $i * $unit_pitch}]
        place u_cunit [expr {$s * $u}] $y [expr {$s < 0}]
        if {$i > 0} {
            rect m4 [expr {$s * ($u - 1.23)}] [expr {$y - $unit_pitch + 0.845}] \
                [expr {$s * ($u - 0.23)}] [expr {$y - 0.845}]
        }
    }
    return [expr {$y_bottom + 1.24 + ($count - 1) * $unit_pitch}]
}

set y_inp   [expr {$channels_top + 2.0}]
set y_row   [expr {$y_inp + 5.0}]
set y_cms   [expr {$y_row + $ring_half + 1.2}]
set y_joint [expr {$y_cms + 1.2}]
set y_pa    [expr {$y_joint + 1.2}]
set y_out   [expr {$y_pa + 1.2}]
set y_caps  [expr {$y_out + 1.5}]
set dx_n    0.22
set dx_p    0.32
set pitch_n 1.43
set pitch_p 1.99

# A terminal's m2 stub from the row up to its m3 line at y.
proc up_stub {x y} {
    global y_row
    via1 $x $y_row ns
    rect m2 [expr {$x - 0.13}] $y_row [expr {$x + 0.13}] $y
    via2 $x $y
}

foreach {s inp out} {-1 inp outp 1 inn outn} {
    # fixed units, their summing-node strap down to the bus
    set top [column $fixed_u $y_caps 4 $s]
    set u_strap [expr {$fixed_u - 0.73}]
    rect m4 [expr {$s * ($u_strap - 0.5)}] $y_inp [expr {$s * ($u_strap + 0.5)}] [expr {$y_caps + 0.395}]
    via3 [expr {$s * $u_strap}] $y_inp
    lappend spines [list $inp [expr {$s * $u_strap}] $y_inp fixed]
    set u_strip [expr {$fixed_u + 1.71}]
    rect m4 [expr {$s * ($u_strip - 0.24)}] [expr {$y_out - 0.2}] [expr {$s * ($u_strip + 0.24)}] [expr {$top + 1.18}]
    via3 [expr {$s * $u_strip}] $y_out
    set out_first $u_strip
    set cms_first {}

    set u0 [expr {$fixed_u + 2.5}]
    foreach {bit nsum psum count} $bits {
        # nfets from the centre: summing, top park, bottom park, output
        set u_n {}
        for {set k 0} {$k < 4} {incr k} {lappend u_n [expr {$u0 + 1.265 + $k * $pitch_n}]}
        set n_end [expr {$u0 + 3.96 + 2 * $pitch_n}]
        set u1 [expr {$n_end + $well_gap}]
        # pfets from the centre: output, bottom park, top park, summing
        set u_p {}
        for {set k 0} {$k < 4} {incr k} {lappend u_p [expr {$u1 + 1.545 + $k * $pitch_p}]}
        set u_end [expr {$u1 + 5.08 + 2 * $pitch_p}]

        # switches, each unit drawn with its inner terminal toward the centre
        foreach unit [list $nsum nreturn nreturn $nsum $psum preturn preturn $psum] \
                u [concat $u_n $u_p] \
                gate [list on$bit kb$bit ka$bit ao$bit aob$bit kab$bit kbb$bit onb$bit] {
            place u_$unit [expr {$s * $u}] $y_row [expr {$s < 0}]
            lassign [dict get $size $unit] w l pfet
            set pad [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}]
            set y [stack [expr {$s * $u}] [expr {$y_row - $pad}]]
            lappend spines [list $gate [expr {$s * $u}] $y fixed]
        }
        ring psub $u0 $n_end [expr {$y_row - $ring_half}] [expr {$y_row + $ring_half}] $s
        ring nwell $u1 $u_end [expr {$y_row - $ring_half}] [expr {$y_row + $ring_half}] $s
        foreach {u y} [list [expr {$u0 + 1.98}] [expr {$y_row - $ring_half}] \
                [expr {$u1 + 2.54}] [expr {$y_row + $ring_half}]] {
            square [expr {$s * $u}] $y 0.085
            paint mcon
        }

        # summing-node terminals down to the bus
        foreach {u outward} [list [expr {[lindex $u_n 0] - $dx_n}] -1 [expr {[lindex $u_p 3] + $dx_p}] 1] {
            set x [expr {$s * $u}]
            set x_down [expr {$s * ($u + $outward * 0.3)}]
            via1 $x $y_row ns
            rect m2 [expr {$x - $s * $outward * 0.13}] [expr {$y_row - 0.18}] [expr {$x_down + $s * $outward * 0.13}] [expr {$y_row + 0.18}]
            rect m2 [expr {$x_down - 0.13}] $y_inp [expr {$x_down + 0.13}] $y_row
            via2 $x_down $y_inp
        }
        set inp_last [expr {[lindex $u_p 3] + $dx_p + 0.3}]

        # output terminals up to the output bus
        foreach u [list [expr {[lindex $u_n 3] + $dx_n}] [expr {[lindex $u_p 0] - $dx_p}]] {
            up_stub [expr {$s * $u}] $y_out
        }

        # terminals shared by neighbours, joined in m1 and taken up to their
        # lines: top plate, cms and bottom plate among the nfets, bottom
        # plate, cms and top plate among the pfets
        set mids {}
        foreach {list dx nets} [list $u_n $dx_n {pb cms pa} $u_p $dx_p {pa cms pb}] {
            foreach k {0 1 2} net $nets {
                set u_left [lindex $list $k]
                set u_right [lindex $list [expr {$k + 1}]]
                rect m1 [expr {$s * ($u_left + $dx)}] [expr {$y_row - 0.15}] [expr {$s * ($u_right - $dx)}] [expr {$y_row + 0.15}]
                set u_mid [expr {($u_left + $u_right) / 2.0}]
                dict lappend mids $net $u_mid
                up_stub [expr {$s * $u_mid}] [set y_[dict get {pb joint cms cms pa pa} $net]]
            }
        }
        lassign [dict get $mids pb] u_p1 u_p2
        lassign [dict get $mids pa] u_a1 u_a2
        lassign [dict get $mids cms] u_c1 u_c2
        if {$cms_first eq {}} {set cms_first $u_c1}

        # top plate: its line, and a strap up to its column's top plates
        rect m3 [expr {$s * $u_p1}] [expr {$y_joint - 0.21}] [expr {$s * $u_p2}] [expr {$y_joint + 0.21}]
        via3 [expr {$s * $u_p2}] $y_joint
        set u_col [expr {$u_p2 + 0.73}]
        set top [column $u_col $y_caps $count $s]
        rect m4 [expr {$s * ($u_p2 - 0.5)}] $y_joint [expr {$s * ($u_p2 + 0.5)}] [expr {$y_caps + 0.395}]

        # bottom plate: its line out to the column's bottom-plate strip, which
        # crosses the output bus without a via
        set u_strip [expr {$u_col + 1.71}]
        rect m3 [expr {$s * $u_a1}] [expr {$y_pa - 0.21}] [expr {$s * ($u_strip + 0.24)}] [expr {$y_pa + 0.21}]
        rect m4 [expr {$s * ($u_strip - 0.24)}] [expr {$y_pa - 0.2}] [expr {$s * ($u_strip + 0.24)}] [expr {$top + 1.18}]
        via3 [expr {$s * $u_strip}] $y_pa

        set u0 [expr {$u_end + $well_gap}]
    }

    # supply rails on the ring edges, out to their spines
    set u_vss [expr {$u0 + 0.5}]
    set u_vdd [expr {$u0 + 1.5}]
    set u_first [expr {$fixed_u + 2.5}]
    foreach {net u y} [list vss $u_vss [expr {$y_row - $ring_half}] vdd $u_vdd [expr {$y_row + $ring_half}]] {
        rect m1 [expr {$s * $u_first}] [expr {$y - 0.2}] [expr {$s * ($u + 0.2)}] [expr {$y + 0.2}]
        lappend spines [list $net [expr {$s * $u}] [stack [expr {$s * $u}] $y] fixed]
    }

    # CMFB sense capacitor at the outer end, its bottom plate on the output
    set u_sense [expr {$u0 + 9.5}]
    set y [expr {$y_caps + 2.14}]
    place u_csense [expr {$s * $u_sense}] $y [expr {$s < 0}]
    set u_strip [expr {$u_sense + 2.57}]
    rect m4 [expr {$s * ($u_strip - 0.24)}] [expr {$y_out - 0.2}] [expr {$s * ($u_strip + 0.24)}] [expr {$y + 2.08}]
    via3 [expr {$s * $u_strip}] $y_out
    set u_top [expr {$u_sense - 0.73}]
    rect m4 [expr {$s * ($u_top - 0.2)}] [expr {$y_inp}] [expr {$s * ($u_top + 0.2)}] [expr {$y - 1.705}]
    lappend spines [list cms [expr {$s * $u_top}] $y_inp fixed]

    # output down from the bus, between the rails' spines and the sense capacitor
    set u_drop [expr {$u0 + 5.0}]
    rect m4 [expr {$s * ($u_drop - 0.2)}] $y_inp [expr {$s * ($u_drop + 0.2)}] $y_out
    via3 [expr {$s * $u_drop}] $y_out
    lappend spines [list $out [expr {$s * $u_drop}] $y_inp fixed]

    # buses: summing node, output, and cms from the first cluster out to the
    # sense capacitor's strap
    rect m3 [expr {$s * $cms_first}] [expr {$y_cms - 0.21}] [expr {$s * ($u_top + 0.2)}] [expr {$y_cms + 0.21}]
    via3 [expr {$s * $u_top}] $y_cms
    rect m3 [expr {$s * ($u_strap - 0.16)}] [expr {$y_inp - 0.21}] [expr {$s * ($inp_last + 0.13)}] [expr {$y_inp + 0.21}]
    rect m3 [expr {$s * ($out_first - 0.24)}] [expr {$y_out - 0.21}] [expr {$s * ($u_sense + 2.81)}] [expr {$y_out + 0.21}]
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
# and moved sideways until it clears every other spine. The feedback blocks
# add their gate, strap and rail spines here, but never a plate, which each
# block joins inside its own cluster.
proc clear {net x y1 y2} {
    global taken quiet blocker
    foreach span $taken {
        lassign $span other xo ya yb
        set apart [expr {$net in $quiet || $other in $quiet ? 3.0 : 1.0}]
        if {abs($x - $xo) < $apart && $y1 < $yb + 0.5 && $y2 > $ya - 0.5} {
            set blocker $span
            return 0
        }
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
    if {![clear {*}$span]} {error "the $net spine at x = $x, y [lrange $span 2 3], meets $blocker"}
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
