DICE cell hold of both values with the wordline low and the bitlines high

* SUPPLIES
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VWL wl 0 0

* CELLS
xone vpwr vpwr wl vpwr vgnd dice_cell
xzero vpwr vpwr wl vpwr vgnd dice_cell
.ic v(xone.x1)={vdd} v(xone.x2)=0 v(xone.x3)={vdd} v(xone.x4)=0
.ic v(xzero.x1)=0 v(xzero.x2)={vdd} v(xzero.x3)=0 v(xzero.x4)={vdd}

.tran 10p 25n 0 50p
.save v(vpwr)
.save v(xone.x1) v(xone.x2) v(xone.x3) v(xone.x4)
.save v(xzero.x1) v(xzero.x2) v(xzero.x3) v(xzero.x4)

.control
run

* largest distance of any node from its rail over the whole hold
let supply = vecmax(v(vpwr))
let worst = 0
foreach node xone.x1 xone.x3 xzero.x2 xzero.x4
  let distance = vecmax(supply - v($node))
  if distance gt worst
    let worst = distance
  end
end
foreach node xone.x2 xone.x4 xzero.x1 xzero.x3
  let distance = vecmax(v($node))
  if distance gt worst
    let worst = distance
  end
end

let drift_pct = 100 * worst / supply
let hold_ns = time[length(time) - 1] / 1n
echo "drift_pct = $&drift_pct"
echo "hold_ns = $&hold_ns"
.endc

.end
