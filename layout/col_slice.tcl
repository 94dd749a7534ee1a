snap internal

# SIZES
# Type, W and L in um, as in the netlist files. sense:XIN is each of the
# eight input fingers and the two dummies.
set size {
    precharge:XP1   {p 0.5  0.15}
    precharge:XP2   {p 0.5  0.15}
    precharge:XP3   {p 0.42 0.15}
    mux:XPI         {p 1.26 0.15}
    mux:XNI         {n 0.84 0.15}
    mux:XNT         {n 3.0  0.15}
    mux:XPT         {p 1.5  0.15}
    mux:XNC         {n 3.0  0.15}
    mux:XPC         {p 1.5  0.15}
    write:XP1       {p 0.84 0.15}
    write:XN1       {n 0.42 0.15}
    write:XN2       {n 4.0  0.15}
    write:XN3       {n 4.0  0.15}
    write:XN4       {n 4.0  0.15}
    write:XN5       {n 4.0  0.15}
    slice:XNB1      {n 4.0  0.15}
    slice:XPB1      {p 1.0  0.15}
    slice:XNB2      {n 1.0  0.15}
    slice:XPB2      {p 10.0 0.15}
    sense:XPD1      {p 0.5  0.15}
    sense:XPD2      {p 0.5  0.15}
    sense:XPD3      {p 0.42 0.15}
    sense:XNT       {n 8.0  0.15}
    sense:XIN       {n 2.8  0.18}
    sense:XNL1      {n 4.0  0.18}
    sense:XNL2      {n 4.0  0.18}
    sense:XPL1      {p 1.0  0.15}
    sense:XPL2      {p 1.0  0.15}
    sense:XPR1      {p 0.84 0.3}
    sense:XPR2      {p 0.84 0.3}
    sense:XPR3      {p 0.84 0.3}
    sense:XPR4      {p 0.84 0.3}
    sense:XPE1      {p 0.84 0.3}
    sense:XPE2      {p 0.84 0.3}
    sense:XPM1      {p 4.0  0.18}
    sense:XPM2      {p 4.0  0.18}
    sense:XNM1      {n 0.42 0.15}
    sense:XNM2      {n 0.42 0.15}
    sense:XPO1      {p 0.42 0.15}
    sense:XPO2      {p 0.42 0.15}
    sense:XNO1      {n 2.0  0.15}
    sense:XNO2      {n 2.0  0.15}
}
set out_dir build/layout

# Devices on DL and DLB get li alone on their strips, which keeps metal1 off
# the data lines and away from the bitlines beside them.
set bare {mux:XPT mux:XNT mux:XPC mux:XNC sense:XPD1 sense:XPD2 sense:XPD3 write:XN4 write:XN2}

# DRAWING PRIMITIVES
# um to Magic's internal units of 5 nm
proc um {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.14}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.19}] [expr {$x + 0.35}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Contacts from li (or from metal1) up to metal2, 3 or 4
proc stack {x y top {bottom 0}} {
    if {$bottom == 0} {mcon $x $y}
    via1 $x $y
    if {$top >= 3} {via2 $x $y}
    if {$top >= 4} {via3 $x $y}
}

# Substrate (p) or well (n) tie with its metal1
proc tap {type x y} {
    set diffusion [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# DEVICES
# A cell for each size and gate side, from the kit's generator. The gate
# contact is poly and li only, so metal1 can pass over it.
proc device_cell {type w l side bare} {
    global cell_info out_dir
    set name [format "noodice_%sfet_w%s_l%s_%s%s" $type \
        [string map {. p} [format %.3f $w]] [string map {. p} [format %.3f $l]] $side \
        [expr {$bare ? "_li" : ""}]]
    if {[info exists cell_info($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${type}fet_01v8_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc [expr {$side eq "top"}] \
        botc [expr {$side eq "bottom"}] full_metal 1 viagate 0]]
    if {$bare} {lappend parameters viasrc 0 viadrn 0}
    sky130::sky130_fd_pr__${type}fet_01v8_draw $parameters
    select top cell
    set bbox [box values]
    save $out_dir/cells/$name
    set cell_info($name) [list $bbox [channel $out_dir/cells/$name.mag ${type}mos]]
    return $name
}

# Extent of the channel in a saved cell, in internal units. A cell with no
# half-lambda geometry is saved in lambda, without a magscale line.
proc channel {path layer} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 2
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            return [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }
    error "$path: no $layer"
}

proc kind {key} {lindex [dict get $::size $key] 0}
proc width {key} {lindex [dict get $::size $key] 1}
proc length {key} {lindex [dict get $::size $key] 2}

# Gate centre to strip centre
proc offset {key} {expr {[length $key] / 2.0 + 0.145}}

# A device with its gate at x. y is the edge of the diffusion on the side
# of the gate contact (the top edge for a device with none), so devices in
# a row line up on their contacts. A wide device can be drawn as fingers of
# W/fingers, each placed by its own call.
proc device {key x y side {fingers 1}} {
    global cell_info
    lassign [dict get $::size $key] type w l
    set w [expr {round($w / $fingers * 200) / 200.0}]
    set cell [device_cell $type $w $l $side [expr {$key in $::bare}]]
    lassign $cell_info($cell) bbox channel
    lassign $bbox bx1 by1
    lassign $channel cx1 cy1 cx2 cy2
    set origin_x [um $x]
    set origin_y [expr {$side eq "bottom" ? [um $y] - $cy1 : [um $y] - $cy2}]
    load col_slice
    box values [expr {$origin_x + $bx1}] [expr {$origin_y + $by1}] \
        [expr {$origin_x + $bx1}] [expr {$origin_y + $by1}]
    getcell $cell
}

# Two fingers of W/2 sharing the strip at x, gates joined
proc pair {key x y side} {
    set reach [offset $key]
    device $key [expr {$x - $reach}] $y $side 2
    device $key [expr {$x + $reach}] $y $side 2
    set pad [pad_y $key $y $side]
    set half [expr {max(0.165, [length $key] / 2)}]
    rect poly [expr {$x - $reach - $half}] [expr {$pad - 0.165}] [expr {$x + $reach + $half}] [expr {$pad + 0.165}]
    hwire locali $pad [expr {$x - $reach - $half}] [expr {$x + $reach + $half}] 0.17
}

# Centre of the gate contact as the generator draws it
proc pad_y {key y side} {
    set lift [expr {[kind $key] eq "p" ? 0.32 : 0.275}]
    expr {$side eq "top" ? $y + $lift : $y - $lift}
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

if {[catch {

file delete -force $out_dir/cells
file mkdir $out_dir/cells
addpath $out_dir/cells
load col_slice -silent

# COLUMNS
# x runs from 0 to 20 um and y down from 0 at the top edge, where the
# bitlines enter. COL_N0 and COL_N1 run over the precharge row, the other
# two and PRE_N over the mux, so that the VPWR rail between the rows can
# reach metal4.
set column_bus {-1.0 -1.62 -3.15 -3.77}

# Data-line band on metal2, from the top: VGND, DLB, VGND, DL, VGND. The
# lines are 0.14 um wide, 0.6 um from the middle shield and 0.9 um from the
# outer ones. The top shield is also the VGND rail of the mux NMOS.
set y_dlb -9.92
set y_dl -11.4
set shields {-8.8 -10.66 -12.44}

# Each column is mirrored about its own centre line, BL on the left and BLB
# on the right. The pass devices are joined PMOS to NMOS in li, so that DL
# reaches metal only below the mux.
foreach column {0 1 2 3} {
    set x0 [expr {5 * $column}]
    set bl [expr {$x0 + 1.25}]
    set blb [expr {$x0 + 3.75}]
    set dl [expr {$x0 + 0.81}]
    set dlb [expr {$x0 + 4.19}]
    set left [expr {$x0 + 1.03}]
    set middle [expr {$x0 + 2.5}]
    set right [expr {$x0 + 3.97}]

    # Precharge
    device precharge:XP1 $left -1.6 top
    device precharge:XP3 $middle -1.6 top
    device precharge:XP2 $right -1.6 top
    hwire locali -1.28 [expr {$left - 0.165}] [expr {$right + 0.165}] 0.17
    stack [expr {$x0 + 1.75}] -1.28 2
    vwire metal2 [expr {$x0 + 1.75}] -1.28 -0.35
    via2 [expr {$x0 + 1.75}] -0.35
    hwire metal3 -0.35 [expr {$x0 + 0.4}] [expr {$x0 + 4.6}] 0.3
    hwire metal1 -1.8 [expr {$bl - 0.115}] [expr {$x0 + 2.395}] 0.17
    hwire metal1 -1.8 [expr {$x0 + 2.605}] [expr {$blb + 0.115}] 0.17
    via1 $bl -1.8
    via1 $blb -1.8
    vwire metal1 $dl -2.5 -2.1 0.23
    vwire metal1 $dlb -2.5 -2.1 0.23

    # Mux, PMOS
    device mux:XPT $left -3.3 top
    device mux:XPI $middle -3.3 top
    device mux:XPC $right -3.3 top
    hwire locali -2.98 [expr {$left - 0.165}] [expr {$right + 0.165}] 0.17
    vwire metal1 [expr {$x0 + 2.28}] -3.3 -2.5 0.23
    stack $bl -4.05 2
    stack $blb -4.05 2

    # Mux, NMOS
    device mux:XNT $left -8.5 bottom
    device mux:XNI $middle -5.5 top
    device mux:XNC $right -8.5 bottom
    foreach x [list $dl $bl $blb $dlb] {
        vwire locali $x -5.5 -4.8 0.17
    }
    hwire locali -8.775 [expr {$left - 0.165}] [expr {$right + 0.165}] 0.17
    vwire locali [expr {$x0 + 2.72}] -8.7 -6.36 0.17
    vwire metal1 [expr {$x0 + 2.72}] -5.5 -4.56 0.23
    vwire metal1 [expr {$x0 + 2.28}] -8.8 -6.34 0.23
    via1 [expr {$x0 + 2.28}] -8.8

    # COL_N riser, NMOS inverter gate to bus
    set riser [expr {$x0 + 3.25}]
    hwire locali -5.225 [expr {$middle - 0.165}] [expr {$riser + 0.085}] 0.17
    stack $riser -5.225 2
    stack $riser -2.98 2
    set bus [lindex $column_bus $column]
    vwire metal2 $riser -5.225 [expr {max($bus, -2.98)}]
    via2 $riser $bus

    # Bitlines and data-line stubs
    vwire metal2 $bl -4.05 0 0.2
    vwire metal2 $blb -4.05 0 0.2
    mcon $dl -8.35
    mcon $dlb -8.35
    vwire metal1 $dl $y_dl -8.35
    vwire metal1 $dlb $y_dlb -8.35
    via1 $dl $y_dl
    via1 $dlb $y_dlb
}

# COLUMN SELECT AND PRECHARGE BUSES
foreach bus $column_bus {
    hwire metal3 $bus 0 20 0.3
}
hwire metal3 -4.39 0 20 0.3

# DATA-LINE PRECHARGE
# At the column boundaries, between one column's DLB and the next one's DL
device sense:XPD1 5 -3.3 top
device sense:XPD3 10 -3.3 top
device sense:XPD2 15 -3.3 top
hwire locali -2.98 4.835 5.435 0.17
hwire locali -2.98 14.565 15.165 0.17
foreach x {5.35 10 14.65} {
    stack $x -2.98 2
    vwire metal2 $x -2.98 -4.39
    via2 $x -4.39
}
foreach x {4.78 15.22} {
    mcon $x -3.55
    vwire metal1 $x -3.55 -2.5 0.23
}
hwire locali -3.55 5.135 5.895 0.17
hwire locali -3.5 9.105 9.865 0.17
hwire locali -3.5 10.135 10.895 0.17
hwire locali -3.55 14.105 14.865 0.17

# COLUMN RAILS
hwire metal1 -2.5 0 20 0.3
hwire metal2 -8.8 0 20 0.3
foreach x {5 10 15} {
    tap n $x -2.5
    tap p $x -8.8
    via1 $x -8.8
}
rect nwell 0 -5.11 20 -1.0

# DATA-LINE BAND
# The mux stubs of DL and the finger stubs of DLB each cross the other line,
# so both lines see the same crossings.
hwire metal2 $y_dlb 4.19 19.19
hwire metal2 $y_dl 0.81 15.81
foreach y [lrange $shields 1 end] {
    hwire metal2 $y 0 20
}
foreach x {0.3 19.7} {
    vwire metal2 $x [lindex $shields end] [lindex $shields 0]
}

# INPUT PAIR
# ABBA BAAB, A on DL and B on DLB, with a dummy at each end. The left four
# have their drain on the left strip, the right four are mirrored. The rows
# of the sense amplifier below are stacked from the sizes in the table.
set pitch 1.4
set fingers {dummy A B B A B A A B dummy}
set y_fingers -12.9
set finger_bottom [expr {$y_fingers - [width sense:XIN]}]
set drain_a_y [expr {$y_fingers - 0.25}]
set drain_b_y [expr {$y_fingers - 0.75}]
set y_tail [expr {$finger_bottom - 0.3}]
set rail_sense [expr {$y_tail - 0.5}]
set reach [offset sense:XIN]
for {set k 0} {$k < 10} {incr k} {
    set x [expr {10 + ($k - 4.5) * $pitch}]
    set side [lindex $fingers $k]
    device sense:XIN $x $y_fingers top
    set pad [pad_y sense:XIN $y_fingers top]
    if {$side eq "dummy"} {
        # Gate, drain and source on VGND, so that LVS drops it
        set strip [expr {$x - $reach}]
        vwire locali $strip [expr {$y_fingers + 0.02}] [expr {$pad + 0.085}] 0.17
        hwire locali $pad [expr {$strip - 0.085}] $x 0.17
        hwire metal1 [expr {$y_fingers - 0.5}] [expr {$strip - 0.115}] [expr {$x + $reach + 0.115}] 0.32
        via1 $x [expr {$y_fingers - 0.5}]
        vwire metal2 $x $rail_sense [lindex $shields end]
        continue
    }

    # Gate stub to the data line. The centre pair steps inwards, clear of the
    # mux stub of DL in column 2.
    set stub $x
    if {$k == 4} {set stub [expr {$x + 0.4}]}
    if {$k == 5} {set stub [expr {$x - 0.4}]}
    hwire locali $pad [expr {min($stub, $x) - 0.085}] [expr {max($stub, $x) + 0.085}] 0.17
    vwire locali $stub [expr {$pad - 0.085}] [expr {$y_fingers + 0.685}] 0.17
    mcon $stub [expr {$y_fingers + 0.6}]
    set track [expr {$side eq "A" ? $y_dl : $y_dlb}]
    vwire metal1 $stub [expr {$y_fingers + 0.6}] $track
    via1 $stub $track

    # Drain outer, tail inner
    set outer [expr {$k < 5 ? $x - $reach : $x + $reach}]
    set inner [expr {$k < 5 ? $x + $reach : $x - $reach}]
    via1 $outer [expr {$side eq "A" ? $drain_a_y : $drain_b_y}]
    vwire metal1 $inner $y_tail $finger_bottom 0.23
}
set first_drain [expr {10 - 3.5 * $pitch - $reach}]
set last_drain [expr {10 + 3.5 * $pitch + $reach}]
hwire metal2 $drain_a_y $first_drain [expr {10 + 2.5 * $pitch + $reach}] 0.2
hwire metal2 $drain_b_y [expr {10 - 2.5 * $pitch - $reach}] $last_drain 0.2

# drain_a has the bottom shield of the band above it; a VGND line below
# drain_b at the same spacing keeps the two drains equal.
set drain_gap [expr {[lindex $shields end] - 0.07 - $drain_a_y - 0.1}]
hwire metal2 [expr {$drain_b_y - 0.1 - $drain_gap - 0.07}] [expr {10 - 4.5 * $pitch}] [expr {10 + 4.5 * $pitch}]
hwire metal1 $y_tail [expr {10 - 3.5 * $pitch + $reach - 0.115}] [expr {10 + 3.5 * $pitch - $reach + 0.115}] 0.2

# LATCH NMOS AND TAIL
# The tail is two fingers about the centre line on one tail strip.
set latch_height [tcl::mathfunc::max [width sense:XNL1] [expr {[width sense:XNT] / 2}] [width sense:XNM1]]
set y_latch_n [expr {$rail_sense - 0.45 - $latch_height}]
set latch_reach [offset sense:XNL1]
set tail_reach [offset sense:XNT]
set xnl1 [expr {$first_drain + $latch_reach}]
set xnl2 [expr {$last_drain - $latch_reach}]
device sense:XNM1 6.8 $y_latch_n bottom
device sense:XNL1 $xnl1 $y_latch_n bottom
pair sense:XNT 10 $y_latch_n bottom
device sense:XNL2 $xnl2 $y_latch_n bottom
device sense:XNM2 13.2 $y_latch_n bottom
set tail_top [expr {$y_latch_n + [width sense:XNT] / 2}]
vwire metal1 10 $tail_top $y_tail 0.23
foreach x [list [expr {10 - 2 * $tail_reach}] [expr {10 + 2 * $tail_reach}]] {
    vwire metal1 $x $tail_top $rail_sense 0.23
    via1 $x $rail_sense
}
foreach x [list [expr {6.8 - [offset sense:XNM1]}] [expr {13.2 + [offset sense:XNM2]}]] {
    vwire metal1 $x [expr {$y_latch_n + [width sense:XNM1]}] $rail_sense 0.23
    via1 $x $rail_sense
    tap p $x $rail_sense
}
set latch_top [expr {$y_latch_n + [width sense:XNL1]}]
vwire metal1 $first_drain $latch_top $finger_bottom 0.23
vwire metal1 $last_drain $latch_top $finger_bottom 0.23
hwire metal2 $rail_sense 3.2 16.8 0.34

# LATCH PMOS AND RESET
# The reset devices stand in pairs on one poly gate, the lower one of each
# without a contact of its own.
set y_latch_p [expr {$y_latch_n - 2.8}]
set reset_w [width sense:XPR1]
set reset_low [expr {$y_latch_p - $reset_w - 0.3}]
set reset_bottom [expr {$reset_low - [width sense:XPR3]}]
set xpl1 [expr {$xnl1 + $latch_reach - [offset sense:XPL1]}]
set xpl2 [expr {$xnl2 - $latch_reach + [offset sense:XPL2]}]
device sense:XPM1 6.8 $y_latch_p top
device sense:XPL1 $xpl1 $y_latch_p top
device sense:XPR1 8.6 $y_latch_p top
device sense:XPR3 8.6 $reset_low none
device sense:XPE1 10 $y_latch_p top
device sense:XPE2 10 $reset_bottom bottom
device sense:XPR2 11.4 $y_latch_p top
device sense:XPR4 11.4 $reset_low none
device sense:XPL2 $xpl2 $y_latch_p top
device sense:XPM2 13.2 $y_latch_p top
foreach x {8.6 10 11.4} {
    set half [expr {[length sense:XPR1] / 2}]
    rect poly [expr {$x - $half}] [expr {$y_latch_p - $reset_w}] [expr {$x + $half}] $reset_low
}
set reset_pad [pad_y sense:XPR1 $y_latch_p top]
set tail_pad [pad_y sense:XNT $y_latch_n bottom]
hwire locali $reset_pad 8.435 11.565 0.17
vwire locali 10 $reset_pad [expr {$tail_pad + 0.085}] 0.17

# Sources to the VPWR rail
set latch_p_height [tcl::mathfunc::max [width sense:XPM1] [width sense:XPL1] \
    [expr {$y_latch_p - $reset_bottom + 0.5}]]
set rail_p [expr {$y_latch_p - $latch_p_height - 0.5}]
set reset_reach [offset sense:XPR1]
foreach x [list [expr {6.8 - [offset sense:XPM1]}] [expr {13.2 + [offset sense:XPM2]}]] {
    vwire metal1 $x [expr {$y_latch_p - [width sense:XPM1]}] $rail_p 0.23
}
vwire metal1 [expr {$xpl1 - [offset sense:XPL1]}] [expr {$y_latch_p - [width sense:XPL1]}] $rail_p 0.23
vwire metal1 [expr {$xpl2 + [offset sense:XPL2]}] [expr {$y_latch_p - [width sense:XPL2]}] $rail_p 0.23
vwire metal1 [expr {8.6 - $reset_reach}] [expr {$y_latch_p - $reset_w}] $rail_p 0.23
vwire metal1 [expr {11.4 + $reset_reach}] [expr {$y_latch_p - $reset_w}] $rail_p 0.23

# CROSS-COUPLING
# out_a and out_b cross on two metal2 tracks of the same length, 1.15 um
# apart. The first output inverters take their gate from the latch beside
# them in li.
set out_a_y [expr {$y_latch_n - 0.8}]
set out_b_y [expr {$y_latch_n - 1.95}]
set inverter_y [expr {($out_a_y + $out_b_y) / 2}]
set buffer_reach [expr {max([offset sense:XNM1], [offset sense:XPM1])}]
set out_a_x [expr {$xnl1 + $latch_reach}]
set out_b_x [expr {$xnl2 - $latch_reach}]
vwire metal1 [expr {6.8 + $buffer_reach}] $y_latch_p $y_latch_n 0.245
vwire metal1 [expr {13.2 - $buffer_reach}] $y_latch_p $y_latch_n 0.245
vwire metal1 $out_a_x $y_latch_p $y_latch_n 0.23
vwire metal1 $out_b_x $y_latch_p $y_latch_n 0.23
set gate_l1 [expr {($xnl1 + $xpl1) / 2}]
set gate_l2 [expr {($xnl2 + $xpl2) / 2}]
set latch_pad_n [pad_y sense:XNL1 $y_latch_n bottom]
set latch_pad_p [pad_y sense:XPL1 $y_latch_p top]
# Gate risers on the far side of their pads from the drain risers
foreach {x1 x2} [list 6.635 6.805 [expr {max($xnl1, $xpl1) - 0.165}] [expr {max($xnl1, $xpl1) + 0.005}] \
        [expr {min($xnl2, $xpl2) - 0.005}] [expr {min($xnl2, $xpl2) + 0.165}] 13.195 13.365] {
    rect locali $x1 [expr {$latch_pad_p - 0.085}] $x2 [expr {$latch_pad_n + 0.085}]
}
foreach {from to} [list $out_a_x 6.8 $out_b_x 13.2] {
    set contact [expr {round(($from + $to) * 50) / 100.0}]
    hwire metal1 $inverter_y [expr {min($from, $contact)}] [expr {max($from, $contact)}] 0.23
    mcon $contact $inverter_y
    hwire locali $inverter_y [expr {min($contact, $to)}] [expr {max($contact, $to)}] 0.17
}
hwire locali $out_b_y [expr {$gate_l1 - 0.55}] $gate_l1 0.17
hwire locali $out_a_y $gate_l2 [expr {$gate_l2 + 0.55}] 0.17
stack [expr {$gate_l1 - 0.55}] $out_b_y 2
stack [expr {$gate_l2 + 0.55}] $out_a_y 2
via1 $out_a_x $out_a_y
via1 $out_b_x $out_b_y
foreach {x y} [list [expr {10 - $reset_reach}] $out_a_y [expr {10 + $reset_reach}] $out_b_y] {
    vwire metal1 $x $y $y_latch_p 0.23
    via1 $x $y
}
set reset_high_mid [expr {$y_latch_p - $reset_w / 2}]
hwire metal1 $reset_high_mid [expr {8.6 + $reset_reach - 0.115}] [expr {10 - $reset_reach + 0.115}] 0.2
hwire metal1 $reset_high_mid [expr {10 + $reset_reach - 0.115}] [expr {11.4 - $reset_reach + 0.115}] 0.2
hwire metal2 $out_a_y $out_a_x [expr {$gate_l2 + 0.55}]
hwire metal2 $out_b_y [expr {$gate_l1 - 0.55}] $out_b_x

# Input-pair drains to the reset devices, on metal4
set reset_mid [expr {$reset_low - [width sense:XPR3] / 2}]
foreach {top_x top_y low_x inner} [list \
        [expr {10 - 0.5 * $pitch - $reach}] $drain_a_y [expr {8.6 + $reset_reach}] [expr {10 - $reset_reach}] \
        [expr {10 + 0.5 * $pitch + $reach}] $drain_b_y [expr {11.4 - $reset_reach}] [expr {10 + $reset_reach}]] {
    via2 $top_x $top_y
    via3 $top_x $top_y
    stack $low_x $reset_mid 4 1
    vwire metal4 $top_x $y_latch_n $top_y 0.3
    hwire metal4 $y_latch_n [expr {min($top_x, $low_x) - 0.15}] [expr {max($top_x, $low_x) + 0.15}] 0.3
    vwire metal4 $low_x $reset_mid $y_latch_n 0.3
    hwire metal1 $reset_mid [expr {min($low_x, $inner) - 0.115}] [expr {max($low_x, $inner) + 0.115}] 0.2
}

# OUTPUT STAGE AND LOCAL SAE BUFFER
# NMOS above and PMOS below, their gates facing across one channel. The
# buffer stands on the centre line, its second PMOS as two fingers.
set rail_n [expr {$rail_p - 1.1}]
set buffer_n_height [tcl::mathfunc::max [width write:XN1] [width sense:XNO1] [width slice:XNB1] [width slice:XNB2]]
set y_buffer_n [expr {$rail_n - 0.45 - $buffer_n_height}]
set y_buffer_p [expr {$y_buffer_n - 2.0}]
set buffer_p_height [tcl::mathfunc::max [width write:XP1] [width sense:XPO1] [width slice:XPB1] \
    [expr {[width slice:XPB2] / 2}]]
set rail_bottom [expr {$y_buffer_p - $buffer_p_height - 0.5}]
set bottom [expr {$rail_bottom - 0.4}]
set contact_high [expr {$y_buffer_n - 0.65}]
set contact_middle [expr {$y_buffer_n - 1.0}]
set contact_low [expr {$y_buffer_n - 1.3}]
set sae_l_x [expr {10.7 - [offset slice:XNB2]}]
set pair_reach [expr {2 * [offset slice:XPB2] + 0.145}]
set x_b1 [expr {$sae_l_x - $pair_reach - 0.3 - max([offset slice:XPB1], [offset slice:XNB1]) - 0.145}]
set columns [list \
    write:XN1  write:XP1  2.08  1 \
    sense:XNO1 sense:XPO1 6.8  -1 \
    slice:XNB1 slice:XPB1 $x_b1 1 \
    slice:XNB2 slice:XPB2 10.7 -1 \
    sense:XNO2 sense:XPO2 13.2  1]
foreach {nmos pmos x sign} $columns {
    device $nmos $x $y_buffer_n bottom
    set n_pad [pad_y $nmos $y_buffer_n bottom]
    set p_pad [pad_y $pmos $y_buffer_p top]
    rect locali [expr {$x - 0.08 * $sign - 0.085}] [expr {$p_pad - 0.085}] \
        [expr {$x - 0.08 * $sign + 0.085}] [expr {$n_pad + 0.085}]

    # Drains meet in the channel on the side of sign, sources go to the rails
    set n_reach [offset $nmos]
    vwire metal1 [expr {$x + $sign * $n_reach}] $y_buffer_p $y_buffer_n 0.23
    vwire metal1 [expr {$x - $sign * $n_reach}] [expr {$y_buffer_n + [width $nmos]}] $rail_n 0.23
    if {$pmos eq "slice:XPB2"} continue
    device $pmos $x $y_buffer_p top
    vwire metal1 [expr {$x - $sign * [offset $pmos]}] [expr {$y_buffer_p - [width $pmos]}] $rail_bottom 0.23
}
pair slice:XPB2 $sae_l_x $y_buffer_p top
foreach x [list [expr {$sae_l_x - 2 * [offset slice:XPB2]}] [expr {$sae_l_x + 2 * [offset slice:XPB2]}]] {
    vwire metal1 $x [expr {$y_buffer_p - [width slice:XPB2] / 2}] $rail_bottom 0.23
}

# SAE and sae_b
set sae_contact [expr {$x_b1 - 0.5}]
hwire locali $contact_middle $sae_contact $x_b1 0.17
stack $sae_contact $contact_middle 3
hwire metal3 $contact_middle 0 20 0.3
set sae_b_x [expr {$x_b1 + [offset slice:XNB1]}]
set sae_b_contact [expr {($sae_b_x + $sae_l_x) / 2}]
hwire metal1 $contact_low [expr {$sae_b_x - 0.115}] [expr {$sae_b_contact + 0.13}] 0.23
mcon $sae_b_contact $contact_low
hwire locali $contact_low $sae_b_contact 10.7 0.17

# sae_l up to the reset gates and the tail
set sae_l_pad [pad_y sense:XPE2 $reset_bottom bottom]
stack 10 $sae_l_pad 2
hwire metal2 $sae_l_pad 10 [expr {$sae_l_x + 0.07}] 0.32
vwire metal2 $sae_l_x [expr {$y_buffer_n + 0.2}] $sae_l_pad
via1 $sae_l_x [expr {$y_buffer_n + 0.2}]

# buffer_a and buffer_b
foreach {from to} [list [expr {6.8 + $buffer_reach}] 6.8 [expr {13.2 - $buffer_reach}] 13.2] {
    set drop [expr {$y_latch_p - [width sense:XPM1] + 0.2}]
    via1 $from $drop
    vwire metal2 $from $contact_low $drop
    stack $from $contact_low 2
    hwire locali $contact_low [expr {min($from, $to)}] [expr {max($from, $to)}] 0.17
}

# SET_N and RESET_N to the bottom edge
set set_n_x [expr {6.8 - [offset sense:XNO1]}]
set reset_n_x [expr {13.2 + [offset sense:XNO2]}]
foreach x [list $set_n_x $reset_n_x] {
    via1 $x $contact_high
    vwire metal2 $x $bottom $contact_high
}

# WRITE DRIVER
# The DL stack on the left, the DLB stack mirrored on the right, under the
# ends of the data-line band
set y_write [expr {$y_fingers - [width write:XN4]}]
device write:XN4 1.03 $y_write bottom
device write:XN5 2.3 $y_write bottom
device write:XN2 18.97 $y_write bottom
device write:XN3 17.7 $y_write bottom
set write_pad [pad_y write:XN4 $y_write bottom]
set write_contact [expr {$write_pad - 0.325}]
hwire locali [expr {$y_write + 2.0}] 1.165 2.165 0.17
hwire locali [expr {$y_write + 2.0}] 17.835 18.835 0.17
foreach {x track} [list 0.81 $y_dl 19.19 $y_dlb] {
    vwire metal1 $x [expr {$y_fingers - 0.2}] $track
    mcon $x [expr {$y_fingers - 0.2}]
}
foreach x {2.52 17.48} {
    via1 $x [expr {$y_fingers - 0.2}]
    vwire metal2 $x [expr {$y_fingers - 0.2}] [lindex $shields end]
}
foreach x {1.03 2.3 17.7 18.97} {
    vwire locali $x [expr {$write_pad + 0.085}] [expr {$write_contact - 0.085}] 0.17
    stack $x $write_contact 2
}
via2 1.03 $write_contact
via2 18.97 $write_contact
hwire metal3 $write_contact 0 20 0.3

# din_n and DIN
set din_y [expr {$write_contact - 0.7}]
vwire metal2 2.3 $contact_middle $write_contact
via1 2.3 $contact_middle
vwire metal2 17.7 $din_y $write_contact
via2 17.7 $din_y
hwire metal3 $din_y 1.13 17.87 0.3
via2 1.3 $din_y
vwire metal2 1.3 $contact_high $din_y
stack 1.3 $contact_high 2
hwire locali $contact_high 1.3 2.08 0.17

# RAILS AND WELLS
hwire metal1 $rail_p 0 20 0.3
hwire metal1 $rail_n 0 20 0.3
hwire metal1 $rail_bottom 0 20 0.3
foreach x {1.0 6.5 13.5 19.0} {
    tap n $x $rail_p
    tap p $x $rail_n
    tap n $x $rail_bottom
}
rect nwell 0 [expr {$rail_p - 0.4}] 20 [expr {$y_latch_p + 0.5}]
rect nwell 0 $bottom 20 [expr {$y_buffer_p + 0.5}]

# Supply straps, VGND left and VPWR right
vwire metal4 0.4 $rail_n -8.8 0.3
via2 0.4 -8.8
via3 0.4 -8.8
stack 0.4 $rail_n 4 1
vwire metal4 19.6 $rail_bottom -2.5 0.3
foreach y [list -2.5 $rail_p $rail_bottom] {stack 19.6 $y 4 1}

# PORTS
foreach column {0 1 2 3} {
    set x0 [expr {5 * $column}]
    label_port BL$column metal2 [expr {$x0 + 1.15}] -0.3 [expr {$x0 + 1.35}] 0
    label_port BLB$column metal2 [expr {$x0 + 3.65}] -0.3 [expr {$x0 + 3.85}] 0
}
foreach column {0 1 2 3} {
    set x0 [expr {5 * $column}]
    label_port PRE_N$column metal3 [expr {$x0 + 0.4}] -0.5 [expr {$x0 + 0.8}] -0.2
}
label_port PRE_N metal3 0 -4.54 0.4 -4.24
foreach column {0 1 2 3} {
    set y [lindex $column_bus $column]
    label_port COL_N$column metal3 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
}
label_port SAE metal3 0 [expr {$contact_middle - 0.15}] 0.4 [expr {$contact_middle + 0.15}]
label_port WDEN metal3 0 [expr {$write_contact - 0.15}] 0.4 [expr {$write_contact + 0.15}]
label_port DIN metal3 1.13 [expr {$din_y - 0.15}] 1.53 [expr {$din_y + 0.15}]
label_port SET_N metal2 [expr {$set_n_x - 0.07}] $bottom [expr {$set_n_x + 0.07}] [expr {$bottom + 0.3}]
label_port RESET_N metal2 [expr {$reset_n_x - 0.07}] $bottom [expr {$reset_n_x + 0.07}] [expr {$bottom + 0.3}]
label_port VPWR metal4 19.45 [expr {$rail_bottom - 0.15}] 19.75 [expr {$rail_bottom + 0.15}]
label_port VGND metal4 0.25 [expr {$rail_n - 0.15}] 0.55 [expr {$rail_n + 0.15}]

# OUTPUT
select top cell
gds write $out_dir/col_slice.gds
puts "col_slice: 20 x [format %.2f [expr {-$bottom}]] um"

} message]} {
    puts stderr "col_slice.tcl: $message"
    exit 1
}
quit -noprompt
