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
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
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
# A row is a list of items: a device name, "tap", or "at X" to start no
# further left than X. Terminals sit at least slot_pitch apart so that each one gets a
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

# SENSE BLOCK
# The sense amplifier and the DOUT latch are placed by hand in short rows
# under the channel-routed part. Over each row, metal2 tracks run inside the
# diffusion (slots) and along the gate contacts. Metal3 verticals join them,
# and the nets that leave the block rise on metal4 trunks.

# One generated device with its gate contact on one side. Strips are the
# metal1 over each diffusion contact.
proc block_cell {type w l side} {
    global cell_info out_dir
    set name [format "noodice_%sfet_w%s_l%s_%s" $type \
        [string map {. p} [format %.3f $w]] [string map {. p} [format %.3f $l]] $side]
    if {[info exists cell_info($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set top [expr {$side eq "top"}]
    set parameters [dict merge [sky130::sky130_fd_pr__${type}fet_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}] full_metal 1]]
    sky130::sky130_fd_pr__${type}fet_01v8_draw $parameters
    select top cell
    set bbox [box values]
    save $out_dir/cells/$name
    set rects [mag_rects $out_dir/cells/$name.mag]
    set diff [extent $rects [list ${type}diff ${type}diffc ${type}mos]]
    lassign $diff - diff_y1 - diff_y2
    set strips {}
    set pads {}
    foreach contact [dict get $rects viali] {
        lassign $contact x1 y1 x2 y2
        if {$y2 <= $diff_y1} {
            lappend pads [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}] bottom]
        } elseif {$y1 >= $diff_y2} {
            lappend pads [list [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}] top]
        } else {
            lappend strips [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 12}] [expr {$y2 + 12}]]
        }
    }
    set cell_info($name) [dict create bbox $bbox diff $diff \
        strips [lsort -integer -index 0 $strips] pads [lsort -integer -index 0 $pads]]
    return $name
}

# Lays out one row from left to right, y from the diffusion's bottom edge.
# Items:
#   dev NAME SIDE FLIP        FLIP puts the drain on the right
#   dummy NAME NET OUTER      a copy of NAME with every terminal on NET
#   abut                      the next item shares the last strip
#   gap N                     N more of free space
#   tap
# SIDE "input" puts the gate on top for DL and at the bottom otherwise.
proc block_row_layout {type items} {
    global devices cell_info block_placed
    set placed {}
    set right_diff ""
    set right_strip ""
    set abut 0
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "abut"} {
            set abut 1
            continue
        }
        if {$kind eq "gap"} {
            set right_diff [expr {($right_diff eq "" ? -60 : $right_diff) + [lindex $item 1]}]
            set right_strip ""
            continue
        }
        if {$kind eq "tap"} {
            # The strip stands for the whole tap, its metal for the middle
            set cell [tap_cell [expr {$type eq "p" ? "n" : "p"}]]
            set net [expr {$type eq "p" ? "vpwr" : "vgnd"}]
            set x [expr {$right_diff eq "" ? 0 : $right_diff + 60 + 41}]
            lappend placed [dict create cell $cell x $x y 41 height 82 left [expr {$x - 41}] \
                right [expr {$x + 41}] strips [list [list $x 0 82 $net]] pads {} dummy ""]
            set right_diff [expr {$x + 41}]
            set right_strip ""
            continue
        }
        set name [lindex $item 1]
        set device [dict get $devices $name]
        if {[dict get $device type] ne $type} {error "$name in a block row of the other type"}
        lassign [dict get $device nets] drain source gate
        set dummy ""
        switch -- $kind {
            dev {
                lassign [lrange $item 2 end] side flip
                set nets [expr {$flip ? [list $source $drain] : [list $drain $source]}]
                set pad_net $gate
            }
            dummy {
                lassign [lrange $item 2 end] net dummy
                set side bottom
                set nets [list $net $net]
                set pad_net $net
                set gate $net
            }
            default {error "unknown block item $item"}
        }
        if {$side eq "input"} {set side [expr {$gate eq "dl" ? "top" : "bottom"}]}
        set cell [block_cell $type [dict get $device w] [dict get $device l] $side]
        set info $cell_info($cell)
        lassign [dict get $info diff] diff_x1 diff_y1 diff_x2 diff_y2
        set strips [dict get $info strips]
        if {$abut} {
            lassign $right_strip shared_x shared_net
            if {$shared_net ne [lindex $nets 0]} {error "$name: abuts $shared_net with [lindex $nets 0]"}
            set x [expr {$shared_x - [lindex $strips 0 0]}]
        } elseif {$right_diff eq ""} {
            set x [expr {-$diff_x1}]
        } else {
            set x [expr {$right_diff + 60 - $diff_x1}]
        }
        set abut 0
        set y [expr {-$diff_y1}]
        set row_strips {}
        foreach strip $strips net $nets {
            lassign $strip sx sy1 sy2
            lappend row_strips [list [expr {$x + $sx}] [expr {$sy1 + $y}] [expr {$sy2 + $y}] $net]
        }
        set row_pads {}
        foreach pad [dict get $info pads] {
            lassign $pad px1 py1 px2 py2 pad_side
            lappend row_pads [list [expr {$x + $px1}] [expr {$py1 + $y}] [expr {$x + $px2}] [expr {$py2 + $y}] $pad_side $pad_net]
        }
        lappend placed [dict create cell $cell x $x y $y height [expr {$diff_y2 - $diff_y1}] \
            left [expr {$x + $diff_x1}] right [expr {$x + $diff_x2}] \
            strips $row_strips pads $row_pads dummy $dummy]
        if {$kind ne "dummy"} {
            if {[dict exists $block_placed $name]} {error "$name twice in the block"}
            dict set block_placed $name 1
        }
        set right_diff [expr {$x + $diff_x2}]
        set right_strip [list [expr {$x + [lindex $strips end 0]}] [lindex $nets end]]
    }
    return $placed
}

proc intervals_clear {left right intervals} {
    foreach interval $intervals {
        lassign $interval other_left other_right
        if {$left < $other_right + 28 && $other_left < $right + 28} {return 0}
    }
    return 1
}

# Via pads on neighbouring slots clash unless apart in x
proc pads_clear {mine others} {
    foreach pad $mine {
        lassign $pad x half
        foreach other $others {
            lassign $other other_x other_half
            if {abs($x - $other_x) < $half + $other_half + 28} {return 0}
        }
    }
    return 1
}

# Lines that hold one track across a whole row: the gate contact lines, and
# the lowest slot where a net has a strip too short for a second one. On each,
# a net's span, reaching its vertical, must stay clear of the other nets.
proc block_lines {segments} {
    global block
    set low [dict create]
    dict for {net list} $segments {
        foreach segment $list {
            lassign $segment r kind x y1 y2
            if {$kind eq "slot" && $y2 - $y1 < 148 && ![dict get $block rows $r reach]} {
                dict set low $r:$net 1
            }
        }
    }
    set lines [dict create]
    dict for {net list} $segments {
        foreach segment $list {
            lassign $segment r kind x
            if {$kind eq "slot" && ![dict exists $low $r:$net]} continue
            dict lappend lines $r:$kind $net $x
        }
    }
    return $lines
}

proc lines_clear {lines verticals net x} {
    dict for {key pairs} $lines {
        set spans [dict create]
        foreach {owner px} $pairs {dict lappend spans $owner $px}
        if {![dict exists $spans $net]} continue
        set xs [lsort -integer [dict get $spans $net]]
        set left [expr {min([lindex $xs 0] - 26, $x - 37)}]
        set right [expr {max([lindex $xs end] + 26, $x + 37)}]
        dict for {other other_xs} $spans {
            if {$other eq $net} continue
            set other_xs [lsort -integer $other_xs]
            set other_left [expr {[lindex $other_xs 0] - 26}]
            set other_right [expr {[lindex $other_xs end] + 26}]
            if {[dict exists $verticals $other]} {
                set other_x [lindex [dict get $verticals $other] 0]
                set other_left [expr {min($other_left, $other_x - 37)}]
                set other_right [expr {max($other_right, $other_x + 37)}]
            }
            if {![intervals_clear $left $right [list [list $other_left $other_right]]]} {return 0}
        }
    }
    return 1
}

# The net that mirrors a net about the block's centre line, or itself
proc mirror_net {net} {
    set prefix [string range $net 0 [string last / $net]]
    set leaf [string range $net [string length $prefix] end]
    foreach {a b} {set_n reset_n dl dlb} {
        if {$leaf eq $a} {return $prefix$b}
        if {$leaf eq $b} {return $prefix$a}
    }
    if {[regexp {^(.*)_([ab])$} $leaf -> stem side]} {
        return ${prefix}${stem}_[expr {$side eq "a" ? "b" : "a"}]
    }
    return $net
}

proc vertical_fits {net x low high verticals lines} {
    global block_pins
    dict for {other vertical} $verticals {
        lassign $vertical other_x other_low other_high

        # The data-line trunks keep two free tracks to any other signal
        # pin's, whose nets switch while the split is still small. SAE's
        # keeps one.
        set apart 128
        if {$net in $block_pins && $other in $block_pins && "vpwr" ni [list $net $other]
                && "vgnd" ni [list $net $other]} {
            if {($net in {dl dlb}) != ($other in {dl dlb})} {
                set apart 384
            } elseif {$net eq "sae" || $other eq "sae"} {
                set apart 256
            }
        }
        if {$low <= $other_high && $other_low <= $high && abs($x - $other_x) < $apart} {return 0}
    }
    return [lines_clear $lines $verticals $net $x]
}

# Depth first, each entry's candidates in order of preference. An entry is a
# net, or a net and its mirror image at -x.
proc place_verticals {order index verticals lines steps_name} {
    upvar $steps_name steps
    if {$index == [llength $order]} {return $verticals}
    lassign [lindex $order $index] nets low high - candidates
    foreach x $candidates {
        if {[incr steps] > 200000} {return ""}
        set trial $verticals
        set ok 1
        set sign 1
        foreach net $nets {
            set at [expr {$sign * $x}]
            set sign -1
            if {![vertical_fits $net $at $low $high $trial $lines]} {
                set ok 0
                break
            }
            dict set trial $net [list $at $low $high]
        }
        if {!$ok} continue
        set result [place_verticals $order [expr {$index + 1}] $trial $lines steps]
        if {$result ne ""} {return $result}
    }
    return ""
}

# Stacks the rows, picks a metal3 vertical for every net that has more than
# one track or leaves the block, and assigns the slot tracks. Pins stay on
# the metal4 trunk grid between low_x and high_x, and clear of the x
# positions in forbidden. A row is {type items options}, with options
#   dense 1        three slots in 1 um, via pads laid along the tracks
#   rail SIDE      the supply strips on the gate line of that side
#   reach N        N more slots over the row, the strips grown up to them
proc block_route {rows pins forbidden grid low_x high_x} {
    global block
    set count [llength $rows]
    set previous_type ""
    set previous_top 0
    set previous_top_pads 0
    set segments [dict create]
    set net_rows [dict create]
    for {set r 0} {$r < $count} {incr r} {
        lassign [lindex $rows $r] type items options
        set placed [block_row_layout $type $items]
        set rail [expr {[dict exists $options rail] ? [dict get $options rail] : ""}]
        set reach [expr {[dict exists $options reach] ? [dict get $options reach] : 0}]
        set left 1000000
        set right -1000000
        set height 0
        foreach item $placed {
            set left [expr {min($left, [dict get $item left])}]
            set right [expr {max($right, [dict get $item right])}]
            set height [expr {max($height, [dict get $item height])}]
        }
        set has_bottom [expr {$rail eq "bottom"}]
        set has_top [expr {$rail eq "top" || $reach > 0}]
        foreach item $placed {
            foreach pad [dict get $item pads] {
                if {[lindex $pad 4] eq "bottom"} {set has_bottom 1}
                if {[lindex $pad 4] eq "top"} {
                    if {$reach} {error "block row $r: a gate on top under slots"}
                    set has_top 1
                }
            }
        }
        set shift [expr {-($left + $right) / 2}]
        if {$r == 0} {
            set bottom [expr {40 + ($has_bottom ? 96 : 0)}]
        } else {
            set gap [expr {64 + ($previous_top_pads ? 96 : 0) + ($has_bottom ? 96 : 0)}]
            if {$type ne $previous_type} {set gap [expr {max($gap, 124)}]}
            set bottom [expr {$previous_top + $gap}]
        }
        set previous_top [expr {$bottom + $height + 84 * $reach}]
        set previous_type $type
        set previous_top_pads $has_top
        dict set block rows $r [dict create type $type bottom $bottom height $height \
            dense [dict exists $options dense] rail $rail reach $reach \
            left [expr {$left + $shift}] right [expr {$right + $shift}] shift $shift items $placed]

        # Terminals
        set seen {}
        set bottom_line 1000000
        set top_line -1000000
        foreach item $placed {
            foreach strip [dict get $item strips] {
                lassign $strip x y1 y2 net
                set x [expr {$x + $shift}]
                if {$x in $seen} continue
                lappend seen $x
                if {$rail ne "" && $net in {vpwr vgnd}} {
                    if {$rail eq "bottom"} {
                        set bottom_line [expr {min($bottom_line, -64)}]
                    } else {
                        set top_line [expr {max($top_line, $height + 64)}]
                    }
                    dict lappend segments $net [list $r $rail $x]
                } else {
                    dict lappend segments $net [list $r slot $x $y1 $y2]
                }
                dict set net_rows $net $r 1
            }
            if {[dict get $item dummy] ne ""} continue
            foreach pad [dict get $item pads] {
                lassign $pad x1 y1 x2 y2 side net
                set x [expr {($x1 + $x2) / 2 + $shift}]
                if {$side eq "bottom"} {
                    set bottom_line [expr {min($bottom_line, $y2 - 32)}]
                } else {
                    set top_line [expr {max($top_line, $y1 + 32)}]
                }
                dict lappend segments $net [list $r $side $x]
                dict set net_rows $net $r 1
            }
        }
        dict set block rows $r bottom_line $bottom_line
        dict set block rows $r top_line $top_line
    }
    dict set block height [expr {$previous_top + ($previous_top_pads ? 96 : 0) + 100}]
    set block_left [tcl::mathfunc::min {*}[lmap {r row} [dict get $block rows] {dict get $row left}]]
    set block_right [tcl::mathfunc::max {*}[lmap {r row} [dict get $block rows] {dict get $row right}]]

    # Candidates of each net on its own: near the median of its terminals,
    # supplies towards the sides, pins on the trunk grid. Slot tracks in a
    # dense row are closer than two via pads, so there the via2 keeps clear
    # of other nets' strips or sits on one of its own.
    set lines [block_lines $segments]
    set order {}
    dict for {net list} $segments {
        set pin [expr {$net in $pins}]
        set kinds [lsort -unique [lmap segment $list {lrange $segment 0 1}]]
        if {!$pin && [llength $kinds] < 2} continue
        set rows_of [lsort -integer [dict keys [dict get $net_rows $net]]]
        set low [lindex $rows_of 0]
        set high [expr {$pin ? $count : [lindex $rows_of end]}]
        set xs [lsort -integer [lmap segment $list {lindex $segment 2}]]
        set want [lindex $xs [expr {[llength $xs] / 2}]]
        if {$net eq "vgnd"} {set want [expr {$block_left - 100}]}
        if {$net eq "vpwr"} {set want [expr {$block_right + 100}]}
        set strips {}
        set dense_rows [lsort -unique [lmap segment $list {
            if {[lindex $segment 1] ne "slot" || ![dict get $block rows [lindex $segment 0] dense]} continue
            lindex $segment 0}]]
        dict for {other other_list} $segments {
            if {$other eq $net} continue
            foreach segment $other_list {
                lassign $segment r kind x
                if {$kind eq "slot" && $r in $dense_rows} {lappend strips $x}
            }
        }
        set candidates {}
        if {$pin} {
            for {set x [expr {$grid + 128 * (($low_x - $grid) / 128 + 1)}]} {$x <= $high_x} {incr x 128} {
                lappend candidates $x
            }
        } else {
            set candidates $xs
            for {set x [expr {$want - 1600}]} {$x <= $want + 1600} {incr x 16} {lappend candidates $x}
        }
        set kept {}
        foreach x [lsort -unique -integer $candidates] {
            set ok 1
            foreach strip_x $strips {
                if {abs($x - $strip_x) < 97} {set ok 0; break}
            }
            if {$ok && [dict exists $forbidden $net]} {
                foreach forbidden_x [dict get $forbidden $net] {
                    if {abs($x - $forbidden_x) < 128} {set ok 0; break}
                }
            }
            if {$ok && [lines_clear $lines {} $net $x]} {lappend kept $x}
        }
        set kept [lsort -command [list apply {{want a b} {
            expr {abs($a - $want) - abs($b - $want)}}} $want] $kept]

        # SAE sits between the latch pair's gate tracks, so it goes first;
        # the amplifier's nodes next, the data lines, the DOUT latch's nodes,
        # the other pins and last the supplies
        if {$net eq "sae"} {
            set rank 0
        } elseif {[string match xsense/* $net] || $net in {set_n reset_n}} {
            set rank 1
        } elseif {$net in {dl dlb}} {
            set rank 2
        } elseif {!$pin} {
            set rank 3
        } else {
            set rank [expr {$net in {vpwr vgnd} ? 5 : 4}]
        }
        lappend order [list $net $low $high $rank $kept]
    }
    # Mirror pairs share one entry, at x and -x
    set entries [dict create]
    foreach entry $order {dict set entries [lindex $entry 0] $entry}
    set order {}
    dict for {net entry} $entries {
        set partner [mirror_net $net]
        if {$partner ne $net && [dict exists $entries $partner]} {
            if {[string compare $net $partner] > 0} continue
            lassign $entry - low high rank candidates
            lassign [dict get $entries $partner] - partner_low partner_high - partner_candidates
            set both {}
            foreach x $candidates {
                if {-$x in $partner_candidates} {lappend both $x}
            }
            lappend order [list [list $net $partner] [expr {min($low, $partner_low)}] \
                [expr {max($high, $partner_high)}] $rank $both]
        } else {
            lset entry 0 [list $net]
            lappend order $entry
        }
    }
    set order [lsort -command {apply {{a b} {
        expr {[lindex $a 3] != [lindex $b 3] ? [lindex $a 3] - [lindex $b 3] :
            [llength [lindex $a 4]] - [llength [lindex $b 4]]}}}} $order]
    set steps 0
    set verticals [place_verticals $order 0 [dict create] $lines steps]
    if {$verticals eq ""} {
        error "no verticals for the block after $steps steps"
    }
    dict set block verticals $verticals
    dict set block segments $segments
    dict set block pins $pins

    # Slot tracks by left edge, the most constrained nets first, each on the
    # slot nearest the rows it goes on to
    for {set r 0} {$r < $count} {incr r} {
        set row [dict get $block rows $r]
        set height [dict get $row height]
        set wanted {}
        dict for {net list} $segments {
            set xs {}
            set low -1000000
            set high 1000000
            set upward 1
            foreach segment $list {
                lassign $segment sr kind x y1 y2
                if {$sr < $r} {set upward 0}
                if {$sr != $r || $kind ne "slot"} continue
                lappend xs $x
                set low [expr {max($low, $y1)}]
                set high [expr {min($high, $y2)}]
            }
            if {![llength $xs]} continue
            set half [expr {[dict get $row dense] ? 32 : 26}]
            set pads [lmap x $xs {list $x $half}]
            set xs [lsort -integer $xs]
            set left [expr {[lindex $xs 0] - $half}]
            set right [expr {[lindex $xs end] + $half}]
            if {[dict exists $verticals $net]} {
                set x [lindex [dict get $verticals $net] 0]
                lappend pads [list $x 37]
                set left [expr {min($left, $x - 37)}]
                set right [expr {max($right, $x + 37)}]
            }
            lappend wanted [list $net $left $right $low $high $pads $upward]
        }
        set lines [dict create]
        set line_pads [dict create]
        set tracks [dict create]
        set pitch [expr {[dict get $row dense] ? 70 : 84}]
        set reach [dict get $row reach]
        foreach entry [lsort -integer -index 4 [lsort -integer -index 1 $wanted]] {
            lassign $entry net left right low high pads upward
            set top [expr {$reach ? $height + 84 * $reach : $high + 4}]
            set slots {}
            for {set k 0} {32 + $pitch * $k + 32 <= $top} {incr k} {lappend slots $k}
            if {$upward} {set slots [lreverse $slots]}
            set placed 0
            foreach k $slots {
                set line_y [expr {32 + $pitch * $k}]
                if {$line_y - 32 < $low} continue
                if {![intervals_clear $left $right [expr {[dict exists $lines $k] ? [dict get $lines $k] : {}}]]} continue
                set near {}
                foreach other [list [expr {$k - 1}] [expr {$k + 1}]] {
                    if {[dict exists $line_pads $other]} {lappend near {*}[dict get $line_pads $other]}
                }
                if {![pads_clear $pads $near]} continue
                dict lappend lines $k [list $left $right]
                dict lappend line_pads $k {*}$pads
                dict set tracks $net $line_y
                set placed 1
                break
            }
            if {!$placed} {error "block row $r: no slot for $net"}
        }
        dict set block rows $r tracks $tracks
    }
}

# The metal2 pad stands upright, so that two strips 0.44 um apart can each
# take a via on one track; a dense row lays it along the track instead.
proc via1_at {x y {along 0}} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    if {$along} {
        rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    } else {
        rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    }
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect metal3 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
}

# Pads on one track closer than the metal2 spacing leave a notch: fill it
proc fill_notches {pads y} {
    set sorted [lsort -integer -index 0 [lmap {x1 x2 half} $pads {list $x1 $x2 $half}]]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] - left_x2 left_half
        lassign [lindex $sorted $i] right_x1 - right_half
        if {$right_x1 > $left_x2 && $right_x1 - $left_x2 < 28} {
            set half [expr {min($left_half, $right_half)}]
            rect metal2 $left_x2 [expr {$y - $half}] $right_x1 [expr {$y + $half}]
        }
    }
}

# Takes a track on to its net's metal3 vertical, if it has one, and fills the
# notches between its via pads
proc join_vertical {net line_y bx points_name pads_name} {
    upvar $points_name points $pads_name pads verticals verticals vertical_ys vertical_ys
    if {[dict exists $verticals $net]} {
        set vx [lindex [dict get $verticals $net] 0]
        lappend points $vx
        via2_at [expr {$bx + $vx}] $line_y
        lappend pads [expr {$bx + $vx - 37}] [expr {$bx + $vx + 37}] 28
        dict lappend vertical_ys $net $line_y
    }
    fill_notches $pads $line_y
}

# Draws the block with its centre line at bx and its bottom at by, and
# returns the pins as {x y net}.
proc block_draw {bx by} {
    global block cell_info
    set verticals [dict get $block verticals]
    set segments [dict get $block segments]
    set vertical_ys [dict create]
    dict for {r row} [dict get $block rows] {
        set base [expr {$by + [dict get $row bottom]}]
        set shift [expr {$bx + [dict get $row shift]}]
        foreach item [dict get $row items] {
            place [dict get $item cell] [expr {$shift + [dict get $item x]}] [expr {$base + [dict get $item y]}]

            # Gate of a dummy strapped to its outer strip on metal1
            set outer [dict get $item dummy]
            if {$outer ne ""} {
                set strips [dict get $item strips]
                lassign [expr {$outer eq "left" ? [lindex $strips 0] : [lindex $strips end]}] sx sy1
                lassign [lindex [dict get $item pads] 0] px1 py1 px2 py2
                set sx [expr {$shift + $sx}]
                rect metal1 [expr {$sx - 23}] [expr {$base + $py1}] [expr {$sx + 23}] [expr {$base + $sy1}]
                rect metal1 [expr {min($sx - 23, $shift + $px1)}] [expr {$base + $py1}] \
                    [expr {max($sx + 23, $shift + $px2)}] [expr {$base + $py2}]
            }
        }

        # Slot tracks
        set tracks [dict get $row tracks]
        set along [dict get $row dense]
        dict for {net list} $segments {
            set points {}
            foreach segment $list {
                lassign $segment sr kind x
                if {$sr == $r && $kind eq "slot"} {lappend points $x}
            }
            if {![llength $points]} continue
            set line_y [expr {$base + [dict get $tracks $net]}]

            # A strip in a row with reach grows up to its track
            foreach segment $list {
                lassign $segment sr kind x y1 y2
                if {$sr != $r || $kind ne "slot" || $line_y + 32 <= $base + $y2 + 4} continue
                rect metal1 [expr {$bx + $x - 23}] [expr {$base + $y2 - 12}] [expr {$bx + $x + 23}] [expr {$line_y + 32}]
            }
            set pads {}
            foreach x $points {
                via1_at [expr {$bx + $x}] $line_y $along
                lappend pads [expr {$bx + $x - ($along ? 32 : 26)}] [expr {$bx + $x + ($along ? 32 : 26)}] \
                    [expr {$along ? 26 : 32}]
            }
            join_vertical $net $line_y $bx points pads
            set points [lsort -integer $points]
            rect metal2 [expr {$bx + [lindex $points 0]}] [expr {$line_y - 14}] \
                [expr {$bx + [lindex $points end]}] [expr {$line_y + 14}]
        }

        # Gate tracks, and the supply rail
        foreach side {bottom top} {
            set line_y [expr {$base + [dict get $row ${side}_line]}]
            set spans {}
            dict for {net list} $segments {
                set points {}
                foreach segment $list {
                    lassign $segment sr kind x
                    if {$sr == $r && $kind eq $side} {lappend points $x}
                }
                if {![llength $points]} continue
                set pads {}
                foreach item [dict get $row items] {
                    if {[dict get $item dummy] ne ""} continue
                    foreach pad [dict get $item pads] {
                        lassign $pad px1 py1 px2 py2 pad_side pad_net
                        if {$pad_side ne $side || $pad_net ne $net} continue
                        set x [expr {$shift + ($px1 + $px2) / 2}]
                        if {$side eq "bottom"} {
                            rect metal1 [expr {$shift + $px1}] [expr {$line_y - 32}] [expr {$shift + $px2}] [expr {$base + $py2}]
                        } else {
                            rect metal1 [expr {$shift + $px1}] [expr {$base + $py1}] [expr {$shift + $px2}] [expr {$line_y + 32}]
                        }
                        via1_at $x $line_y
                        lappend pads [expr {$x - 26}] [expr {$x + 26}] 32
                    }
                    if {[dict get $row rail] ne $side} continue
                    foreach strip [dict get $item strips] {
                        lassign $strip sx sy1 sy2 strip_net
                        if {$strip_net ne $net} continue
                        set sx [expr {$shift + $sx}]

                        # Reaching 0.06 um into the strip, where a tap's metal begins
                        if {$side eq "bottom"} {
                            rect metal1 [expr {$sx - 23}] [expr {$line_y - 32}] [expr {$sx + 23}] [expr {$base + $sy1 + 12}]
                        } else {
                            rect metal1 [expr {$sx - 23}] [expr {$base + $sy2 - 12}] [expr {$sx + 23}] [expr {$line_y + 32}]
                        }
                        via1_at $sx $line_y
                        lappend pads [expr {$sx - 26}] [expr {$sx + 26}] 32
                    }
                }
                join_vertical $net $line_y $bx points pads
                set points [lsort -integer $points]
                set left [expr {$bx + [lindex $points 0]}]
                set right [expr {$bx + [lindex $points end]}]
                if {![intervals_clear [expr {$left - 26}] [expr {$right + 26}] $spans]} {
                    error "block row $r: $net crosses another net on the $side gate line"
                }
                lappend spans [list [expr {$left - 26}] [expr {$right + 26}]]
                rect metal2 $left [expr {$line_y - 14}] $right [expr {$line_y + 14}]
            }
        }
    }

    # One well over each run of PMOS rows, covering the devices' own wells
    set run {}
    set last [expr {[dict size [dict get $block rows]] - 1}]
    dict for {r row} [dict get $block rows] {
        if {[dict get $row type] eq "p"} {
            set shift [dict get $row shift]
            foreach item [dict get $row items] {
                lassign [dict get $cell_info([dict get $item cell]) bbox] x1 y1 x2 y2
                set x [expr {$shift + [dict get $item x]}]
                set y [expr {[dict get $row bottom] + [dict get $item y]}]
                lappend run [expr {$x + $x1 - 40}] [expr {$y + $y1 - 40}] [expr {$x + $x2 + 40}] [expr {$y + $y2 + 40}]
            }
        }
        if {[llength $run] && ([dict get $row type] ne "p" || $r == $last)} {
            set x1 [tcl::mathfunc::min {*}[lmap {a b c d} $run {set a}]]
            set y1 [tcl::mathfunc::min {*}[lmap {a b c d} $run {set b}]]
            set x2 [tcl::mathfunc::max {*}[lmap {a b c d} $run {set c}]]
            set y2 [tcl::mathfunc::max {*}[lmap {a b c d} $run {set d}]]
            rect nwell [expr {$bx + $x1}] [expr {$by + $y1}] [expr {$bx + $x2}] [expr {$by + $y2}]
            set run {}
        }
    }

    # Verticals, and a via3 for the trunk where a pin meets the top edge
    set top [expr {$by + [dict get $block height]}]
    set pins {}
    dict for {net vertical} $verticals {
        set x [expr {$bx + [lindex $vertical 0]}]
        set ys [lsort -integer [dict get $vertical_ys $net]]
        set y1 [lindex $ys 0]
        set y2 [lindex $ys end]
        if {$net in [dict get $block pins]} {
            set y2 [expr {$top - 40}]
            rect metal3 [expr {$x - 34}] [expr {$y2 - 40}] [expr {$x + 34}] [expr {$y2 + 40}]
            rect via3 [expr {$x - 32}] [expr {$y2 - 32}] [expr {$x + 32}] [expr {$y2 + 32}]
            lappend pins [list $x $y2 $net]
        }

        # 0.24 um2 of metal3 at least
        if {$y2 - $y1 < 150} {set y2 [expr {$y1 + 150}]}
        rect metal3 [expr {$x - 34}] [expr {$y1 - 34}] [expr {$x + 34}] [expr {$y2 + 34}]
    }
    return $pins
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

# Write driver and data-line precharge
lappend rows [list p free {tap xwrite/xp1 xsense/xpd1 xsense/xpd2 xsense/xpd3 tap}]
lappend rows [list n free {tap xwrite/xn1 xwrite/xn2 xwrite/xn3 xwrite/xn4 xwrite/xn5 tap}]

# BLOCK ROWS
# Bottom to top. The amplifier's halves mirror each other about the centre
# line, with A and B exchanged, and the input pair is in ABBA BAAB with a
# dummy at each end. In the latch rows every gate net keeps its place from
# row to row, so that one vertical reaches all its gates. The 206 gaps are
# one device pitch (1.03 um).
set fingers [lsort -dictionary [dict keys [dict filter $devices key xsense/xin*]]]
if {[llength $fingers] != 8} {error "expected eight input fingers"}
set input_row [list [list dummy [lindex $fingers 0] xsense/drain_a left] abut]
foreach finger $fingers flip {0 1 0 1 0 1 0 1} joint {abut abut abut {} abut abut abut abut} {
    lappend input_row [list dev $finger input $flip]
    if {$joint ne ""} {lappend input_row $joint}
}
lappend input_row [list dummy [lindex $fingers end] xsense/drain_b right]

set block_rows [list \
    [list n {tap {dev xsense/xnt bottom 0} tap}] \
    [list n $input_row {dense 1}] \
    [list p {tap {dev xsense/xpr3 top 1} abut {dev xsense/xpe2 top 0} abut {dev xsense/xpr4 top 0} tap} \
        {rail bottom}] \
    [list n {{dev xsense/xnl1 bottom 1} {dev xsense/xnl2 bottom 0}}] \
    [list n {tap {dev xsense/xnm2 bottom 0} {dev xsense/xnm1 bottom 1} tap} {rail top}] \
    [list p {tap {dev xsense/xpm2 bottom 1} {dev xsense/xpl1 bottom 1}
        {dev xsense/xpr1 bottom 1} abut {dev xsense/xpe1 bottom 0} abut {dev xsense/xpr2 bottom 0}
        {dev xsense/xpl2 bottom 0} {dev xsense/xpm1 bottom 0} tap} {reach 1}] \
    [list p {{dev xsense/xpo2 bottom 1} {dev xlatch/xpdr3 bottom 1} {dev xlatch/xpnr3 bottom 1}
        {dev xlatch/xpnr1 bottom 0} {dev xlatch/xpdr1 bottom 0} tap {dev xlatch/xpds2 bottom 1}
        {dev xlatch/xpns2 bottom 1} {dev xlatch/xpns4 bottom 0} {dev xlatch/xpds4 bottom 0}
        {dev xsense/xpo1 bottom 0}} {reach 8}] \
    [list n {{dev xsense/xno2 bottom 1} {dev xlatch/xndr3 bottom 1} {dev xlatch/xnnr3 bottom 0}
        {dev xlatch/xnnr1 bottom 1} {dev xlatch/xndr1 bottom 0} tap {dev xlatch/xnds2 bottom 1}
        {dev xlatch/xnns2 bottom 0} {dev xlatch/xnns4 bottom 1} {dev xlatch/xnds4 bottom 0}
        {dev xsense/xno1 bottom 0}} {reach 8}] \
    [list n {{dev xlatch/xne4 bottom 0} {dev xlatch/xne2 bottom 0} tap {dev xlatch/xne1 bottom 1}
        {dev xlatch/xne3 bottom 1}} {reach 4}] \
    [list n {{gap 206} {dev xlatch/xn2 bottom 0} {dev xlatch/xn1 bottom 0} {dev xlatch/xng2 bottom 0}
        {dev xlatch/xnf4 bottom 0} {gap 206} {dev xlatch/xnf2 bottom 0} {dev xlatch/xns1 bottom 0} tap
        {dev xlatch/xns2 bottom 0} {dev xlatch/xnf1 bottom 0} {gap 206} {dev xlatch/xnf3 bottom 0}
        {dev xlatch/xng4 bottom 0} {dev xlatch/xn3 bottom 0} {dev xlatch/xn4 bottom 0}
        {dev xlatch/xnso bottom 0}} {reach 8}] \
    [list p {{gap 206} {dev xlatch/xp4 bottom 0} {dev xlatch/xp3 bottom 0} {dev xlatch/xpg2 bottom 0}
        {gap 618} {dev xlatch/xps1 bottom 0} tap {dev xlatch/xps2 bottom 0} {gap 618}
        {dev xlatch/xpg4 bottom 0} {dev xlatch/xp1 bottom 0} {dev xlatch/xp2 bottom 0}
        {dev xlatch/xpso bottom 0}} {reach 8}]]

# Nets that leave the block become pins on its top edge
set block_placed [dict create]
set block [dict create]
set inside [dict create]
set outside [dict create]
dict for {name device} $devices {
    set in_block [expr {([string match xsense/* $name] && $name ni {xsense/xpd1 xsense/xpd2 xsense/xpd3})
        || [string match xlatch/* $name]}]
    foreach net [dict get $device nets] {
        dict set [expr {$in_block ? "inside" : "outside"}] $net 1
    }
}
set block_pins {}
foreach net [dict keys $inside] {
    if {[dict exists $outside $net] || $net in $ports(col_slice)} {lappend block_pins $net}
}

# The block's centre line sits on the trunk grid, so that SAE can run up it,
# one pitch left of the slice's centre, where the data-line pins find room
# between the bitline trunks. Pins of nets that reach the precharge and
# pass-gate rows stay clear of those trunks.
set block_x [expr {40 + $trunk_pitch * ($slice_width / 2 / $trunk_pitch - 1)}]
set forbidden [dict create]
set bitline_xs [lmap x [dict values $pinned] {expr {$x - $block_x}}]
foreach row [lrange $rows 0 2] {
    foreach item [lindex $row 2] {
        if {![dict exists $devices $item]} continue
        foreach net [dict get $devices $item nets] {
            if {$net in $block_pins} {dict set forbidden $net $bitline_xs}
        }
    }
}
foreach net {vpwr vgnd} {dict set forbidden $net $bitline_xs}
block_route $block_rows $block_pins $forbidden [expr {(40 - $block_x) % $trunk_pitch}] \
    [expr {40 - $block_x}] [expr {$slice_width - 40 - $block_x}]

# Every device placed once
set used [dict keys $block_placed]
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

# The block's pins count as one more row under the others
set position(block) $row_count
dict for {net vertical} [dict get $block verticals] {
    if {$net in $block_pins} {dict set net_rows $net block [list [expr {$block_x + [lindex $vertical 0]}]]}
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
        expr {$position($a) - $position($b)}}}} [lsearch -all -inline -not [array names position] block]] {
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

# The block's pins take metal4 trunks of their own, down to its top edge
foreach net $block_pins {
    if {![dict exists $net_channels $net]} continue
    set x [expr {$block_x + [lindex [dict get $block verticals $net] 0]}]
    dict lappend net_xs $net $x
    dict lappend net_channels $net $row_count
    dict set pinned $net $x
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
set pinned_span [dict create]
dict for {net x} $pinned {
    set span [dict get $trunk_span $net]
    dict for {other other_x} $trunk_x {
        lassign [dict get $pinned_span $other] first last
        if {abs($x - $other_x) < $trunk_pitch && [lindex $span 0] <= $last && $first <= [lindex $span 1]} {
            error "trunks of $net and $other overlap"
        }
    }
    dict set pinned_span $net $span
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
    if {$row == $row_count - 1} {
        set block_y [expr {$first_track - ($track_count - 1) * $track_pitch - 34 - 100 - [dict get $block height]}]
    }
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
# A pin with no trunk is a port of the block alone, labelled on a metal4 pad
set block_ports [dict create]
foreach pin [block_draw $block_x $block_y] {
    lassign $pin x y net
    if {[dict exists $trunk_x $net]} {
        dict lappend trunk_ys $net $y
    } else {
        rect metal4 [expr {$x - 34}] [expr {$y - 80}] [expr {$x + 34}] [expr {$y + 80}]
        dict set block_ports $net [list $x $y]
    }
}
set slice_bottom [expr {$block_y - 60}]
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
    if {[dict exists $block_ports $port]} {
        lassign [dict get $block_ports $port] x y
        box values [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
        label $name c metal4
    } elseif {[dict exists $trunk_x $port]} {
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
puts "col_slice: [dict size $devices] devices, $row_count rows and the block, $width x $height um"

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
