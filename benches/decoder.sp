noodice row decoder, one wordline for every address

* DR-1. Every row and column address is applied with the enable low, then ACT
* rises with PRE_N and DONE_N high. The count of wordlines above half of VPWR must
* be one while ACT is high and zero while it is low, and exactly the replica
* wordline of the chosen tap must rise with it. Address a is applied from
* 2 + 10a ns, with column address a mod 4 and row a / 4; FAST_TAP is a's low bit.
* The last access is ended by DONE_N, as the replica ends a real one.

Vvpwr VPWR 0 {vdd}
Vdrive VDRIVE 0 {vdd}

Xdut RA0 RA1 RA2 RA3 SEL0 SEL1 SEL2 SEL3 FAST_TAP ACT PRE_N DONE_N WDEN
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ RWL_FAST RWL_MARGIN WDEN_G VPWR 0 row_decoder
.include netlist/row_decoder.spice
.include netlist/gates.spice

* INPUTS
* Each through a kit buffer from an ideal edge, as the sequencer's flops would drive them.
Vra0 ra0_source 0 PULSE(0 {vdd} 42n 0.1n 0.1n 39.9n 80n)
Vra1 ra1_source 0 PULSE(0 {vdd} 82n 0.1n 0.1n 79.9n 160n)
Vra2 ra2_source 0 PULSE(0 {vdd} 162n 0.1n 0.1n 159.9n 320n)
Vra3 ra3_source 0 PULSE(0 {vdd} 322n 0.1n 0.1n 319.9n 640n)
Vsel0 sel0_source 0 PULSE(0 {vdd} 2n 0.1n 0.1n 9.9n 40n)
Vsel1 sel1_source 0 PULSE(0 {vdd} 12n 0.1n 0.1n 9.9n 40n)
Vsel2 sel2_source 0 PULSE(0 {vdd} 22n 0.1n 0.1n 9.9n 40n)
Vsel3 sel3_source 0 PULSE(0 {vdd} 32n 0.1n 0.1n 9.9n 40n)
Vfast fast_source 0 PULSE(0 {vdd} 12n 0.1n 0.1n 9.9n 20n)
Vact act_source 0 PULSE(0 {vdd} 5n 0.1n 0.1n 3.9n 10n)
Vdone done_source 0 PWL(0 {vdd} 638.6n {vdd} 638.7n 0)
Xdrive_ra0 ra0_source 0 0 VDRIVE VDRIVE RA0 sky130_fd_sc_hd__buf_2
Xdrive_ra1 ra1_source 0 0 VDRIVE VDRIVE RA1 sky130_fd_sc_hd__buf_2
Xdrive_ra2 ra2_source 0 0 VDRIVE VDRIVE RA2 sky130_fd_sc_hd__buf_2
Xdrive_ra3 ra3_source 0 0 VDRIVE VDRIVE RA3 sky130_fd_sc_hd__buf_2
Xdrive_sel0 sel0_source 0 0 VDRIVE VDRIVE SEL0 sky130_fd_sc_hd__buf_4
Xdrive_sel1 sel1_source 0 0 VDRIVE VDRIVE SEL1 sky130_fd_sc_hd__buf_4
Xdrive_sel2 sel2_source 0 0 VDRIVE VDRIVE SEL2 sky130_fd_sc_hd__buf_4
Xdrive_sel3 sel3_source 0 0 VDRIVE VDRIVE SEL3 sky130_fd_sc_hd__buf_4
Xdrive_fast fast_source 0 0 VDRIVE VDRIVE FAST_TAP sky130_fd_sc_hd__buf_2
Xdrive_act act_source 0 0 VDRIVE VDRIVE ACT sky130_fd_sc_hd__buf_2
Xdrive_done done_source 0 0 VDRIVE VDRIVE DONE_N sky130_fd_sc_hd__buf_2
Xdrive_pre VDRIVE 0 0 VDRIVE VDRIVE PRE_N sky130_fd_sc_hd__buf_2
Xdrive_wden 0 0 0 VDRIVE VDRIVE WDEN sky130_fd_sc_hd__buf_2
Csel0 SEL0 0 22f
Csel1 SEL1 0 22f
Csel2 SEL2 0 22f
Csel3 SEL3 0 22f
Cwden WDEN_G 0 12f

* LOADS
* 16 cells of four access gates and 80 um of wire on every wordline.
.subckt wordline_load WL
XN 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=0 as=0 pd=0 ps=0
C WL 0 12f
.ends wordline_load
Xload_rwl_fast RWL_FAST wordline_load
Xload_rwl_margin RWL_MARGIN wordline_load
Xload0_0 WL0_0 wordline_load
Xload0_1 WL0_1 wordline_load
Xload0_2 WL0_2 wordline_load
Xload0_3 WL0_3 wordline_load
Xload1_0 WL1_0 wordline_load
Xload1_1 WL1_1 wordline_load
Xload1_2 WL1_2 wordline_load
Xload1_3 WL1_3 wordline_load
Xload2_0 WL2_0 wordline_load
Xload2_1 WL2_1 wordline_load
Xload2_2 WL2_2 wordline_load
Xload2_3 WL2_3 wordline_load
Xload3_0 WL3_0 wordline_load
Xload3_1 WL3_1 wordline_load
Xload3_2 WL3_2 wordline_load
Xload3_3 WL3_3 wordline_load
Xload4_0 WL4_0 wordline_load
Xload4_1 WL4_1 wordline_load
Xload4_2 WL4_2 wordline_load
Xload4_3 WL4_3 wordline_load
Xload5_0 WL5_0 wordline_load
Xload5_1 WL5_1 wordline_load
Xload5_2 WL5_2 wordline_load
Xload5_3 WL5_3 wordline_load
Xload6_0 WL6_0 wordline_load
Xload6_1 WL6_1 wordline_load
Xload6_2 WL6_2 wordline_load
Xload6_3 WL6_3 wordline_load
Xload7_0 WL7_0 wordline_load
Xload7_1 WL7_1 wordline_load
Xload7_2 WL7_2 wordline_load
Xload7_3 WL7_3 wordline_load
Xload8_0 WL8_0 wordline_load
Xload8_1 WL8_1 wordline_load
Xload8_2 WL8_2 wordline_load
Xload8_3 WL8_3 wordline_load
Xload9_0 WL9_0 wordline_load
Xload9_1 WL9_1 wordline_load
Xload9_2 WL9_2 wordline_load
Xload9_3 WL9_3 wordline_load
Xload10_0 WL10_0 wordline_load
Xload10_1 WL10_1 wordline_load
Xload10_2 WL10_2 wordline_load
Xload10_3 WL10_3 wordline_load
Xload11_0 WL11_0 wordline_load
Xload11_1 WL11_1 wordline_load
Xload11_2 WL11_2 wordline_load
Xload11_3 WL11_3 wordline_load
Xload12_0 WL12_0 wordline_load
Xload12_1 WL12_1 wordline_load
Xload12_2 WL12_2 wordline_load
Xload12_3 WL12_3 wordline_load
Xload13_0 WL13_0 wordline_load
Xload13_1 WL13_1 wordline_load
Xload13_2 WL13_2 wordline_load
Xload13_3 WL13_3 wordline_load
Xload14_0 WL14_0 wordline_load
Xload14_1 WL14_1 wordline_load
Xload14_2 WL14_2 wordline_load
Xload14_3 WL14_3 wordline_load
Xload15_0 WL15_0 wordline_load
Xload15_1 WL15_1 wordline_load
Xload15_2 WL15_2 wordline_load
Xload15_3 WL15_3 wordline_load

.save v(vpwr) v(act) v(done_n) v(xdut.en) v(rwl_fast) v(rwl_margin)
.save v(wl0_0) v(wl0_1) v(wl0_2) v(wl0_3) v(wl1_0) v(wl1_1) v(wl1_2) v(wl1_3) v(wl2_0) v(wl2_1) v(wl2_2) v(wl2_3)
.save v(wl3_0) v(wl3_1) v(wl3_2) v(wl3_3) v(wl4_0) v(wl4_1) v(wl4_2) v(wl4_3) v(wl5_0) v(wl5_1) v(wl5_2) v(wl5_3)
.save v(wl6_0) v(wl6_1) v(wl6_2) v(wl6_3) v(wl7_0) v(wl7_1) v(wl7_2) v(wl7_3) v(wl8_0) v(wl8_1) v(wl8_2) v(wl8_3)
.save v(wl9_0) v(wl9_1) v(wl9_2) v(wl9_3) v(wl10_0) v(wl10_1) v(wl10_2) v(wl10_3) v(wl11_0) v(wl11_1) v(wl11_2)
.save v(wl11_3) v(wl12_0) v(wl12_1) v(wl12_2) v(wl12_3) v(wl13_0) v(wl13_1) v(wl13_2) v(wl13_3) v(wl14_0)
.save v(wl14_1) v(wl14_2) v(wl14_3) v(wl15_0) v(wl15_1) v(wl15_2) v(wl15_3)

.control
tran 0.1n 642n 0 0.1n
let vdd = v(vpwr)[0]
let half = vdd / 2
let wrong = 0
let slowest = 0
let address = 0
while address < 64
  let start = 2n + address * 10n
  let before = start + 2.5n
  let during = start + 6.5n
  let level = 0
  let open = 0
  let row = 0
  while row < 16
    let column = 0
    while column < 4
      set name = "wl{$&row}_{$&column}"
      meas tran idle find v($name) at=$&before
      meas tran active find v($name) at=$&during
      if idle > half
        let level = level + 1
      end
      if active > half
        let open = open + 1
      end
      let column = column + 1
    end
    let row = row + 1
  end
  if level > 0
    let wrong = wrong + 1
  end
  if open <> 1
    let wrong = wrong + 1
  end

  * replica wordlines: the fast one for odd addresses, the margin one for even
  meas tran fast_idle find v(rwl_fast) at=$&before
  meas tran margin_idle find v(rwl_margin) at=$&before
  meas tran fast_active find v(rwl_fast) at=$&during
  meas tran margin_active find v(rwl_margin) at=$&during
  let odd = address - 2 * floor(address / 2)
  let got_fast = 0
  if fast_active > half
    let got_fast = 1
  end
  let got_margin = 0
  if margin_active > half
    let got_margin = 1
  end
  let not_odd = 1 - odd
  if fast_idle > half
    let wrong = wrong + 1
  end
  if margin_idle > half
    let wrong = wrong + 1
  end
  if got_fast <> odd
    let wrong = wrong + 1
  end
  if got_margin <> not_odd
    let wrong = wrong + 1
  end

  let row = floor(address / 4)
  let column = address - 4 * row
  set name = "wl{$&row}_{$&column}"
  meas tran delay trig v(xdut.en) val=$&half rise=1 from=$&start targ v($name) val=$&half rise=1 from=$&start
  if delay > slowest
    let slowest = delay
  end
  let address = address + 1
end
echo "one_hot_errors = $&wrong"
let slowest_ns = slowest * 1e9
echo "enable_to_wl_ns = $&slowest_ns"

* the last access, row 15 at column address 3, is closed by DONE_N
meas tran kill trig v(done_n) val=$&half fall=1 from=638n targ v(wl15_3) val=$&half fall=1 from=638n
meas tran kill_tap trig v(done_n) val=$&half fall=1 from=638n targ v(rwl_fast) val=$&half fall=1 from=638n
let done_to_wl_ns = kill * 1e9
let done_to_rwl_ns = kill_tap * 1e9
echo "done_to_wl_ns = $&done_to_wl_ns"
echo "done_to_rwl_ns = $&done_to_rwl_ns"
.endc
.end
