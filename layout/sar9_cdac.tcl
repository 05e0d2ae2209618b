# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sar9_cdac.tcl
# Writes build/layout/sar9_cdac.gds and build/layout/sar9_cdacb.gds from the
# project's root.

# PLACEMENT
# Line of each unit, core rows from the south. Rows 9 to 15 are rows 1 to 7
# turned through 180 degrees and row 8 is symmetric, so every line's units sit
# symmetric about the array's centre, with line 1 on the centre unit. Small
# lines sit at the row ends, next to their collectors.
set south_rows {
    { 7  9 11 12 13 13 14 14 14 14 14 13 13 12 11 10  8}
    { 9 11 12 13 13 14 14 14 14 14 13 13 12 11 11 10  7}
    { 8 10 11 12 12 13 13 14 14 14 14 13 13 13 12 11  9}
    { 7 10 11 12 13 13 13 14 14 14 14 13 13 12 11 10  9}
    { 8 10 11 11 12 13 13 14 14 14 14 14 13 13 12 11  9}
    { 9 11 12 12 13 13 13 14 14 14 14 13 13 12 11 10  9}
    { 8 10 12 13 13 13 14 14 14 14 14 13 13 12 11 11  9}
}
set rows $south_rows
lappend rows {2 3 4 5 5 6 6 7 1 7 6 6 5 5 4 3 2}
for {set row 6} {$row >= 0} {incr row -1} {
    lappend rows [lreverse [lindex $south_rows $row]]
}
set lines {14 13 12 11 10 9 8 7 6 5 4 3 2 1}

# GRID
# Pitch 5.0 x 4.6 um keeps every plate 1.34 um from its neighbour's capm
# (capm.11). Core rows 1 to 15 and columns 1 to 17, the dummy ring around them.
# Units west of the centre column and on it go to the west collectors, the
# others to the east ones, and each line's two collectors meet in a bus south
# of the array.
set pitch_x 5.0
set pitch_y 4.6
set ring_cols 19
set ring_rows 17
set centre_col 9
set east [expr {($ring_cols - 1) * $pitch_x}]
set north [expr {($ring_rows - 1) * $pitch_y}]
set collector_pitch 1.0
set west_collector -1.0
set east_collector [expr {$east + 4.6}]
set mirror_x [expr {2 * ($east_collector + ([llength $lines] - 1) * $collector_pitch + 1.0)}]

proc collector {side line} {
    global lines collector_pitch west_collector east_collector
    set offset [expr {$collector_pitch * [lsearch $lines $line]}]
    if {$side eq "west"} {return [expr {$west_collector - $offset}]}
    return [expr {$east_collector + $offset}]
}

# Every rectangle goes through here, so the N array is the P array mirrored.
proc rect {side layer x1 y1 x2 y2} {
    global mirror_x
    if {$side eq "N"} {
        lassign [list [expr {$mirror_x - $x2}] [expr {$mirror_x - $x1}]] x1 x2
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {side layer x y name} {
    rect $side $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc via1_at {side x y} {
    rect $side via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect $side metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect $side metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# UNIT
# capm square of the given size from the south-west corner, met4 on its
# contact, met3 bottom plate with a tab on the east for the via2 to its line.
# The plate and tab are the 3 um unit's for every size, so the wiring above
# them is the same in both arrays.
proc draw_unit {name size} {
    load $name
    box 0um 0um ${size}um ${size}um
    paint mimcap
    box 0.2um 0.2um [expr {$size - 0.2}]um [expr {$size - 0.2}]um
    paint mimcc
    box -0.14um -0.14um 3.6um 3.14um
    paint metal3
}

proc unit {name side col row} {
    global pitch_x pitch_y mirror_x
    set x [expr {$col * $pitch_x}]
    set y [expr {$row * $pitch_y}]
    if {$side eq "N"} {
        getcell $name h child 0 0 parent [expr {$mirror_x - $x}]um ${y}um
    } else {
        getcell $name child 0 0 parent ${x}um ${y}um
    }
}

# ARRAY
proc draw_array {cell unit_name unit_size} {
    global rows lines pitch_x pitch_y ring_cols ring_rows centre_col east north collector_pitch mirror_x

    draw_unit $unit_name $unit_size
    load $cell

    foreach side {P N} top {TOPP TOPN} bottom {BP BN} {

        # DUMMY RING
        # Both plates of every dummy are tied by a via3 in its tab and go to VSS
        # on a met4 ring.
        for {set col 0} {$col < $ring_cols} {incr col} {
            for {set row 0} {$row < $ring_rows} {incr row} {
                if {$col > 0 && $col < $ring_cols - 1 && $row > 0 && $row < $ring_rows - 1} continue
                unit $unit_name $side $col $row
                set x [expr {$col * $pitch_x}]
                set y [expr {$row * $pitch_y}]
                rect $side via3 [expr {$x + 3.22}] [expr {$y + 1.34}] [expr {$x + 3.54}] [expr {$y + 1.66}]
                rect $side metal4 [expr {$x + 0.2}] [expr {$y + 1.2}] [expr {$x + 3.57}] [expr {$y + 1.8}]
            }
        }
        foreach y [list 0 $north] {
            rect $side metal4 0.2 [expr {$y + 1.2}] [expr {$east + 3.57}] [expr {$y + 1.8}]
        }
        foreach x [list 0 $east] {
            rect $side metal4 [expr {$x + 1.2}] 1.2 [expr {$x + 1.8}] [expr {$north + 1.8}]
        }

        # CORE AND BOTTOM-PLATE LINES
        # Each row carries its lines on met2 tracks under its own plates, so no
        # track runs under a top-plate link outside a plate. A track runs from its
        # collector to the farthest unit of its line on that side of the row.
        set reach [dict create]
        for {set row 1} {$row < $ring_rows - 1} {incr row} {
            set map [lindex $rows [expr {$row - 1}]]
            set used [lsort -integer -decreasing -unique $map]
            foreach line $used {
                set yc [expr {$row * $pitch_y + 0.10 + 0.35 * [lsearch $used $line]}]
                set ends [dict create]
                for {set col 1} {$col < $ring_cols - 1} {incr col} {
                    if {[lindex $map [expr {$col - 1}]] != $line} continue
                    set x [expr {$col * $pitch_x}]
                    rect $side via2 [expr {$x + 3.26}] [expr {$yc - 0.14}] [expr {$x + 3.54}] [expr {$yc + 0.14}]
                    rect $side metal2 [expr {$x + 3.215}] [expr {$yc - 0.14}] [expr {$x + 3.585}] [expr {$yc + 0.14}]
                    set end [expr {$col <= $centre_col ? "west" : "east"}]
                    if {$end eq "west" || ![dict exists $ends east]} {dict set ends $end [expr {$x + 3.4}]}
                }
                dict for {end x} $ends {
                    set collector [collector $end $line]
                    rect $side metal2 [expr {min($collector, $x) - 0.16}] [expr {$yc - 0.07}] [expr {max($collector, $x) + 0.185}] [expr {$yc + 0.07}]
                    via1_at $side $collector $yc
                    set key $end,$line
                    if {![dict exists $reach $key] || [dict get $reach $key] < $yc} {dict set reach $key $yc}
                }
            }
            for {set col 1} {$col < $ring_cols - 1} {incr col} {unit $unit_name $side $col $row}
        }

        # COLLECTORS AND SOUTH BUSES
        # Line 1, on the centre unit, has a west collector only.
        foreach line $lines {
            set bus [expr {-1.0 - $collector_pitch * [lsearch $lines $line]}]
            set span {}
            foreach end {west east} {
                if {![dict exists $reach $end,$line]} continue
                set x [collector $end $line]
                rect $side metal1 [expr {$x - 0.13}] [expr {$bus - 0.16}] [expr {$x + 0.13}] [expr {[dict get $reach $end,$line] + 0.16}]
                via1_at $side $x $bus
                lappend span $x
            }
            rect $side metal2 [expr {[lindex $span 0] - 0.16}] [expr {$bus - 0.07}] [expr {max([lindex $span end], $east / 2) + 0.16}] [expr {$bus + 0.07}]
            label_at $side metal2 [expr {$east / 2}] $bus "${bottom}\[$line\]"
        }

        # TOP PLATE
        # Each core column's contacts are joined by a narrow met4 link through
        # every row gap. A via4 in the gap over the last core row takes each
        # column to a met5 bar, and a met5 finger crosses the ring. The link
        # starts on the first row's contact edge, which moves with the unit.
        set bar [expr {($ring_rows - 2) * $pitch_y + 3.14}]
        set link_south [expr {$pitch_y + $unit_size - 0.2}]
        for {set col 1} {$col < $ring_cols - 1} {incr col} {
            set x [expr {$col * $pitch_x}]
            rect $side metal4 [expr {$x + 1.25}] $link_south [expr {$x + 1.75}] [expr {$north - 0.1}]
            rect $side via4 [expr {$x + 0.91}] [expr {$bar + 0.12}] [expr {$x + 2.09}] [expr {$bar + 1.30}]
        }
        rect $side metal5 [expr {$pitch_x + 0.79}] $bar [expr {($ring_cols - 2) * $pitch_x + 2.21}] [expr {$bar + 1.6}]
        set x [expr {$centre_col * $pitch_x}]
        rect $side metal5 [expr {$x + 0.7}] $bar [expr {$x + 2.3}] [expr {$north + 6.0}]
        label_at $side metal5 [expr {$x + 1.5}] [expr {$north + 5.5}] $top
    }

    # VSS
    # The two rings meet across the gap north of the collectors, where the
    # substrate is tied to VSS, so the plates' substrate capacitance does not end
    # on a floating node.
    set x [expr {$mirror_x / 2}]
    set y [expr {$north + 1.5}]
    rect P metal4 [expr {$east + 3.0}] [expr {$y - 0.3}] [expr {$mirror_x - $east - 3.0}] [expr {$y + 0.3}]
    rect P metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 3.0}]
    foreach {layer size} {psd 0.6 psc 0.17 locali 0.6 viali 0.17 metal1 0.6 via1 0.26 metal2 0.6 via2 0.28 metal3 0.6 via3 0.32 metal4 0.6} {
        rect P $layer [expr {$x - $size / 2}] [expr {$y + 3.0 - $size / 2}] [expr {$x + $size / 2}] [expr {$y + 3.0 + $size / 2}]
    }
    label_at P metal4 $x [expr {$y + 2.0}] VSS

    select top cell
    puts "$cell: [box size]"
    gds write build/layout/$cell.gds
}

# ARRAYS A AND B
# Array B's 2.95 um unit is about 3 % below array A's at tt, so the +6 and
# +9 dB steps sit under their nominal gains and keep room for the
# comparator's offset.
drc off
draw_array sar9_cdac sar9_cu 3.0
draw_array sar9_cdacb sar9_cub 2.95
quit -noprompt
