# Coordinates are Magic internal units of 5 nm.
snap internal

# PLAN
set leaf_files {
    netlist/precharge.spice
    netlist/col_mux.spice
    netlist/write_driver.spice
    netlist/sense_amp.spice
    netlist/dout_latch.spice
}
set top_file netlist/col_slice.spice
set out_dir build/layout

set column_pitch 1000       ;# 5 um, one array column
set slice_width 4000
set slot_pitch 92           ;# terminal stubs on metal2
set track_pitch 128         ;# metal3 tracks, 0.34 um wide
set trunk_pitch 128         ;# metal4 trunks, 0.34 um wide
set diff_gap 60

# Bitlines leave the top edge towards the array, a quarter and three
# quarters into each column.
set top_edge_nets {}
set pinned [dict create]
foreach column {0 1 2 3} {
    lappend top_edge_nets bl$column blb$column
    dict set pinned bl$column [expr {$column * $column_pitch + 250}]
    dict set pinned blb$column [expr {$column * $column_pitch + 750}]
}

# NETLIST
proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc read_subckts {path} {
    global ports elements port_names
    set current ""
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $words 0]] {
            .subckt {
                set current [string tolower [lindex $words 1]]
                set port_names($current) [lrange $words 2 end]
                set ports($current) [string tolower [lrange $words 2 end]]
                set elements($current) {}
            }
            .ends {set current ""}
            default {
                if {$current ne ""} {lappend elements($current) $words}
            }
        }
    }
}

proc flatten {cell prefix map} {
    global ports elements devices
    foreach words $elements($cell) {
        set name [string tolower [lindex $words 0]]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nodes [string tolower $word]
            }
        }
        set model [lindex $nodes end]
        set nets {}
        foreach node [lrange $nodes 0 end-1] {
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } else {
                lappend nets $prefix$node
            }
        }
        switch -glob -- $name {
            c* {
                # Wire-load estimates of the top level give way to the drawn wires.
                if {$prefix ne ""} {error "capacitor $prefix$name inside a block"}
            }
            x* {
                if {[info exists ports($model)]} {
                    set inner [dict create]
                    foreach port $ports($model) net $nets {dict set inner $port $net}
                    flatten $model $prefix$name/ $inner
                } elseif {[regexp {^sky130_fd_pr__([np])fet_01v8$} $model -> type]} {
                    lassign $nets drain gate source body
                    set well [expr {$type eq "p" ? "vpwr" : "vgnd"}]
                    if {$body ne $well} {error "$prefix$name has its body on $body"}
                    if {[dict exists $params m] || [dict exists $params nf]} {
                        error "$prefix$name: draw fingers as separate instances"
                    }
                    devices_add $prefix$name $type [dict get $params w] [dict get $params l] \
                        [list $drain $source $gate]
                } else {
                    error "$prefix$name: unknown model $model"
                }
            }
            default {error "$prefix$name: unexpected element"}
        }
    }
}

proc devices_add {name type w l nets} {
    global devices
    if {[dict exists $devices $name]} {error "$name twice"}
    dict set devices $name [dict create type $type w $w l $l nets $nets]
}

proc block_devices {prefix type} {
    global devices
    set names {}
    dict for {name device} $devices {
        if {[string match $prefix/* $name] && [dict get $device type] eq $type} {
            lappend names $name
        }
    }
    return $names
}

# CELLS
proc mag_rects {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rects [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc extent {rects layers} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach layer $layers {
        if {![dict exists $rects $layer]} continue
        foreach rect [dict get $rects $layer] {
            lassign $rect a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# One generated device per size, with a single gate contact at the bottom.
# The terminals are read back from the cell: mcon strips over the left and
# right diffusion, and the gate's mcon under the diffusion. Vias go at the
# lower end of each strip, next to the channel.
proc device_cell {type w l} {
    global cell_info out_dir
    set name [format "noodice_%sfet_w%s_l%s" $type \
        [string map {. p} [format %.3f $w]] [string map {. p} [format %.3f $l]]]
    if {[info exists cell_info($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}fet_01v8_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1]]
    sky130::sky130_fd_pr__${type}fet_01v8_draw $parameters
    select top cell
    set bbox [box values]
    save $out_dir/cells/$name
    set rects [mag_rects $out_dir/cells/$name.mag]
    set diff [extent $rects [list ${type}diff ${type}diffc ${type}mos]]
    set terminals [dict create]
    foreach contact [dict get $rects viali] {
        lassign $contact x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        if {$y2 <= [lindex $diff 1]} {
            dict set terminals gate $contact
        } elseif {$x < 0} {
            dict set terminals left [list $x [expr {$y1 + 26}]]
        } else {
            dict set terminals right [list $x [expr {$y1 + 26}]]
        }
    }
    foreach key {gate left right} {
        if {![dict exists $terminals $key]} {error "$name: no $key contact"}
    }
    set cell_info($name) [dict create bbox $bbox diff $diff terminals $terminals]
    return $name
}

# A well or substrate tap: licon, li, mcon.
proc tap_cell {type} {
    global cell_info out_dir
    set name noodice_tap_$type
    if {[info exists cell_info($name)]} {return $name}
    load $name -silent
    set diffusion [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $diffusion -41 -41 41 41
    rect locali -17 -33 17 33
    rect $contact -17 -17 17 17
    rect mcon -17 -17 17 17
    rect metal1 -23 -29 23 29
    select top cell
    set bbox [box values]
    save $out_dir/cells/$name
    set cell_info($name) [dict create bbox $bbox diff {-41 -41 41 41}]
    return $name
}

proc place {cell x y} {
    global cell_info
    lassign [dict get $cell_info($cell) bbox] x1 y1
    box values [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell $cell
}

# PLACEMENT
# A row is a list of items: a device name, "tap", "dummy NAME" (a copy of
# NAME's size with every terminal on VGND), or "at X" to start no further
# left than X. Terminals sit at least slot_pitch apart so that each one gets a
# metal2 stub of its own into the channel under the row.
proc row_layout {type items} {
    global devices cell_info slot_pitch diff_gap flipped
    set placed {}
    set last_slot -1000000
    set last_diff -1000000
    set floor 60
    foreach item $items {
        switch -- [lindex $item 0] {
            at {
                set floor [lindex $item 1]
                continue
            }
            tap {
                set cell [tap_cell [expr {$type eq "p" ? "n" : "p"}]]
                set net [expr {$type eq "p" ? "vpwr" : "vgnd"}]
                set x [expr {max($floor + 41, $last_slot + $slot_pitch, $last_diff + $diff_gap + 41)}]
                lappend placed [dict create cell $cell x $x kind tap \
                    slots [list [list $x 0 $net]]]
                set last_slot $x
                set last_diff [expr {$x + 41}]
                continue
            }
            dummy {
                set name [lindex $item 1]
                set nets {vgnd vgnd vgnd}
            }
            default {
                set name $item
                set nets [dict get $devices $name nets]
                if {[dict exists $flipped $name]} {
                    lassign $nets drain source gate
                    set nets [list $source $drain $gate]
                }
            }
        }
        set device [dict get $devices $name]
        if {[dict get $device type] ne $type} {error "$name in a row of the other type"}
        set cell [device_cell $type [dict get $device w] [dict get $device l]]
        set info $cell_info($cell)
        lassign [dict get $info terminals left] left_x left_y
        lassign [dict get $info terminals right] right_x right_y
        lassign [dict get $info diff] diff_x1 - diff_x2
        set gate_x [expr {$right_x + $slot_pitch}]
        set x [expr {max($floor - $diff_x1, $last_slot + $slot_pitch - $left_x, \
            $last_diff + $diff_gap - $diff_x1)}]
        lassign $nets drain source gate
        lappend placed [dict create cell $cell x $x kind device name $item slots [list \
            [list [expr {$x + $left_x}] $left_y $drain] \
            [list [expr {$x + $right_x}] $right_y $source] \
            [list [expr {$x + $gate_x}] gate $gate]]]
        set last_slot [expr {$x + $gate_x}]
        set last_diff [expr {$x + $diff_x2}]
    }
    return $placed
}

# Fills rows of one type in order, each to about 92% of the slice width, so
# that the placement search has room to swap.
proc pack_rows {type first names} {
    global slice_width cell_info
    set rows {}
    set items [concat tap $first]
    foreach name $names {
        set right 0
        foreach item [row_layout $type [concat $items [list $name tap]]] {
            set right [expr {max($right, [dict get $item x] + [lindex [dict get $cell_info([dict get $item cell]) bbox] 2])}]
        }
        if {$right > 0.92 * $slice_width && [llength $items] > 1} {
            lappend rows [concat $items tap]
            set items [list tap $name]
        } else {
            lappend items $name
        }
    }
    lappend rows [concat $items tap]
    return $rows
}

# Estimated wire of a net: its span in each row, reaching to the median of
# all its terminals when it has more than one row, and 7 um per row between.
proc net_cost {net} {
    global net_rows position
    if {![dict exists $net_rows $net]} {return 0}
    set all {}
    dict for {row xs} [dict get $net_rows $net] {lappend all {*}$xs}
    set all [lsort -integer $all]
    set middle [lindex $all [expr {[llength $all] / 2}]]
    set rows [dict keys [dict get $net_rows $net]]
    set heights [lmap row $rows {set position($row)}]
    set cost [expr {1400 * ([tcl::mathfunc::max {*}$heights] - [tcl::mathfunc::min {*}$heights])}]
    dict for {row xs} [dict get $net_rows $net] {
        if {[llength $rows] > 1} {lappend xs $middle}
        set cost [expr {$cost + [tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    return $cost
}

proc layout_row {row} {
    global row_type row_items row_placed cell_info slice_width
    set row_placed($row) [row_layout $row_type($row) $row_items($row)]
    set right 0
    foreach item $row_placed($row) {
        set right [expr {max($right, [dict get $item x] + [lindex [dict get $cell_info([dict get $item cell]) bbox] 2])}]
    }
    return [expr {$right <= $slice_width - 60}]
}

# Brings net_rows up to date with a row, and returns the nets it touched.
proc apply_row {row} {
    global row_placed row_nets net_rows
    set nets [dict create]
    foreach item $row_placed($row) {
        foreach slot [dict get $item slots] {
            dict lappend nets [lindex $slot 2] [lindex $slot 0]
        }
    }
    set touched [lsort -unique [concat [dict keys $row_nets($row)] [dict keys $nets]]]
    foreach net $touched {
        if {[dict exists $nets $net]} {
            dict set net_rows $net $row [dict get $nets $net]
        } elseif {[dict exists $net_rows $net $row]} {
            dict unset net_rows $net $row
        }
    }
    set row_nets($row) $nets
    return $touched
}

# Lays out rows after a change and returns the change in estimated wire;
# a row that no longer fits counts as a large loss.
proc try_rows {rows} {
    global net_cost_of
    set fits 1
    set touched {}
    foreach row $rows {
        if {![layout_row $row]} {set fits 0}
        lappend touched {*}[apply_row $row]
    }
    set delta 0
    foreach net [lsort -unique $touched] {
        set cost [net_cost $net]
        set delta [expr {$delta + $cost - [dict get $net_cost_of $net]}]
        dict set net_cost_of $net $cost
    }
    return [expr {$fits ? $delta : 1000000000}]
}

# Trunks already on a metal4 slot over the same channels
proc slot_overlaps {slot first last} {
    global taken
    set count 0
    if {[dict exists $taken $slot]} {
        foreach span [dict get $taken $slot] {
            if {[lindex $span 0] <= $last && $first <= [lindex $span 1]} {incr count}
        }
    }
    return $count
}

proc swap_positions {first second} {
    global position row_nets net_cost_of
    set held $position($first)
    set position($first) $position($second)
    set position($second) $held
    set delta 0
    foreach net [lsort -unique [concat [dict keys $row_nets($first)] [dict keys $row_nets($second)]]] {
        set cost [net_cost $net]
        set delta [expr {$delta + $cost - [dict get $net_cost_of $net]}]
        dict set net_cost_of $net $cost
    }
    return $delta
}

proc swap_items {first i second j} {
    global row_items
    set a [lindex $row_items($first) $i]
    set b [lindex $row_items($second) $j]
    lset row_items($first) $i $b
    lset row_items($second) $j $a
    return [try_rows [lsort -unique [list $first $second]]]
}

if {[catch {

# ROWS
read_subckts $top_file
foreach file $leaf_files {read_subckts $file}
set devices [dict create]
set top_map [dict create]
foreach port $ports(col_slice) {dict set top_map $port $port}
flatten col_slice "" $top_map

file mkdir $out_dir/cells
addpath $out_dir/cells
set flipped [dict create]
set rows {}

# Precharge, one column per array column
set items {}
foreach column {0 1 2 3} {
    lappend items [list at [expr {$column * $column_pitch + 60}]] tap \
        xprecharge$column/xp1 xprecharge$column/xp3 xprecharge$column/xp2
}
lappend rows [list p fixed $items]

# Mux pass gates, one pair per array column
foreach type {p n} {
    set items {}
    foreach column {0 1 2 3} {
        lappend items [list at [expr {$column * $column_pitch + 60}]]
        if {$column == 0} {lappend items tap}
        lappend items xmux/x${type}t$column xmux/x${type}c$column
    }
    lappend rows [list $type fixed [lappend items tap]]
}

# Mux decode
foreach type {n p} {
    set items [list tap xmux/x${type}s]
    foreach column {0 1 2 3} {
        foreach device {a b i} {lappend items xmux/x$type$device$column}
    }
    lappend rows [list $type free [lappend items tap]]
}

# Write driver and sense amplifier
lappend rows [list p free {tap xwrite/xp1 xsense/xpd1 xsense/xpd2 xsense/xpd3
    xsense/xpr1 xsense/xpr2 xsense/xpr3 xsense/xpr4 xsense/xpe1 xsense/xpe2 tap}]
lappend rows [list n free {tap xwrite/xn1 xwrite/xn2 xwrite/xn3 xwrite/xn4 xwrite/xn5
    xsense/xnt xsense/xnm1 xsense/xnm2 xsense/xno1 xsense/xno2 tap}]

# Input pair in ABBA BAAB, one dummy at each end
set fingers [lsort -dictionary [dict keys [dict filter $devices key xsense/xin*]]]
if {[llength $fingers] != 8} {error "expected eight input fingers"}
lappend rows [list n fixed [concat tap [list [list dummy [lindex $fingers 0]]] $fingers \
    [list [list dummy [lindex $fingers end]]] tap]]

# Latch pair and DOUT latch, shared rows
foreach type {n p} seed {{xsense/xnl1 xsense/xnl2} {xsense/xpl1 xsense/xpl2 xsense/xpm1 xsense/xpm2 xsense/xpo1 xsense/xpo2}} {
    foreach items [pack_rows $type $seed [block_devices xlatch $type]] {
        lappend rows [list $type free $items]
    }
}

# Every device placed once
set used {}
foreach row $rows {
    foreach item [lindex $row 2] {
        if {[dict exists $devices $item]} {lappend used $item}
    }
}
if {[llength $used] != [dict size $devices] || [llength [lsort -unique $used]] != [llength $used]} {
    error "rows hold [llength $used] devices, netlist [dict size $devices]"
}

set row_count [llength $rows]
set net_rows [dict create]
set net_cost_of [dict create]
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] row_type($row) row_order($row) row_items($row)
    set position($row) $row
    set row_nets($row) [dict create]
    layout_row $row
    apply_row $row
}
dict for {net -} $net_rows {dict set net_cost_of $net [net_cost $net]}

# PLACEMENT SEARCH
# Greedy swaps within and between the free rows of each type, and flips of
# drain and source, while the estimated wire gets shorter.
set free_rows {}
for {set row 0} {$row < $row_count} {incr row} {
    if {$row_order($row) eq "free"} {lappend free_rows $row}
}
for {set pass 0} {$pass < 6} {incr pass} {
    set gain 0
    foreach row $free_rows {
        foreach name [lrange $row_items($row) 1 end-1] {
            if {[dict exists $flipped $name]} {dict unset flipped $name} else {dict set flipped $name 1}
            set delta [try_rows [list $row]]
            if {$delta < 0} {
                set gain [expr {$gain - $delta}]
            } else {
                if {[dict exists $flipped $name]} {dict unset flipped $name} else {dict set flipped $name 1}
                try_rows [list $row]
            }
        }
    }
    foreach first $free_rows {
        foreach second $free_rows {
            if {$second < $first || $row_type($first) ne $row_type($second)} continue
            set count_first [expr {[llength $row_items($first)] - 1}]
            set count_second [expr {[llength $row_items($second)] - 1}]
            for {set i 1} {$i < $count_first} {incr i} {
                for {set j 1} {$j < $count_second} {incr j} {
                    if {$first == $second && $j <= $i} continue
                    set delta [swap_items $first $i $second $j]
                    if {$delta < 0} {
                        set gain [expr {$gain - $delta}]
                    } else {
                        swap_items $first $i $second $j
                    }
                }
            }
        }
    }
    # Row order below the precharge and pass-gate rows
    for {set first 3} {$first < $row_count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $row_count} {incr second} {
            set delta [swap_positions $first $second]
            if {$delta < 0} {
                set gain [expr {$gain - $delta}]
            } else {
                swap_positions $first $second
            }
        }
    }
    puts "placement pass $pass: [expr {$gain / 200.0}] um shorter"
    if {$gain == 0} break
}

set placed_rows {}
foreach row [lsort -command {apply {{a b} {
        global position
        expr {$position($a) - $position($b)}}}} [array names position]] {
    lappend placed_rows [list $row_type($row) $row_placed($row)]
}

# CHANNEL NETS
# Each row routes down into the channel below it: metal2 stubs, one metal3
# track per net, and metal4 trunks between channels.
set channel_nets {}
set net_channels [dict create]
set net_xs [dict create]
for {set row 0} {$row < $row_count} {incr row} {
    set nets [dict create]
    foreach item [lindex $placed_rows $row 1] {
        foreach slot [dict get $item slots] {
            lassign $slot x - net
            dict lappend nets $net $x
            dict lappend net_xs $net $x
            if {![dict exists $net_channels $net] || [lindex [dict get $net_channels $net] end] != $row} {
                dict lappend net_channels $net $row
            }
        }
    }
    lappend channel_nets $nets
}

set trunk_x [dict create]
set trunk_span [dict create]
dict for {net channels} $net_channels {
    set first [lindex $channels 0]
    if {[lsearch $top_edge_nets $net] >= 0} {set first -1}
    if {$first != [lindex $channels end]} {
        dict set trunk_span $net [list $first [lindex $channels end]]
    }
}

# Longest trunks first, each near its pins. A trunk beside another one over
# the same rows costs as much as 4 um of extra track, to keep long parallel
# metal4 apart.
set slot_count [expr {($slice_width - 2 * 40) / $trunk_pitch + 1}]
set taken [dict create]
dict for {net x} $pinned {
    set span [dict get $trunk_span $net]
    for {set slot 0} {$slot < $slot_count} {incr slot} {
        if {abs(40 + $slot * $trunk_pitch - $x) < $trunk_pitch} {dict lappend taken $slot $span}
    }
    dict set trunk_x $net $x
    dict unset trunk_span $net
}
set order [lsort -integer -decreasing -index 1 [lmap {net span} $trunk_span {
    list $net [expr {[lindex $span 1] - [lindex $span 0]}]}]]
foreach entry $order {
    set net [lindex $entry 0]
    lassign [dict get $trunk_span $net] first last
    set xs [lsort -integer [dict get $net_xs $net]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set best -1
    for {set slot 0} {$slot < $slot_count} {incr slot} {
        if {[slot_overlaps $slot $first $last]} continue
        set x [expr {40 + $slot * $trunk_pitch}]
        set cost [expr {abs($x - $want) + 800 * ([slot_overlaps [expr {$slot - 1}] $first $last] \
            + [slot_overlaps [expr {$slot + 1}] $first $last])}]
        if {$best < 0 || $cost < $best_cost} {
            set best $slot
            set best_x $x
            set best_cost $cost
        }
    }
    if {$best < 0} {error "no metal4 slot left for $net"}
    dict lappend taken $best [list $first $last]
    dict set trunk_x $net $best_x
}

# Left-edge track assignment
set channel_tracks {}
for {set row 0} {$row < $row_count} {incr row} {
    set intervals {}
    dict for {net xs} [lindex $channel_nets $row] {
        if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
        set xs [lsort -integer $xs]
        set left [expr {[lindex $xs 0] - 38}]
        set right [expr {max([lindex $xs end] + 38, $left + 144)}]
        lappend intervals [list $net $left $right]
    }
    set ends {}
    set tracks [dict create]
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 60 > $left} {incr track}
        if {$track == [llength $ends]} {lappend ends $right} else {lset ends $track $right}
        dict set tracks $net [list $track $left $right]
    }

    # Tracks with the most stubs go nearest the row
    set weights [lrepeat [llength $ends] 0]
    dict for {net track} $tracks {
        set index [lindex $track 0]
        lset weights $index [expr {[lindex $weights $index] + [llength [dict get [lindex $channel_nets $row] $net]]}]
    }
    set ranking [lsort -integer -decreasing -indices $weights]
    dict for {net track} $tracks {
        dict set tracks $net [lreplace $track 0 0 [lsearch -exact $ranking [lindex $track 0]]]
    }
    lappend channel_tracks [list [llength $ends] $tracks]
}

# DRAWING
load col_slice -silent
set stub_tops [dict create]
set trunk_ys [dict create]
set net_track [dict create]

set y 0
set row_bottoms {}
set row_tops {}
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $placed_rows $row] type items
    set height 0
    foreach item $items {
        lassign [dict get $cell_info([dict get $item cell]) bbox] - y1 - y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set top $y
    set bottom [expr {$top - $height}]
    lappend row_tops $top
    lappend row_bottoms $bottom
    set x_min 1000000
    set x_max -1000000
    foreach item $items {
        set cell [dict get $item cell]
        set info $cell_info($cell)
        lassign [dict get $info bbox] x1 y1 x2 y2
        set origin_y [expr {[dict get $item kind] eq "tap" ? $bottom + 80 : $bottom - $y1}]
        set origin_x [dict get $item x]
        place $cell $origin_x $origin_y
        set x_min [expr {min($x_min, $origin_x + $x1)}]
        set x_max [expr {max($x_max, $origin_x + $x2)}]
        if {[dict get $item kind] eq "device"} {
            lassign [dict get $info terminals gate] gate_x1 - - gate_y2
            set gate_top [expr {$origin_y + $gate_y2 + 6}]
        }
        foreach slot [dict get $item slots] {
            lassign $slot x slot_y net
            if {$slot_y eq "gate"} {
                # Gate contact carried sideways on metal1 to its own slot
                set via_y [expr {$gate_top - 26}]
                rect metal1 [expr {$origin_x + $gate_x1 - 12}] [expr {$gate_top - 52}] [expr {$x + 32}] $gate_top
                rect metal2 [expr {$x - 26}] [expr {$via_y - 32}] [expr {$x + 26}] [expr {$via_y + 32}]
            } else {
                set via_y [expr {$origin_y + $slot_y}]
                rect metal1 [expr {$x - 26}] [expr {$via_y - 32}] [expr {$x + 26}] [expr {$via_y + 32}]
                rect metal2 [expr {$x - 26}] [expr {$via_y - 32}] [expr {$x + 26}] [expr {$via_y + 32}]
            }
            rect via1 [expr {$x - 26}] [expr {$via_y - 26}] [expr {$x + 26}] [expr {$via_y + 26}]
            dict lappend stub_tops $row:$net [list $x $via_y]
        }
    }
    if {$x_max > $slice_width - 60} {error "row $row reaches [expr {$x_max / 200.0}] um"}

    # Channel
    lassign [lindex $channel_tracks $row] track_count tracks
    set first_track [expr {$bottom - 94}]
    dict for {net track} $tracks {
        lassign $track index left right
        set track_y [expr {$first_track - $index * $track_pitch}]
        rect metal3 $left [expr {$track_y - 34}] $right [expr {$track_y + 34}]
        foreach stub [dict get $stub_tops $row:$net] {
            lassign $stub x via_y
            rect metal2 [expr {$x - 14}] $track_y [expr {$x + 14}] $via_y
            rect metal2 [expr {$x - 28}] [expr {$track_y - 37}] [expr {$x + 28}] [expr {$track_y + 37}]
            rect via2 [expr {$x - 28}] [expr {$track_y - 28}] [expr {$x + 28}] [expr {$track_y + 28}]
        }
        if {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            rect via3 [expr {$x - 32}] [expr {$track_y - 32}] [expr {$x + 32}] [expr {$track_y + 32}]
            dict lappend trunk_ys $net $track_y
        }
        dict set net_track $net [list $left $track_y]
    }
    set y [expr {$first_track - ($track_count - 1) * $track_pitch - 34 - 60}]
}
set slice_bottom $y
set slice_top [expr {[lindex $row_tops 0] + 100}]

# Wells, joined across the channel where two PMOS rows meet
for {set row 0} {$row < $row_count} {incr row} {
    if {[lindex $placed_rows $row 0] ne "p"} continue
    set x1 1000000
    set x2 -1000000
    foreach item [lindex $placed_rows $row 1] {
        set info $cell_info([dict get $item cell])
        lassign [dict get $info bbox] b1 - b2
        set x1 [expr {min($x1, [dict get $item x] + $b1 - 40)}]
        set x2 [expr {max($x2, [dict get $item x] + $b2 + 40)}]
    }
    set y1 [expr {[lindex $row_bottoms $row] - 10}]
    set y2 [expr {[lindex $row_tops $row] + 10}]
    if {$row + 1 < $row_count && [lindex $placed_rows [expr {$row + 1}] 0] eq "p"} {
        set y1 [lindex $row_tops [expr {$row + 1}]]
    }
    rect nwell $x1 $y1 $x2 $y2
}

# Trunks
dict for {net x} $trunk_x {
    set ys [lsort -integer [dict get $trunk_ys $net]]
    set y2 [expr {[lindex $ys end] + 34}]
    if {[lsearch $top_edge_nets $net] >= 0} {set y2 $slice_top}
    rect metal4 [expr {$x - 34}] [expr {[lindex $ys 0] - 34}] [expr {$x + 34}] $y2
}

# PORTS
foreach port $ports(col_slice) name $port_names(col_slice) {
    if {[dict exists $trunk_x $port]} {
        set x [dict get $trunk_x $port]
        set ys [lsort -integer [dict get $trunk_ys $port]]
        set y [expr {[lsearch $top_edge_nets $port] >= 0 ? $slice_top - 34 : [lindex $ys end]}]
        box values [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
        label $name c metal4
    } else {
        lassign [dict get $net_track $port] left track_y
        box values $left [expr {$track_y - 34}] [expr {$left + 68}] [expr {$track_y + 34}]
        label $name c metal3
    }
    port make
}

# OUTPUT
select top cell
gds write $out_dir/col_slice.gds
set width [expr {$slice_width / 200.0}]
set height [expr {($slice_top - $slice_bottom) / 200.0}]
puts "col_slice: [dict size $devices] devices, $row_count rows, $width x $height um"

# LVS netlist: the slice without its wire-load estimates
set handle [open $out_dir/col_slice_lvs.spice w]
puts $handle "* col_slice as drawn by layout/col_slice.tcl, without the wire-load estimates"
foreach file $leaf_files {
    set source [open $file]
    puts $handle [string trimright [read $source]]
    close $source
    puts $handle ""
}
puts $handle ".subckt col_slice $port_names(col_slice)"
foreach words $elements(col_slice) {
    if {![string match -nocase c* [lindex $words 0]]} {puts $handle [join $words]}
}
puts $handle ".ends col_slice"
close $handle

} message]} {
    puts stderr "col_slice.tcl: $message"
    exit 1
}
quit -noprompt
