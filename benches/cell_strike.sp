DICE cell strike recovery, 40 fC on each node for both stored values

* SUPPLIES
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VWL wl 0 0

* CELLS STORING 1 (X1 = X3 = VPWR)
xone1 vpwr vpwr wl vpwr vgnd dice_cell
xone2 vpwr vpwr wl vpwr vgnd dice_cell
xone3 vpwr vpwr wl vpwr vgnd dice_cell
xone4 vpwr vpwr wl vpwr vgnd dice_cell
.ic v(xone1.x1)={vdd} v(xone1.x2)=0 v(xone1.x3)={vdd} v(xone1.x4)=0
.ic v(xone2.x1)={vdd} v(xone2.x2)=0 v(xone2.x3)={vdd} v(xone2.x4)=0
.ic v(xone3.x1)={vdd} v(xone3.x2)=0 v(xone3.x3)={vdd} v(xone3.x4)=0
.ic v(xone4.x1)={vdd} v(xone4.x2)=0 v(xone4.x3)={vdd} v(xone4.x4)=0

* CELLS STORING 0 (X1 = X3 = VGND)
xzero1 vpwr vpwr wl vpwr vgnd dice_cell
xzero2 vpwr vpwr wl vpwr vgnd dice_cell
xzero3 vpwr vpwr wl vpwr vgnd dice_cell
xzero4 vpwr vpwr wl vpwr vgnd dice_cell
.ic v(xzero1.x1)=0 v(xzero1.x2)={vdd} v(xzero1.x3)=0 v(xzero1.x4)={vdd}
.ic v(xzero2.x1)=0 v(xzero2.x2)={vdd} v(xzero2.x3)=0 v(xzero2.x4)={vdd}
.ic v(xzero3.x1)=0 v(xzero3.x2)={vdd} v(xzero3.x3)=0 v(xzero3.x4)={vdd}
.ic v(xzero4.x1)=0 v(xzero4.x2)={vdd} v(xzero4.x3)=0 v(xzero4.x4)={vdd}

* STRIKES
* Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) with Q = 40 fC, tr = 10 ps, tf = 100 ps.
* Both EXP delays are equal, so the source is the difference of the two exponentials.
* Each source draws current out of a node holding 1 and into a node holding 0.
.param tstrike = 1n
.param amplitude = {40f / (100p - 10p)}
istrike1 xone1.x1 0 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)
istrike2 0 xone2.x2 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)
istrike3 xone3.x3 0 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)
istrike4 0 xone4.x4 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)
istrike5 0 xzero1.x1 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)
istrike6 xzero2.x2 0 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)
istrike7 0 xzero3.x3 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)
istrike8 xzero4.x4 0 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)

.tran 1p 5n 0 2p
.save v(vpwr) @istrike1[current]
.save v(xone1.x1) v(xone1.x2) v(xone1.x3) v(xone1.x4)
.save v(xone2.x1) v(xone2.x2) v(xone2.x3) v(xone2.x4)
.save v(xone3.x1) v(xone3.x2) v(xone3.x3) v(xone3.x4)
.save v(xone4.x1) v(xone4.x2) v(xone4.x3) v(xone4.x4)
.save v(xzero1.x1) v(xzero1.x2) v(xzero1.x3) v(xzero1.x4)
.save v(xzero2.x1) v(xzero2.x2) v(xzero2.x3) v(xzero2.x4)
.save v(xzero3.x1) v(xzero3.x2) v(xzero3.x3) v(xzero3.x4)
.save v(xzero4.x1) v(xzero4.x2) v(xzero4.x3) v(xzero4.x4)

.control
run

let supply = vecmax(v(vpwr))
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply
let tstrike = 1n
let last = length(time) - 1
let upsets = 0
let recovery = 0

* Recovery ends at the last sample with any node of the cell more than
* 10% of VPWR from its rail. An upset is any node past half VPWR at the end.
* The index in $cell[0] ends the variable's name before the dot.
foreach cell xone1 xone2 xone3 xone4
  let away = (v($cell[0].x1) lt high) | (v($cell[0].x2) gt low) | (v($cell[0].x3) lt high) | (v($cell[0].x4) gt low)
  let flipped = (v($cell[0].x1)[last] lt half) | (v($cell[0].x2)[last] gt half) | (v($cell[0].x3)[last] lt half) | (v($cell[0].x4)[last] gt half)
  let upsets = upsets + flipped
  let settled = vecmax(time * away) - tstrike
  if settled gt recovery
    let recovery = settled
  end
end
foreach cell xzero1 xzero2 xzero3 xzero4
  let away = (v($cell[0].x1) gt low) | (v($cell[0].x2) lt high) | (v($cell[0].x3) gt low) | (v($cell[0].x4) lt high)
  let flipped = (v($cell[0].x1)[last] gt half) | (v($cell[0].x2)[last] lt half) | (v($cell[0].x3)[last] gt half) | (v($cell[0].x4)[last] lt half)
  let upsets = upsets + flipped
  let settled = vecmax(time * away) - tstrike
  if settled gt recovery
    let recovery = settled
  end
end

let recovery_ns = recovery / 1n
echo "upsets = $&upsets"
echo "recovery_ns = $&recovery_ns"

* charge of one pulse, integrated on a uniform grid
linearize @istrike1[current]
let charge_fc = mean(@istrike1[current]) * 5n / 1f
echo "charge_fc = $&charge_fc"
.endc

.end
