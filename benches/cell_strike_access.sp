DICE cell strikes of 40 fC while its wordline is open, each node and both stored values

* SUPPLIES
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* STIMULUS
* Precharge turns off 0.2 ns before the wordline driver's input rises, and the
* wordline stays open for about 0.6 ns.
Vprecharge precharge 0 PWL(0 0 0.8n 0 0.85n {vdd})
Vword word 0 PWL(0 0 1n 0 1.05n {vdd} 1.6n {vdd} 1.65n 0)

* WORDLINE AND PRECHARGE DRIVERS
xwldriver word vgnd vgnd vpwr vpwr wl sky130_fd_sc_hd__buf_4
xpredriver precharge vgnd vgnd vpwr vpwr pre_n sky130_fd_sc_hd__buf_4
Cwl wl 0 12f   $ estimate: 80 um of wordline at 0.15 fF/um

* COLUMNS
* Each cell has its own bitline pair, so an upset cannot reach another case.
* A bitline is loaded as in the macro: the wire estimate, the other 15 cells'
* access devices as the array models them, the precharge devices (off while
* the wordline is open) and the column mux's off pass gate, about 20 fF in all.
* Keep the load structural. A light bitline is the hard case, because the
* struck node pulls its own bitline down and the other 1-node with it, and a
* lumped 22 fF already hid the first cut's upset at sf_cold.
.subckt access_column wl pre_n vpwr vgnd
xcell bl blb wl vpwr vgnd dice_cell
XP1 bl pre_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 blb pre_n vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 bl pre_n blb vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcells_bl bl vgnd vgnd vgnd sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
Xcells_blb blb vgnd vgnd vgnd sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
XNmux_bl bl vgnd vpwr vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPmux_bl bl vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNmux_blb blb vgnd vpwr vgnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPmux_blb blb vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cbl bl 0 9.6f    $ estimate, 64 um bitline
Cblb blb 0 9.6f
.ends access_column

* CELLS STRUCK 0.1 NS AFTER THE WORDLINE
xearly_one1 wl pre_n vpwr vgnd access_column
xearly_one2 wl pre_n vpwr vgnd access_column
xearly_one3 wl pre_n vpwr vgnd access_column
xearly_one4 wl pre_n vpwr vgnd access_column
xearly_zero1 wl pre_n vpwr vgnd access_column
xearly_zero2 wl pre_n vpwr vgnd access_column
xearly_zero3 wl pre_n vpwr vgnd access_column
xearly_zero4 wl pre_n vpwr vgnd access_column

* CELLS STRUCK 0.5 NS AFTER THE WORDLINE
xlate_one1 wl pre_n vpwr vgnd access_column
xlate_one2 wl pre_n vpwr vgnd access_column
xlate_one3 wl pre_n vpwr vgnd access_column
xlate_one4 wl pre_n vpwr vgnd access_column
xlate_zero1 wl pre_n vpwr vgnd access_column
xlate_zero2 wl pre_n vpwr vgnd access_column
xlate_zero3 wl pre_n vpwr vgnd access_column
xlate_zero4 wl pre_n vpwr vgnd access_column

* START STATE
.ic v(xearly_one1.xcell.x1)={vdd} v(xearly_one1.xcell.x2)=0 v(xearly_one1.xcell.x3)={vdd} v(xearly_one1.xcell.x4)=0
.ic v(xearly_one2.xcell.x1)={vdd} v(xearly_one2.xcell.x2)=0 v(xearly_one2.xcell.x3)={vdd} v(xearly_one2.xcell.x4)=0
.ic v(xearly_one3.xcell.x1)={vdd} v(xearly_one3.xcell.x2)=0 v(xearly_one3.xcell.x3)={vdd} v(xearly_one3.xcell.x4)=0
.ic v(xearly_one4.xcell.x1)={vdd} v(xearly_one4.xcell.x2)=0 v(xearly_one4.xcell.x3)={vdd} v(xearly_one4.xcell.x4)=0
.ic v(xearly_zero1.xcell.x1)=0 v(xearly_zero1.xcell.x2)={vdd} v(xearly_zero1.xcell.x3)=0 v(xearly_zero1.xcell.x4)={vdd}
.ic v(xearly_zero2.xcell.x1)=0 v(xearly_zero2.xcell.x2)={vdd} v(xearly_zero2.xcell.x3)=0 v(xearly_zero2.xcell.x4)={vdd}
.ic v(xearly_zero3.xcell.x1)=0 v(xearly_zero3.xcell.x2)={vdd} v(xearly_zero3.xcell.x3)=0 v(xearly_zero3.xcell.x4)={vdd}
.ic v(xearly_zero4.xcell.x1)=0 v(xearly_zero4.xcell.x2)={vdd} v(xearly_zero4.xcell.x3)=0 v(xearly_zero4.xcell.x4)={vdd}
.ic v(xlate_one1.xcell.x1)={vdd} v(xlate_one1.xcell.x2)=0 v(xlate_one1.xcell.x3)={vdd} v(xlate_one1.xcell.x4)=0
.ic v(xlate_one2.xcell.x1)={vdd} v(xlate_one2.xcell.x2)=0 v(xlate_one2.xcell.x3)={vdd} v(xlate_one2.xcell.x4)=0
.ic v(xlate_one3.xcell.x1)={vdd} v(xlate_one3.xcell.x2)=0 v(xlate_one3.xcell.x3)={vdd} v(xlate_one3.xcell.x4)=0
.ic v(xlate_one4.xcell.x1)={vdd} v(xlate_one4.xcell.x2)=0 v(xlate_one4.xcell.x3)={vdd} v(xlate_one4.xcell.x4)=0
.ic v(xlate_zero1.xcell.x1)=0 v(xlate_zero1.xcell.x2)={vdd} v(xlate_zero1.xcell.x3)=0 v(xlate_zero1.xcell.x4)={vdd}
.ic v(xlate_zero2.xcell.x1)=0 v(xlate_zero2.xcell.x2)={vdd} v(xlate_zero2.xcell.x3)=0 v(xlate_zero2.xcell.x4)={vdd}
.ic v(xlate_zero3.xcell.x1)=0 v(xlate_zero3.xcell.x2)={vdd} v(xlate_zero3.xcell.x3)=0 v(xlate_zero3.xcell.x4)={vdd}
.ic v(xlate_zero4.xcell.x1)=0 v(xlate_zero4.xcell.x2)={vdd} v(xlate_zero4.xcell.x3)=0 v(xlate_zero4.xcell.x4)={vdd}

* STRIKES
* Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) with Q = 40 fC, tr = 10 ps, tf = 100 ps.
* Both EXP delays are equal, so the source is the difference of the two exponentials.
* Each source draws current out of a node holding 1 and into a node holding 0.
* wl_rise is the wordline's 50% crossing, measured by the first run below.
.param wl_rise = 1.1n
.param amplitude = {40f / (100p - 10p)}
.param early = {wl_rise + 0.1n}
.param late = {wl_rise + 0.5n}
istrike_early_one1 xearly_one1.xcell.x1 0 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_early_one2 0 xearly_one2.xcell.x2 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_early_one3 xearly_one3.xcell.x3 0 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_early_one4 0 xearly_one4.xcell.x4 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_early_zero1 0 xearly_zero1.xcell.x1 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_early_zero2 xearly_zero2.xcell.x2 0 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_early_zero3 0 xearly_zero3.xcell.x3 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_early_zero4 xearly_zero4.xcell.x4 0 EXP(0 {amplitude} {early} 10p {early} 100p)
istrike_late_one1 xlate_one1.xcell.x1 0 EXP(0 {amplitude} {late} 10p {late} 100p)
istrike_late_one2 0 xlate_one2.xcell.x2 EXP(0 {amplitude} {late} 10p {late} 100p)
istrike_late_one3 xlate_one3.xcell.x3 0 EXP(0 {amplitude} {late} 10p {late} 100p)
istrike_late_one4 0 xlate_one4.xcell.x4 EXP(0 {amplitude} {late} 10p {late} 100p)
istrike_late_zero1 0 xlate_zero1.xcell.x1 EXP(0 {amplitude} {late} 10p {late} 100p)
istrike_late_zero2 xlate_zero2.xcell.x2 0 EXP(0 {amplitude} {late} 10p {late} 100p)
istrike_late_zero3 0 xlate_zero3.xcell.x3 EXP(0 {amplitude} {late} 10p {late} 100p)
istrike_late_zero4 xlate_zero4.xcell.x4 0 EXP(0 {amplitude} {late} 10p {late} 100p)

* TIMESTEP CONTROL
* An EXP source sets no breakpoints. The corners of these idle PWL sources
* force time points over the rise and the first 400 ps of each strike.
.subckt strike_steps node start=0
Vsteps node 0 PWL(0 0 {start - 20p} 0 {start - 5p} 1m {start} 0 {start + 2p} 1m {start + 4p} 0
+ {start + 6p} 1m {start + 8p} 0 {start + 10p} 1m {start + 13p} 0 {start + 16p} 1m {start + 20p} 0
+ {start + 25p} 1m {start + 30p} 0 {start + 40p} 1m {start + 50p} 0 {start + 60p} 1m {start + 80p} 0
+ {start + 100p} 1m {start + 125p} 0 {start + 150p} 1m {start + 200p} 0 {start + 250p} 1m {start + 300p} 0
+ {start + 400p} 1m)
Rsteps node 0 1meg
.ends strike_steps
xsteps_early steps_early strike_steps start={early}
xsteps_late steps_late strike_steps start={late}

.tran 1p 5n 0 10p
.save v(vpwr) v(wl)
.save @istrike_early_one1[current] @istrike_early_one2[current] @istrike_early_one3[current] @istrike_early_one4[current]
.save @istrike_early_zero1[current] @istrike_early_zero2[current] @istrike_early_zero3[current] @istrike_early_zero4[current]
.save @istrike_late_one1[current] @istrike_late_one2[current] @istrike_late_one3[current] @istrike_late_one4[current]
.save @istrike_late_zero1[current] @istrike_late_zero2[current] @istrike_late_zero3[current] @istrike_late_zero4[current]
.save v(xearly_one1.xcell.x1) v(xearly_one1.xcell.x2) v(xearly_one1.xcell.x3) v(xearly_one1.xcell.x4)
.save v(xearly_one2.xcell.x1) v(xearly_one2.xcell.x2) v(xearly_one2.xcell.x3) v(xearly_one2.xcell.x4)
.save v(xearly_one3.xcell.x1) v(xearly_one3.xcell.x2) v(xearly_one3.xcell.x3) v(xearly_one3.xcell.x4)
.save v(xearly_one4.xcell.x1) v(xearly_one4.xcell.x2) v(xearly_one4.xcell.x3) v(xearly_one4.xcell.x4)
.save v(xearly_zero1.xcell.x1) v(xearly_zero1.xcell.x2) v(xearly_zero1.xcell.x3) v(xearly_zero1.xcell.x4)
.save v(xearly_zero2.xcell.x1) v(xearly_zero2.xcell.x2) v(xearly_zero2.xcell.x3) v(xearly_zero2.xcell.x4)
.save v(xearly_zero3.xcell.x1) v(xearly_zero3.xcell.x2) v(xearly_zero3.xcell.x3) v(xearly_zero3.xcell.x4)
.save v(xearly_zero4.xcell.x1) v(xearly_zero4.xcell.x2) v(xearly_zero4.xcell.x3) v(xearly_zero4.xcell.x4)
.save v(xlate_one1.xcell.x1) v(xlate_one1.xcell.x2) v(xlate_one1.xcell.x3) v(xlate_one1.xcell.x4)
.save v(xlate_one2.xcell.x1) v(xlate_one2.xcell.x2) v(xlate_one2.xcell.x3) v(xlate_one2.xcell.x4)
.save v(xlate_one3.xcell.x1) v(xlate_one3.xcell.x2) v(xlate_one3.xcell.x3) v(xlate_one3.xcell.x4)
.save v(xlate_one4.xcell.x1) v(xlate_one4.xcell.x2) v(xlate_one4.xcell.x3) v(xlate_one4.xcell.x4)
.save v(xlate_zero1.xcell.x1) v(xlate_zero1.xcell.x2) v(xlate_zero1.xcell.x3) v(xlate_zero1.xcell.x4)
.save v(xlate_zero2.xcell.x1) v(xlate_zero2.xcell.x2) v(xlate_zero2.xcell.x3) v(xlate_zero2.xcell.x4)
.save v(xlate_zero3.xcell.x1) v(xlate_zero3.xcell.x2) v(xlate_zero3.xcell.x3) v(xlate_zero3.xcell.x4)
.save v(xlate_zero4.xcell.x1) v(xlate_zero4.xcell.x2) v(xlate_zero4.xcell.x3) v(xlate_zero4.xcell.x4)

.control

* WORDLINE TIMING
* The buffer's delay differs by corner, so a first run up to the wordline
* measures its 50% crossing, and the strikes follow it.
tran 1p 1.5n 0 10p
let half = 0.5 * v(vpwr)[0]
meas tran wl_rise when v(wl)=$&half rise=1
set wl_time = $&wl_rise
alterparam wl_rise = $wl_time
reset

* STRIKE RUN
run
let supply = vecmax(v(vpwr))
let half = 0.5 * supply
let last = length(time) - 1
let upsets = 0

* An upset is any node past half VPWR at the end of the run, 3 ns after the
* last strike. The index in $cell[0] ends the variable's name before the dot.
foreach cell xearly_one1 xearly_one2 xearly_one3 xearly_one4 xlate_one1 xlate_one2 xlate_one3 xlate_one4
  let flipped = (v($cell[0].xcell.x1)[last] lt half) | (v($cell[0].xcell.x2)[last] gt half) | (v($cell[0].xcell.x3)[last] lt half) | (v($cell[0].xcell.x4)[last] gt half)
  if flipped
    echo "upset in $cell"
  end
  let upsets = upsets + flipped
end
foreach cell xearly_zero1 xearly_zero2 xearly_zero3 xearly_zero4 xlate_zero1 xlate_zero2 xlate_zero3 xlate_zero4
  let flipped = (v($cell[0].xcell.x1)[last] gt half) | (v($cell[0].xcell.x2)[last] lt half) | (v($cell[0].xcell.x3)[last] gt half) | (v($cell[0].xcell.x4)[last] lt half)
  if flipped
    echo "upset in $cell"
  end
  let upsets = upsets + flipped
end
echo "upsets = $&upsets"

* WORDLINE AT EACH STRIKE
let early = $wl_time + 0.1n
let late = $wl_time + 0.5n
meas tran wl_early find v(wl) at=$&early
meas tran wl_late find v(wl) at=$&late
let wordline_pct = 100 * wl_early / supply
if wl_late lt wl_early
  let wordline_pct = 100 * wl_late / supply
end
let wl_rise_ns = $wl_time / 1n
echo "wl_rise_ns = $&wl_rise_ns"
echo "wordline_pct = $&wordline_pct"

* DELIVERED CHARGE
let lowest = 1
let highest = 0
foreach source @istrike_early_one1[current] @istrike_early_one2[current] @istrike_early_one3[current] @istrike_early_one4[current] @istrike_early_zero1[current] @istrike_early_zero2[current] @istrike_early_zero3[current] @istrike_early_zero4[current] @istrike_late_one1[current] @istrike_late_one2[current] @istrike_late_one3[current] @istrike_late_one4[current] @istrike_late_zero1[current] @istrike_late_zero2[current] @istrike_late_zero3[current] @istrike_late_zero4[current]
  let charge = integ($source)
  let charge = charge[last]
  if charge lt lowest
    let lowest = charge
  end
  if charge gt highest
    let highest = charge
  end
end
let charge_min_fc = lowest / 1f
let charge_max_fc = highest / 1f
echo "charge_min_fc = $&charge_min_fc"
echo "charge_max_fc = $&charge_max_fc"
.endc

.end
