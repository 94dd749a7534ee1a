DICE cell write of 0 then 1 through a driven bitline pair

* SUPPLIES
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* STIMULUS
* The cell starts at 1. Each write drives one bitline low, opens the
* wordline for 2 ns, then closes it before the bitline returns high.
Vwrite0 data0 0 PWL(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
Vwrite1 data1 0 PWL(0 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0)
Vword word 0 PWL(0 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0 6.5n 0 6.55n {vdd} 8.5n {vdd} 8.55n 0)

* BITLINE AND WORDLINE DRIVERS
xbldriver data0 vgnd vgnd vpwr vpwr bl sky130_fd_sc_hd__inv_2
xblbdriver data1 vgnd vgnd vpwr vpwr blb sky130_fd_sc_hd__inv_2
xwldriver word vgnd vgnd vpwr vpwr wl sky130_fd_sc_hd__buf_2

* LOADS
Cbl bl 0 25f    $ estimate: 16 cells, precharge, mux and 64 um of wire
Cblb blb 0 25f  $ estimate: 16 cells, precharge, mux and 64 um of wire
Cwl wl 0 12f    $ estimate: 80 um of wordline at 0.15 fF/um

* CELL
xcell bl blb wl vpwr vgnd dice_cell
.ic v(xcell.x1)={vdd} v(xcell.x2)=0 v(xcell.x3)={vdd} v(xcell.x4)=0

.tran 1p 11n 0 1p
.save v(vpwr) v(wl) v(bl) v(blb)
.save v(xcell.x1) v(xcell.x2) v(xcell.x3) v(xcell.x4)

.control
run

let supply = vecmax(v(vpwr))
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply
let failed_writes = 0

* The write time runs from WL at 50% to the last node past 50%. A write
* fails unless every node lies within 10% of its new rail 2 ns after WL closes.

* WRITE 0
let window = (time gt 1.5n) & (time lt 5.5n)
let settle = (time gt 5.5n) & (time lt 6n)
let wordline = vecmin(time + (1 - window * (v(wl) gt half)))
let flipped = 0
let wrong = 0
foreach node xcell.x1 xcell.x3
  let crossed = vecmax(time * window * (v($node) gt half))
  if crossed gt flipped
    let flipped = crossed
  end
  if vecmax(v($node) - 10 * (1 - settle)) gt low
    let wrong = wrong + 1
  end
end
foreach node xcell.x2 xcell.x4
  let crossed = vecmax(time * window * (v($node) lt half))
  if crossed gt flipped
    let flipped = crossed
  end
  if vecmin(v($node) + 10 * (1 - settle)) lt high
    let wrong = wrong + 1
  end
end
let failed_writes = failed_writes + (wrong gt 0)
let write0_ns = (flipped - wordline) / 1n
echo "write0_ns = $&write0_ns"

* WRITE 1
let window = (time gt 6.5n) & (time lt 10.5n)
let settle = (time gt 10.5n) & (time lt 11n)
let wordline = vecmin(time + (1 - window * (v(wl) gt half)))
let flipped = 0
let wrong = 0
foreach node xcell.x2 xcell.x4
  let crossed = vecmax(time * window * (v($node) gt half))
  if crossed gt flipped
    let flipped = crossed
  end
  if vecmax(v($node) - 10 * (1 - settle)) gt low
    let wrong = wrong + 1
  end
end
foreach node xcell.x1 xcell.x3
  let crossed = vecmax(time * window * (v($node) lt half))
  if crossed gt flipped
    let flipped = crossed
  end
  if vecmin(v($node) + 10 * (1 - settle)) lt high
    let wrong = wrong + 1
  end
end
let failed_writes = failed_writes + (wrong gt 0)
let write1_ns = (flipped - wordline) / 1n
echo "write1_ns = $&write1_ns"

* RESULTS
let write_ns = write0_ns
if write1_ns gt write_ns
  let write_ns = write1_ns
end
echo "write_ns = $&write_ns"
echo "failed_writes = $&failed_writes"
.endc

.end
