DICE cell DC write margin, bitline voltage at which each write flips the cell

* SUPPLIES
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* STIMULUS
* The swept input turns one bitline driver on slowly, so that bitline falls
* from VPWR while the other stays high.
Vsweep sweep 0 0
Vhold hold 0 0

* WORDLINE DRIVER
xwldriver vpwr vgnd vgnd vpwr vpwr wl sky130_fd_sc_hd__buf_2
Cwl wl 0 12f   $ estimate: 80 um of wordline at 0.15 fF/um

* WRITE 0: BL FALLS, BLB HIGH
xbldriver0 sweep vgnd vgnd vpwr vpwr bl0 sky130_fd_sc_hd__inv_2
xblbdriver0 hold vgnd vgnd vpwr vpwr blb0 sky130_fd_sc_hd__inv_2
xcell0 bl0 blb0 wl vpwr vgnd dice_cell
.nodeset v(xcell0.x1)={vdd} v(xcell0.x2)=0 v(xcell0.x3)={vdd} v(xcell0.x4)=0

* WRITE 1: BLB FALLS, BL HIGH
xbldriver1 hold vgnd vgnd vpwr vpwr bl1 sky130_fd_sc_hd__inv_2
xblbdriver1 sweep vgnd vgnd vpwr vpwr blb1 sky130_fd_sc_hd__inv_2
xcell1 bl1 blb1 wl vpwr vgnd dice_cell
.nodeset v(xcell1.x1)=0 v(xcell1.x2)={vdd} v(xcell1.x3)=0 v(xcell1.x4)={vdd}

.dc Vsweep 0 {vdd} 1m
.save v(vpwr) v(bl0) v(blb1)
.save v(xcell0.x1) v(xcell0.x2) v(xcell0.x3) v(xcell0.x4)
.save v(xcell1.x1) v(xcell1.x2) v(xcell1.x3) v(xcell1.x4)

.control
run

* The trip is the falling bitline's voltage where the first node that the
* bitline pulls crosses half VPWR. A cell that starts in the wrong state or
* never flips has no crossing, and the failed measure voids the run.
let half = 0.5 * v(vpwr)[0]
meas dc write0_trip_v find v(bl0) when v(xcell0.x1)=$&half fall=1
meas dc write1_trip_v find v(blb1) when v(xcell1.x2)=$&half fall=1

* every node of both cells past half VPWR at the end of the sweep
let last = length(v(vpwr)) - 1
let wrong = (v(xcell0.x1)[last] gt half) + (v(xcell0.x3)[last] gt half) + (v(xcell0.x2)[last] lt half) + (v(xcell0.x4)[last] lt half)
let wrong = wrong + (v(xcell1.x2)[last] gt half) + (v(xcell1.x4)[last] gt half) + (v(xcell1.x1)[last] lt half) + (v(xcell1.x3)[last] lt half)
echo "unwritten_nodes = $&wrong"

let write_trip_v = write0_trip_v
if write1_trip_v lt write_trip_v
  let write_trip_v = write1_trip_v
end
echo "write_trip_v = $&write_trip_v"
.endc

.end
