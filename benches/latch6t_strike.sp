Plain 6T latch under the 40 fC strike of the DICE cell bench

.include $ROOT/benches/latch6t.spice

* SUPPLIES
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VWL wl 0 0

* LATCH STORING 1 ON Q
xlatch vpwr vpwr wl vpwr vgnd latch6t
.ic v(xlatch.q)={vdd} v(xlatch.qb)=0

* STRIKE ON THE 1-NODE
.param tstrike = 1n
.param amplitude = {40f / (100p - 10p)}
istrike xlatch.q 0 EXP(0 {amplitude} {tstrike} 10p {tstrike} 100p)

.tran 1p 5n 0 2p
.save v(vpwr) v(xlatch.q) v(xlatch.qb) @istrike[current]

.control
run

* same upset test as the DICE strike bench: a node past half VPWR at the end
let half = 0.5 * vecmax(v(vpwr))
let last = length(time) - 1
let flips = (v(xlatch.q)[last] lt half) | (v(xlatch.qb)[last] gt half)
echo "flips = $&flips"

linearize @istrike[current]
let charge_fc = mean(@istrike[current]) * 5n / 1f
echo "charge_fc = $&charge_fc"
.endc

.end
