dout_latch under 40 fC strikes in hold and during reads of one col_slice

.include ../netlist/gates.spice
.include ../netlist/replica.spice
.include ../netlist/col_select.spice
.include ../netlist/precharge.spice
.include ../netlist/col_mux.spice
.include ../netlist/write_driver.spice
.include ../netlist/sense_amp.spice
.include ../netlist/dout_latch.spice
.include ../netlist/col_slice.spice

.param split=0.15

* SUPPLIES
VSUP vpwr 0 {vdd}
VSLICE vslice 0 {vdd}

* CONTROLS
* One read every 8 ns from 2 ns, reading 1 and 0 in turn, SAE high for 2.5 ns.
VPRE pre_src 0 PWL(0 {vdd} 1n {vdd})
VSEL sel_src 0 PWL(0 {vdd} 1n {vdd})
VSAE sae_src 0 PWL(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 10n 0
+ 10.05n {vdd} 12.5n {vdd} 12.55n 0 18n 0 18.05n {vdd} 20.5n {vdd}
+ 20.55n 0 26n 0 26.05n {vdd} 28.5n {vdd} 28.55n 0 34n 0
+ 34.05n {vdd} 36.5n {vdd} 36.55n 0 42n 0 42.05n {vdd} 44.5n {vdd}
+ 44.55n 0 50n 0 50.05n {vdd} 52.5n {vdd} 52.55n 0 58n 0
+ 58.05n {vdd} 60.5n {vdd} 60.55n 0 66n 0 66.05n {vdd} 68.5n {vdd}
+ 68.55n 0 74n 0 74.05n {vdd} 76.5n {vdd} 76.55n 0 82n 0
+ 82.05n {vdd} 84.5n {vdd} 84.55n 0 90n 0 90.05n {vdd} 92.5n {vdd}
+ 92.55n 0 98n 0 98.05n {vdd} 100.5n {vdd} 100.55n 0 106n 0
+ 106.05n {vdd} 108.5n {vdd} 108.55n 0 114n 0 114.05n {vdd} 116.5n {vdd}
+ 116.55n 0 122n 0 122.05n {vdd} 124.5n {vdd} 124.55n 0 130n 0
+ 130.05n {vdd} 132.5n {vdd} 132.55n 0 138n 0 138.05n {vdd} 140.5n {vdd}
+ 140.55n 0 146n 0 146.05n {vdd} 148.5n {vdd} 148.55n 0 154n 0
+ 154.05n {vdd} 156.5n {vdd} 156.55n 0 162n 0 162.05n {vdd} 164.5n {vdd}
+ 164.55n 0 170n 0 170.05n {vdd} 172.5n {vdd} 172.55n 0 178n 0
+ 178.05n {vdd} 180.5n {vdd} 180.55n 0 186n 0 186.05n {vdd} 188.5n {vdd}
+ 188.55n 0 194n 0 194.05n {vdd} 196.5n {vdd} 196.55n 0 202n 0
+ 202.05n {vdd} 204.5n {vdd} 204.55n 0 210n 0 210.05n {vdd} 212.5n {vdd}
+ 212.55n 0 218n 0 218.05n {vdd} 220.5n {vdd} 220.55n 0 226n 0
+ 226.05n {vdd} 228.5n {vdd} 228.55n 0 234n 0 234.05n {vdd} 236.5n {vdd}
+ 236.55n 0 242n 0 242.05n {vdd} 244.5n {vdd} 244.55n 0 250n 0
+ 250.05n {vdd} 252.5n {vdd} 252.55n 0
+ )
Xdrv_pre pre_src 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_2
Xdrv_sel sel_src 0 0 vpwr vpwr sel0 sky130_fd_sc_hd__buf_2
Xdrv_sel1 0 0 0 vpwr vpwr sel1 sky130_fd_sc_hd__buf_2
Xdrv_sel2 0 0 0 vpwr vpwr sel2 sky130_fd_sc_hd__buf_2
Xdrv_sel3 0 0 0 vpwr vpwr sel3 sky130_fd_sc_hd__buf_2
Xdrv_wden 0 0 0 vpwr vpwr wden sky130_fd_sc_hd__buf_2
Xdrv_din 0 0 0 vpwr vpwr din sky130_fd_sc_hd__buf_2

* BITLINES
VBL bl_src 0 PWL(0 {vdd} 0.5n {vdd} 0.6n {vdd} 8.5n {vdd} 8.6n {vdd-split} 16.5n {vdd-split}
+ 16.6n {vdd} 24.5n {vdd} 24.6n {vdd-split} 32.5n {vdd-split} 32.6n {vdd} 40.5n {vdd}
+ 40.6n {vdd-split} 48.5n {vdd-split} 48.6n {vdd} 56.5n {vdd} 56.6n {vdd-split} 64.5n {vdd-split}
+ 64.6n {vdd} 72.5n {vdd} 72.6n {vdd-split} 80.5n {vdd-split} 80.6n {vdd} 88.5n {vdd}
+ 88.6n {vdd-split} 96.5n {vdd-split} 96.6n {vdd} 104.5n {vdd} 104.6n {vdd-split} 112.5n {vdd-split}
+ 112.6n {vdd} 120.5n {vdd} 120.6n {vdd-split} 128.5n {vdd-split} 128.6n {vdd} 136.5n {vdd}
+ 136.6n {vdd-split} 144.5n {vdd-split} 144.6n {vdd} 152.5n {vdd} 152.6n {vdd-split} 160.5n {vdd-split}
+ 160.6n {vdd} 168.5n {vdd} 168.6n {vdd-split} 176.5n {vdd-split} 176.6n {vdd} 184.5n {vdd}
+ 184.6n {vdd-split} 192.5n {vdd-split} 192.6n {vdd} 200.5n {vdd} 200.6n {vdd-split} 208.5n {vdd-split}
+ 208.6n {vdd} 216.5n {vdd} 216.6n {vdd-split} 224.5n {vdd-split} 224.6n {vdd} 232.5n {vdd}
+ 232.6n {vdd} 240.5n {vdd} 240.6n {vdd-split} 248.5n {vdd-split} 248.6n {vdd-split}
+ )
VBLB blb_src 0 PWL(0 {vdd} 0.5n {vdd} 0.6n {vdd-split} 8.5n {vdd-split} 8.6n {vdd} 16.5n {vdd}
+ 16.6n {vdd-split} 24.5n {vdd-split} 24.6n {vdd} 32.5n {vdd} 32.6n {vdd-split} 40.5n {vdd-split}
+ 40.6n {vdd} 48.5n {vdd} 48.6n {vdd-split} 56.5n {vdd-split} 56.6n {vdd} 64.5n {vdd}
+ 64.6n {vdd-split} 72.5n {vdd-split} 72.6n {vdd} 80.5n {vdd} 80.6n {vdd-split} 88.5n {vdd-split}
+ 88.6n {vdd} 96.5n {vdd} 96.6n {vdd-split} 104.5n {vdd-split} 104.6n {vdd} 112.5n {vdd}
+ 112.6n {vdd-split} 120.5n {vdd-split} 120.6n {vdd} 128.5n {vdd} 128.6n {vdd-split} 136.5n {vdd-split}
+ 136.6n {vdd} 144.5n {vdd} 144.6n {vdd-split} 152.5n {vdd-split} 152.6n {vdd} 160.5n {vdd}
+ 160.6n {vdd-split} 168.5n {vdd-split} 168.6n {vdd} 176.5n {vdd} 176.6n {vdd-split} 184.5n {vdd-split}
+ 184.6n {vdd} 192.5n {vdd} 192.6n {vdd-split} 200.5n {vdd-split} 200.6n {vdd} 208.5n {vdd}
+ 208.6n {vdd-split} 216.5n {vdd-split} 216.6n {vdd} 224.5n {vdd} 224.6n {vdd-split} 232.5n {vdd-split}
+ 232.6n {vdd-split} 240.5n {vdd-split} 240.6n {vdd} 248.5n {vdd} 248.6n {vdd}
+ )
RBL bl_src bl0 1k
RBLB blb_src blb0 1k
CBL0 bl0 0 25f
CBLB0 blb0 0 25f
CBL1 bl1 0 25f
CBLB1 blb1 0 25f
CBL2 bl2 0 25f
CBLB2 blb2 0 25f
CBL3 bl3 0 25f
CBLB3 blb3 0 25f

.include slice_fixture.spice
.ic v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}

* STRIKES
* Q/(tf - tr) (exp(-t/tf) - exp(-t/tr)) with Q = 40 fC, tr = 10 ps and tf = 100 ps, drawn out of a node
* holding 1 and into a node holding 0. Two strikes in each read: one after the decision with SAE high,
* one in the hold that follows. The last four reads strike SET_N or RESET_N while the sense amplifier decides.
.param amplitude = {40f / (100p - 10p)}
* x1: read, hold, storing 1 then 0
Istrike1 xlatch.x1 0 EXP(0 {amplitude} 3.4n 10p 3.4n 100p)
Istrike2 xlatch.x1 0 EXP(0 {amplitude} 7n 10p 7n 100p)
Istrike3 0 xlatch.x1 EXP(0 {amplitude} 11.4n 10p 11.4n 100p)
Istrike4 0 xlatch.x1 EXP(0 {amplitude} 15n 10p 15n 100p)
* x2: read, hold, storing 1 then 0
Istrike5 0 xlatch.x2 EXP(0 {amplitude} 19.4n 10p 19.4n 100p)
Istrike6 0 xlatch.x2 EXP(0 {amplitude} 23n 10p 23n 100p)
Istrike7 xlatch.x2 0 EXP(0 {amplitude} 27.4n 10p 27.4n 100p)
Istrike8 xlatch.x2 0 EXP(0 {amplitude} 31n 10p 31n 100p)
* x3: read, hold, storing 1 then 0
Istrike9 xlatch.x3 0 EXP(0 {amplitude} 35.4n 10p 35.4n 100p)
Istrike10 xlatch.x3 0 EXP(0 {amplitude} 39n 10p 39n 100p)
Istrike11 0 xlatch.x3 EXP(0 {amplitude} 43.4n 10p 43.4n 100p)
Istrike12 0 xlatch.x3 EXP(0 {amplitude} 47n 10p 47n 100p)
* x4: read, hold, storing 1 then 0
Istrike13 0 xlatch.x4 EXP(0 {amplitude} 51.4n 10p 51.4n 100p)
Istrike14 0 xlatch.x4 EXP(0 {amplitude} 55n 10p 55n 100p)
Istrike15 xlatch.x4 0 EXP(0 {amplitude} 59.4n 10p 59.4n 100p)
Istrike16 xlatch.x4 0 EXP(0 {amplitude} 63n 10p 63n 100p)
* set_drive2: read, hold, storing 1 then 0
Istrike17 xlatch.set_drive2 0 EXP(0 {amplitude} 67.4n 10p 67.4n 100p)
Istrike18 0 xlatch.set_drive2 EXP(0 {amplitude} 71n 10p 71n 100p)
Istrike19 0 xlatch.set_drive2 EXP(0 {amplitude} 75.4n 10p 75.4n 100p)
Istrike20 0 xlatch.set_drive2 EXP(0 {amplitude} 79n 10p 79n 100p)
* set_drive4: read, hold, storing 1 then 0
Istrike21 xlatch.set_drive4 0 EXP(0 {amplitude} 83.4n 10p 83.4n 100p)
Istrike22 0 xlatch.set_drive4 EXP(0 {amplitude} 87n 10p 87n 100p)
Istrike23 0 xlatch.set_drive4 EXP(0 {amplitude} 91.4n 10p 91.4n 100p)
Istrike24 0 xlatch.set_drive4 EXP(0 {amplitude} 95n 10p 95n 100p)
* reset_drive1: read, hold, storing 1 then 0
Istrike25 0 xlatch.reset_drive1 EXP(0 {amplitude} 99.4n 10p 99.4n 100p)
Istrike26 0 xlatch.reset_drive1 EXP(0 {amplitude} 103n 10p 103n 100p)
Istrike27 xlatch.reset_drive1 0 EXP(0 {amplitude} 107.4n 10p 107.4n 100p)
Istrike28 0 xlatch.reset_drive1 EXP(0 {amplitude} 111n 10p 111n 100p)
* reset_drive3: read, hold, storing 1 then 0
Istrike29 0 xlatch.reset_drive3 EXP(0 {amplitude} 115.4n 10p 115.4n 100p)
Istrike30 0 xlatch.reset_drive3 EXP(0 {amplitude} 119n 10p 119n 100p)
Istrike31 xlatch.reset_drive3 0 EXP(0 {amplitude} 123.4n 10p 123.4n 100p)
Istrike32 0 xlatch.reset_drive3 EXP(0 {amplitude} 127n 10p 127n 100p)
* set_stack2: read, hold, storing 1 then 0
Istrike33 0 xlatch.set_stack2 EXP(0 {amplitude} 131.4n 10p 131.4n 100p)
Istrike34 0 xlatch.set_stack2 EXP(0 {amplitude} 135n 10p 135n 100p)
Istrike35 0 xlatch.set_stack2 EXP(0 {amplitude} 139.4n 10p 139.4n 100p)
Istrike36 0 xlatch.set_stack2 EXP(0 {amplitude} 143n 10p 143n 100p)
* set_stack4: read, hold, storing 1 then 0
Istrike37 0 xlatch.set_stack4 EXP(0 {amplitude} 147.4n 10p 147.4n 100p)
Istrike38 0 xlatch.set_stack4 EXP(0 {amplitude} 151n 10p 151n 100p)
Istrike39 0 xlatch.set_stack4 EXP(0 {amplitude} 155.4n 10p 155.4n 100p)
Istrike40 0 xlatch.set_stack4 EXP(0 {amplitude} 159n 10p 159n 100p)
* reset_stack1: read, hold, storing 1 then 0
Istrike41 0 xlatch.reset_stack1 EXP(0 {amplitude} 163.4n 10p 163.4n 100p)
Istrike42 0 xlatch.reset_stack1 EXP(0 {amplitude} 167n 10p 167n 100p)
Istrike43 0 xlatch.reset_stack1 EXP(0 {amplitude} 171.4n 10p 171.4n 100p)
Istrike44 0 xlatch.reset_stack1 EXP(0 {amplitude} 175n 10p 175n 100p)
* reset_stack3: read, hold, storing 1 then 0
Istrike45 0 xlatch.reset_stack3 EXP(0 {amplitude} 179.4n 10p 179.4n 100p)
Istrike46 0 xlatch.reset_stack3 EXP(0 {amplitude} 183n 10p 183n 100p)
Istrike47 0 xlatch.reset_stack3 EXP(0 {amplitude} 187.4n 10p 187.4n 100p)
Istrike48 0 xlatch.reset_stack3 EXP(0 {amplitude} 191n 10p 191n 100p)
* SET_N: read, hold, storing 1 then 0
Istrike49 0 set_n EXP(0 {amplitude} 195.4n 10p 195.4n 100p)
Istrike50 set_n 0 EXP(0 {amplitude} 199n 10p 199n 100p)
Istrike51 set_n 0 EXP(0 {amplitude} 203.4n 10p 203.4n 100p)
Istrike52 set_n 0 EXP(0 {amplitude} 207n 10p 207n 100p)
* RESET_N: read, hold, storing 1 then 0
Istrike53 reset_n 0 EXP(0 {amplitude} 211.4n 10p 211.4n 100p)
Istrike54 reset_n 0 EXP(0 {amplitude} 215n 10p 215n 100p)
Istrike55 0 reset_n EXP(0 {amplitude} 219.4n 10p 219.4n 100p)
Istrike56 reset_n 0 EXP(0 {amplitude} 223n 10p 223n 100p)
* during the decision
* 0.2 ns after sae_src starts to rise. The slice's local SAE buffer puts the sense amplifier's enable
* about 0.1 ns behind SAE, and the strikes follow it so that they land while the sense amplifier resolves.
Istrike57 reset_n 0 EXP(0 {amplitude} 226.2n 10p 226.2n 100p)
Istrike58 set_n 0 EXP(0 {amplitude} 234.2n 10p 234.2n 100p)
Istrike59 set_n 0 EXP(0 {amplitude} 242.2n 10p 242.2n 100p)
Istrike60 reset_n 0 EXP(0 {amplitude} 250.2n 10p 250.2n 100p)

* An EXP source sets no breakpoints. The 2 ps ceiling on the step resolves every 10 ps rise in place of
* forced timepoints, and costs little on one slice.
.tran 1p 258n 0 2p
.save v(vpwr) v(dout) v(xlatch.x1) v(xlatch.x2) v(xlatch.x3) v(xlatch.x4)
.save @istrike1[current] @istrike2[current] @istrike3[current] @istrike4[current] @istrike5[current] @istrike6[current] @istrike7[current] @istrike8[current] @istrike9[current] @istrike10[current] @istrike11[current] @istrike12[current] @istrike13[current] @istrike14[current] @istrike15[current] @istrike16[current] @istrike17[current] @istrike18[current] @istrike19[current] @istrike20[current] @istrike21[current] @istrike22[current] @istrike23[current] @istrike24[current] @istrike25[current] @istrike26[current] @istrike27[current] @istrike28[current] @istrike29[current] @istrike30[current] @istrike31[current] @istrike32[current] @istrike33[current] @istrike34[current] @istrike35[current] @istrike36[current] @istrike37[current] @istrike38[current] @istrike39[current] @istrike40[current] @istrike41[current] @istrike42[current] @istrike43[current] @istrike44[current] @istrike45[current] @istrike46[current] @istrike47[current] @istrike48[current] @istrike49[current] @istrike50[current] @istrike51[current] @istrike52[current] @istrike53[current] @istrike54[current] @istrike55[current] @istrike56[current] @istrike57[current] @istrike58[current] @istrike59[current] @istrike60[current]

.control
run

* STRIKE TABLE
* Onset, end of the check, start of the DOUT check and stored value of each strike, in strike order.
compose onset values 3.4n 7n 11.4n 15n 19.4n 23n 27.4n 31n 35.4n 39n 43.4n 47n 51.4n 55n 59.4n 63n 67.4n 71n 75.4n 79n 83.4n 87n 91.4n 95n 99.4n 103n 107.4n 111n 115.4n 119n 123.4n 127n 131.4n 135n 139.4n 143n 147.4n 151n 155.4n 159n 163.4n 167n 171.4n 175n 179.4n 183n 187.4n 191n 195.4n 199n 203.4n 207n 211.4n 215n 219.4n 223n 226.2n 234.2n 242.2n 250.2n
compose check_end values 6.9n 9.9n 14.9n 17.9n 22.9n 25.9n 30.9n 33.9n 38.9n 41.9n 46.9n 49.9n 54.9n 57.9n 62.9n 65.9n 70.9n 73.9n 78.9n 81.9n 86.9n 89.9n 94.9n 97.9n 102.9n 105.9n 110.9n 113.9n 118.9n 121.9n 126.9n 129.9n 134.9n 137.9n 142.9n 145.9n 150.9n 153.9n 158.9n 161.9n 166.9n 169.9n 174.9n 177.9n 182.9n 185.9n 190.9n 193.9n 198.9n 201.9n 206.9n 209.9n 214.9n 217.9n 222.9n 225.9n 230.9n 238.9n 246.9n 254.9n
compose check_from values 3.4n 7n 11.4n 15n 19.4n 23n 27.4n 31n 35.4n 39n 43.4n 47n 51.4n 55n 59.4n 63n 67.4n 71n 75.4n 79n 83.4n 87n 91.4n 95n 99.4n 103n 107.4n 111n 115.4n 119n 123.4n 127n 131.4n 135n 139.4n 143n 147.4n 151n 155.4n 159n 163.4n 167n 171.4n 175n 179.4n 183n 187.4n 191n 195.4n 199n 203.4n 207n 211.4n 215n 219.4n 223n 228n 236n 244n 252n
compose stored values 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0

* UPSETS
* An upset is DOUT past half VPWR on the wrong side after the strike, or a storage node on the wrong side
* of half VPWR at the end of the check. A strike during the decision is judged from 0.5 ns before SAE falls.
* A node or DOUT more than 10% of VPWR from its rail at the end of the check is counted as unsettled.
let supply = vecmax(v(vpwr))
let half = 0.5 * supply
let margin = 0.1 * supply
let upsets = 0
let unsettled = 0
let index = 0
while index < length(onset)
  let value = stored[index]
  let window = (time ge check_from[index]) & (time le check_end[index])
  let dout_low = vecmin(v(dout) + 10 * (1 - window))
  let dout_high = vecmax(v(dout) - 10 * (1 - window))
  let last = (time ge check_end[index] - 20p) & (time le check_end[index])
  let count = mean(last)
  let x1 = mean(v(xlatch.x1) * last) / count
  let x2 = mean(v(xlatch.x2) * last) / count
  let x3 = mean(v(xlatch.x3) * last) / count
  let x4 = mean(v(xlatch.x4) * last) / count
  let dout_end = mean(v(dout) * last) / count
  let crossed = value * (dout_low lt half) + (1 - value) * (dout_high gt half)
  let odd = value * (x1 + x3) + (1 - value) * (x2 + x4)
  let even = value * (x2 + x4) + (1 - value) * (x1 + x3)
  let flipped = (odd lt 2 * half) | (even gt 2 * half)
  let away = (odd lt 2 * (supply - margin)) | (even gt 2 * margin) | (abs(dout_end - value * supply) gt margin)
  let number = index + 1
  if crossed | flipped
    echo "upset: strike $&number"
  end
  if away
    echo "unsettled: strike $&number"
  end
  let upsets = upsets + (crossed | flipped)
  let unsettled = unsettled + away
  let index = index + 1
end
echo "upsets = $&upsets"
echo "unsettled = $&unsettled"

* DELIVERED CHARGE
* Integrated over the simulator's own timepoints.
let lowest = 400
let highest = 0
foreach source @istrike1[current] @istrike2[current] @istrike3[current] @istrike4[current] @istrike5[current] @istrike6[current] @istrike7[current] @istrike8[current] @istrike9[current] @istrike10[current] @istrike11[current] @istrike12[current] @istrike13[current] @istrike14[current] @istrike15[current] @istrike16[current] @istrike17[current] @istrike18[current] @istrike19[current] @istrike20[current] @istrike21[current] @istrike22[current] @istrike23[current] @istrike24[current] @istrike25[current] @istrike26[current] @istrike27[current] @istrike28[current] @istrike29[current] @istrike30[current] @istrike31[current] @istrike32[current] @istrike33[current] @istrike34[current] @istrike35[current] @istrike36[current] @istrike37[current] @istrike38[current] @istrike39[current] @istrike40[current] @istrike41[current] @istrike42[current] @istrike43[current] @istrike44[current] @istrike45[current] @istrike46[current] @istrike47[current] @istrike48[current] @istrike49[current] @istrike50[current] @istrike51[current] @istrike52[current] @istrike53[current] @istrike54[current] @istrike55[current] @istrike56[current] @istrike57[current] @istrike58[current] @istrike59[current] @istrike60[current]
  let charge = integ($source)
  let charge = charge[length(charge) - 1] * 1e15
  if charge lt lowest
    let lowest = charge
  end
  if charge gt highest
    let highest = charge
  end
end
let charge_min_fc = lowest
let charge_max_fc = highest
echo "charge_min_fc = $&charge_min_fc"
echo "charge_max_fc = $&charge_max_fc"
.endc

.end
