col_slice systematic offset of each column address, nominal devices

.include ../netlist/gates.spice
.include ../netlist/replica.spice
.include ../netlist/col_select.spice
.include ../netlist/precharge.spice
.include ../netlist/col_mux.spice
.include ../netlist/write_driver.spice
.include ../netlist/sense_amp.spice
.include ../netlist/dout_latch.spice
.include ../netlist/col_slice.spice

* One slow ramp of 1 mV an edge from -40 mV, the grid of the offset bench's fine ramp,
* on all four columns at once; only the selected column reaches the data lines.
.param col=0
.param first=2n period=3n start=-0.040 step=0.001 common='vdd-0.05'
.param slope='step/period' stop=245n
.param diff_begin='start-first*slope' diff_end='start+(stop-first)*slope'

* SUPPLIES
VSUP vpwr 0 {vdd}
VSLICE vslice 0 {vdd}

* CONTROLS
VPRE pre_src 0 PWL(0 {vdd} 1n {vdd})
VSEL0 sel0_src 0 {col == 0 ? vdd : 0}
VSEL1 sel1_src 0 {col == 1 ? vdd : 0}
VSEL2 sel2_src 0 {col == 2 ? vdd : 0}
VSEL3 sel3_src 0 {col == 3 ? vdd : 0}
VSAE sae_src 0 PWL(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 5n 0) r=2n
Xdrv_pre pre_src 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_2
Xdrv_sel0 sel0_src 0 0 vpwr vpwr sel0 sky130_fd_sc_hd__buf_2
Xdrv_sel1 sel1_src 0 0 vpwr vpwr sel1 sky130_fd_sc_hd__buf_2
Xdrv_sel2 sel2_src 0 0 vpwr vpwr sel2 sky130_fd_sc_hd__buf_2
Xdrv_sel3 sel3_src 0 0 vpwr vpwr sel3 sky130_fd_sc_hd__buf_2
Xdrv_wden 0 0 0 vpwr vpwr wden sky130_fd_sc_hd__buf_2
Xdrv_din 0 0 0 vpwr vpwr din sky130_fd_sc_hd__buf_2

* BITLINE RAMP
VBL bl_src 0 PWL(0 {common+diff_begin/2} {stop} {common+diff_end/2})
VBLB blb_src 0 PWL(0 {common-diff_begin/2} {stop} {common-diff_end/2})
RBL0 bl_src bl0 1k
RBLB0 blb_src blb0 1k
RBL1 bl_src bl1 1k
RBLB1 blb_src blb1 1k
RBL2 bl_src bl2 1k
RBLB2 blb_src blb2 1k
RBL3 bl_src bl3 1k
RBLB3 blb_src blb3 1k
CBL0 bl0 0 25f
CBLB0 blb0 0 25f
CBL1 bl1 0 25f
CBLB1 blb1 0 25f
CBL2 bl2 0 25f
CBLB2 blb2 0 25f
CBL3 bl3 0 25f
CBLB3 blb3 0 25f

.include slice_fixture.spice

.save v(dout) v(vpwr)

* FIRST ONE
* At the offset bench's 10 ps step and stopping once DOUT passes 1 V: the first
* SAE edge after which DOUT reads 1 gives the offset, and a 1 on the very first edge
* prints 1000 mV to fail the row. The ramp's first edge, period, start and step are
* repeated here from the .param lines above. A stop set before reset does not survive it.
.control
let column = 0
while column < 4
  alterparam col = $&column
  reset
  stop when v(dout) > 1.0
  tran 10p 245n
  let half = 0.5 * v(vpwr)[0]
  let flip = 0
  meas tran flip when v(dout)=$&half rise=1
  let edge = floor((flip - 2e-9) / 3e-9)
  let offset = 1000
  if edge > 0
    let offset = (-0.040 + (edge - 0.5) * 0.001) * 1e3
  end
  if column = 0
    echo "offset_col0_mv = $&offset"
  end
  if column = 1
    echo "offset_col1_mv = $&offset"
  end
  if column = 2
    echo "offset_col2_mv = $&offset"
  end
  if column = 3
    echo "offset_col3_mv = $&offset"
  end
  let column = column + 1
end
.endc

.end
