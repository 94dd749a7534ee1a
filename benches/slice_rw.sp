col_slice writes and reads the far cell of a 16-cell column

.include ../build/netlist/dice_cell.spice
.include ../netlist/gates.spice
.include ../netlist/replica.spice
.include ../netlist/col_select.spice
.include ../netlist/precharge.spice
.include ../netlist/col_mux.spice
.include ../netlist/write_driver.spice
.include ../netlist/sense_amp.spice
.include ../netlist/dout_latch.spice
.include ../netlist/col_slice.spice

* SUPPLIES
VSUP vpwr 0 {vdd}
VSLICE vslice 0 {vdd}

* STIMULUS
* Four 12 ns cycles starting at 1, 13, 25 and 37 ns: write 1, read, write 0, read.
VPRE pre_src 0 PWL(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0
+ 25n 0 25.05n {vdd} 28n {vdd} 28.05n 0 37n 0 37.05n {vdd} 39n {vdd} 39.05n 0)
VSEL sel_src 0 PWL(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0
+ 25n 0 25.05n {vdd} 28n {vdd} 28.05n 0 37n 0 37.05n {vdd} 39n {vdd} 39.05n 0)
VWDEN wden_src 0 PWL(0 0 1n 0 1.05n {vdd} 3.8n {vdd} 3.85n 0 25n 0 25.05n {vdd} 27.8n {vdd} 27.85n 0)
VDIN din_src 0 PWL(0 0 0.5n 0 0.55n {vdd} 24.5n {vdd} 24.55n 0)
VWL wl_src 0 PWL(0 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0 13.5n 0 13.55n {vdd} 14.5n {vdd} 14.55n 0
+ 25.5n 0 25.55n {vdd} 27.5n {vdd} 27.55n 0 37.5n 0 37.55n {vdd} 38.5n {vdd} 38.55n 0)
VSAE sae_src 0 PWL(0 0 13.7n 0 13.75n {vdd} 16n {vdd} 16.05n 0 37.7n 0 37.75n {vdd} 40n {vdd} 40.05n 0)

* DRIVERS
Xdrv_pre pre_src 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_2
Xdrv_sel sel_src 0 0 vpwr vpwr sel0 sky130_fd_sc_hd__buf_2
Xdrv_sel1 0 0 0 vpwr vpwr sel1 sky130_fd_sc_hd__buf_2
Xdrv_sel2 0 0 0 vpwr vpwr sel2 sky130_fd_sc_hd__buf_2
Xdrv_sel3 0 0 0 vpwr vpwr sel3 sky130_fd_sc_hd__buf_2
Xdrv_wden wden_src 0 0 vpwr vpwr wden sky130_fd_sc_hd__buf_2
Xdrv_din din_src 0 0 vpwr vpwr din sky130_fd_sc_hd__buf_2
Xdrv_wl wl_src 0 0 vpwr vpwr wl sky130_fd_sc_hd__buf_4

* COLUMN 0
Xcell0 bl0 blb0 0 vpwr 0 dice_cell
Xcell1 bl0 blb0 0 vpwr 0 dice_cell
Xcell2 bl0 blb0 0 vpwr 0 dice_cell
Xcell3 bl0 blb0 0 vpwr 0 dice_cell
Xcell4 bl0 blb0 0 vpwr 0 dice_cell
Xcell5 bl0 blb0 0 vpwr 0 dice_cell
Xcell6 bl0 blb0 0 vpwr 0 dice_cell
Xcell7 bl0 blb0 0 vpwr 0 dice_cell
Xcell8 bl0 blb0 0 vpwr 0 dice_cell
Xcell9 bl0 blb0 0 vpwr 0 dice_cell
Xcell10 bl0 blb0 0 vpwr 0 dice_cell
Xcell11 bl0 blb0 0 vpwr 0 dice_cell
Xcell12 bl0 blb0 0 vpwr 0 dice_cell
Xcell13 bl0 blb0 0 vpwr 0 dice_cell
Xcell14 bl0 blb0 0 vpwr 0 dice_cell
Xcell15 bl0 blb0 wl vpwr 0 dice_cell

* WIRE-LOAD ESTIMATES
* Bitline and wordline at 0.15 fF/um. Columns 1 to 3 carry a lumped 25 fF for their cells and wire.
CBL0 bl0 0 9.6f
CBLB0 blb0 0 9.6f
CWL wl 0 12f
CBL1 bl1 0 25f
CBLB1 blb1 0 25f
CBL2 bl2 0 25f
CBLB2 blb2 0 25f
CBL3 bl3 0 25f
CBLB3 blb3 0 25f

.include slice_fixture.spice

* INITIAL STATE
* Every cell holds 0, which the far cell's first write must overturn.
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic v(xcell0.x1)=0 v(xcell0.x3)=0 v(xcell0.x2)={vdd} v(xcell0.x4)={vdd}
.ic v(xcell1.x1)=0 v(xcell1.x3)=0 v(xcell1.x2)={vdd} v(xcell1.x4)={vdd}
.ic v(xcell2.x1)=0 v(xcell2.x3)=0 v(xcell2.x2)={vdd} v(xcell2.x4)={vdd}
.ic v(xcell3.x1)=0 v(xcell3.x3)=0 v(xcell3.x2)={vdd} v(xcell3.x4)={vdd}
.ic v(xcell4.x1)=0 v(xcell4.x3)=0 v(xcell4.x2)={vdd} v(xcell4.x4)={vdd}
.ic v(xcell5.x1)=0 v(xcell5.x3)=0 v(xcell5.x2)={vdd} v(xcell5.x4)={vdd}
.ic v(xcell6.x1)=0 v(xcell6.x3)=0 v(xcell6.x2)={vdd} v(xcell6.x4)={vdd}
.ic v(xcell7.x1)=0 v(xcell7.x3)=0 v(xcell7.x2)={vdd} v(xcell7.x4)={vdd}
.ic v(xcell8.x1)=0 v(xcell8.x3)=0 v(xcell8.x2)={vdd} v(xcell8.x4)={vdd}
.ic v(xcell9.x1)=0 v(xcell9.x3)=0 v(xcell9.x2)={vdd} v(xcell9.x4)={vdd}
.ic v(xcell10.x1)=0 v(xcell10.x3)=0 v(xcell10.x2)={vdd} v(xcell10.x4)={vdd}
.ic v(xcell11.x1)=0 v(xcell11.x3)=0 v(xcell11.x2)={vdd} v(xcell11.x4)={vdd}
.ic v(xcell12.x1)=0 v(xcell12.x3)=0 v(xcell12.x2)={vdd} v(xcell12.x4)={vdd}
.ic v(xcell13.x1)=0 v(xcell13.x3)=0 v(xcell13.x2)={vdd} v(xcell13.x4)={vdd}
.ic v(xcell14.x1)=0 v(xcell14.x3)=0 v(xcell14.x2)={vdd} v(xcell14.x4)={vdd}
.ic v(xcell15.x1)=0 v(xcell15.x3)=0 v(xcell15.x2)={vdd} v(xcell15.x4)={vdd}

* PROBES
EDIFF bl_diff 0 bl0 blb0 1

.save v(bl_diff) v(wl) v(pre_n) v(sae) v(bl0) v(blb0) v(dout) v(set_n) v(reset_n)
.save v(xcell15.x1) v(xcell15.x2) v(xcell15.x3) v(xcell15.x4)
.tran 5p 49n

* WRITE 1, CYCLE 1
.meas tran wl_rise1 when v(wl)='vdd/2' rise=1
.meas tran x1_up when v(xcell15.x1)='vdd/2' rise=1
.meas tran x3_up when v(xcell15.x3)='vdd/2' rise=1
.meas tran x2_down when v(xcell15.x2)='vdd/2' fall=1
.meas tran x4_down when v(xcell15.x4)='vdd/2' fall=1
.meas tran write1_ns param='(max(max(x1_up, x3_up), max(x2_down, x4_down)) - wl_rise1)*1e9'

* PRECHARGE AFTER WRITE 1
.meas tran pre_fall1 when v(pre_n)='vdd/2' fall=1
.meas tran blb_back1 when v(blb0)='vdd-0.05' rise=1 td=3n
.meas tran equal1 when v(bl_diff)=0.02 fall=1 td=3n
.meas tran precharge1_ns param='(max(blb_back1, equal1) - pre_fall1)*1e9'

* READ 1, CYCLE 2
.meas tran sae_rise1 when v(sae)='vdd/2' rise=1
.meas tran split_read1 find v(bl_diff) when v(sae)='vdd/2' rise=1
.meas tran set_fall when v(set_n)='vdd/2' fall=1
.meas tran dout_up when v(dout)='0.9*vdd' rise=1
.meas tran dout_read1 find v(dout) at=20n

* WRITE 0, CYCLE 3
.meas tran wl_rise3 when v(wl)='vdd/2' rise=3
.meas tran x1_down when v(xcell15.x1)='vdd/2' fall=1
.meas tran x3_down when v(xcell15.x3)='vdd/2' fall=1
.meas tran x2_up when v(xcell15.x2)='vdd/2' rise=1
.meas tran x4_up when v(xcell15.x4)='vdd/2' rise=1
.meas tran write0_ns param='(max(max(x1_down, x3_down), max(x2_up, x4_up)) - wl_rise3)*1e9'

* PRECHARGE AFTER WRITE 0
.meas tran pre_fall3 when v(pre_n)='vdd/2' fall=3
.meas tran bl_back3 when v(bl0)='vdd-0.05' rise=1 td=27n
.meas tran equal3 when v(bl_diff)=-0.02 rise=1 td=27n
.meas tran precharge0_ns param='(max(bl_back3, equal3) - pre_fall3)*1e9'

* READ 0, CYCLE 4
.meas tran sae_rise2 when v(sae)='vdd/2' rise=2
.meas tran split_read0 find v(bl_diff) when v(sae)='vdd/2' rise=2
.meas tran reset_fall when v(reset_n)='vdd/2' fall=1
.meas tran dout_down when v(dout)='0.1*vdd' fall=1
.meas tran dout_read0 find v(dout) at=44n

* FIGURES
.meas tran write_ns param='max(write1_ns, write0_ns)'
.meas tran precharge_ns param='max(precharge1_ns, precharge0_ns)'
.meas tran decision_ns param='max(set_fall - sae_rise1, reset_fall - sae_rise2)*1e9'
.meas tran sae_to_dout_ns param='max(dout_up - sae_rise1, dout_down - sae_rise2)*1e9'
.meas tran split_mv param='min(split_read1, -split_read0)*1e3'
.meas tran read_errors param='(dout_read1 < vdd/2) + (dout_read0 > vdd/2)'

.end
