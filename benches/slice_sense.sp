col_slice sense decision, DOUT and supply charge on a 60 mV split of either sign

.include ../netlist/gates.spice
.include ../netlist/replica.spice
.include ../netlist/col_select.spice
.include ../netlist/precharge.spice
.include ../netlist/col_mux.spice
.include ../netlist/write_driver.spice
.include ../netlist/sense_amp.spice
.include ../netlist/dout_latch.spice
.include ../netlist/col_slice.spice

.param split=0.06

* SUPPLIES
VSUP vpwr 0 {vdd}
VSLICE vslice 0 {vdd}

* CONTROLS
* SAE rises at 2 ns with BL above BLB and at 6 ns with BLB above BL.
VPRE pre_src 0 PWL(0 {vdd} 1n {vdd})
VSEL sel_src 0 PWL(0 {vdd} 1n {vdd})
VSAE sae_src 0 PWL(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0)
Xdrv_pre pre_src 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_2
Xdrv_sel sel_src 0 0 vpwr vpwr sel0 sky130_fd_sc_hd__buf_2
Xdrv_sel1 0 0 0 vpwr vpwr sel1 sky130_fd_sc_hd__buf_2
Xdrv_sel2 0 0 0 vpwr vpwr sel2 sky130_fd_sc_hd__buf_2
Xdrv_sel3 0 0 0 vpwr vpwr sel3 sky130_fd_sc_hd__buf_2
Xdrv_low 0 0 0 vpwr vpwr low sky130_fd_sc_hd__buf_2
Xdrv_wden low 0 0 vpwr vpwr wden sky130_fd_sc_hd__buf_2
Xdrv_din low 0 0 vpwr vpwr din sky130_fd_sc_hd__buf_2

* BITLINES
VBL bl_src 0 PWL(0 {vdd} 4n {vdd} 4.1n {vdd-split})
VBLB blb_src 0 PWL(0 {vdd-split} 4n {vdd-split} 4.1n {vdd})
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

.save v(sae) v(set_n) v(reset_n) v(split) v(dout) i(vslice)
.tran 10p 9n

* READ 1
.meas tran sae_rise1 when v(sae)='vdd/2' rise=1
.meas tran set_fall when v(set_n)='vdd/2' fall=1
.meas tran dout_rise when v(dout)='vdd/2' rise=1
.meas tran split_rise1 when v(split)='vdd/2' rise=1
.meas tran dout_read1 find v(dout) at=3.4n
.meas tran charge1 integ i(vslice) from=1.9n to=5.9n

* READ 0
.meas tran sae_rise2 when v(sae)='vdd/2' rise=2
.meas tran reset_fall when v(reset_n)='vdd/2' fall=1 td=5n
.meas tran dout_fall when v(dout)='vdd/2' fall=1 td=5n
.meas tran split_rise2 when v(split)='vdd/2' rise=2
.meas tran dout_read0 find v(dout) at=7.4n
.meas tran charge0 integ i(vslice) from=5.9n to=9n

* FIGURES
.meas tran decision_ns param='max(set_fall - sae_rise1, reset_fall - sae_rise2)*1e9'
.meas tran sae_to_dout_ns param='max(dout_rise - sae_rise1, dout_fall - sae_rise2)*1e9'
.meas tran sae_to_split_ns param='max(split_rise1 - sae_rise1, split_rise2 - sae_rise2)*1e9'
.meas tran sense_errors param='(dout_read1 < vdd/2) + (dout_read0 > vdd/2)'
.meas tran read_charge_fc param='-min(charge1, charge0)*1e15'

.end
