noodice replica interlock with the sense amplifiers never reporting a split

* Two fast reads of the far word with SPLIT0 to SPLIT3 held low, as if no sense
* amplifier decided. The sense timeout must end each access, so PRE_N returns, the
* request clears and the second read runs as the first. The periphery is real
* (sequencer, decoder, replica, column selects, four slices and their DOUT latches);
* the array is left out and each bitline is a 25 fF load.

.include netlist/gates.spice
.include netlist/row_decoder.spice
.include netlist/replica.spice
.include netlist/precharge.spice
.include netlist/col_mux.spice
.include netlist/write_driver.spice
.include netlist/sense_amp.spice
.include netlist/dout_latch.spice
.include netlist/col_slice.spice
.include netlist/col_select.spice
.include build/netlist/sequencer.spice

Vvpwr VPWR 0 {vdd}
Vdrive VDRIVE 0 {vdd}

* PINS
* RST_N low with one clock edge, then reads of address 63 (row 15, column address 3) at 5 and 17 ns.
Vclk clk_source 0 PWL(0 0 1n 0 1.1n {vdd} 1.5n {vdd} 1.6n 0 5n 0 5.1n {vdd} 11n {vdd} 11.1n 0 17n 0 17.1n {vdd} 23n {vdd} 23.1n 0)
Vrst rst_source 0 PWL(0 0 2.5n 0 2.6n {vdd})
Xdrive_clk clk_source 0 0 VDRIVE VDRIVE CLK sky130_fd_sc_hd__buf_2
Xdrive_rst rst_source 0 0 VDRIVE VDRIVE RST_N sky130_fd_sc_hd__buf_2
Xdrive_high VDRIVE 0 0 VDRIVE VDRIVE HIGH sky130_fd_sc_hd__buf_2
Xdrive_low 0 0 0 VDRIVE VDRIVE LOW sky130_fd_sc_hd__buf_2
Xdrive_split 0 0 0 VDRIVE VDRIVE SPLIT_HELD sky130_fd_sc_hd__buf_2

* SEQUENCER
Xsequencer CLK RST_N LOW HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH LOW LOW LOW LOW RDONE
+ PCH_REQ WL_REQ SAE_EN WDEN FAST_TAP RA0 RA1 RA2 RA3 sel_reg0 sel_reg1 sel_reg2 sel_reg3
+ din_reg0 din_reg1 din_reg2 din_reg3 VPWR 0 sequencer
Xbuffer_sel0 sel_reg0 0 0 VPWR VPWR SEL0 sky130_fd_sc_hd__buf_4
Xbuffer_sel1 sel_reg1 0 0 VPWR VPWR SEL1 sky130_fd_sc_hd__buf_4
Xbuffer_sel2 sel_reg2 0 0 VPWR VPWR SEL2 sky130_fd_sc_hd__buf_4
Xbuffer_sel3 sel_reg3 0 0 VPWR VPWR SEL3 sky130_fd_sc_hd__buf_4
Csel0 SEL0 0 22f
Csel1 SEL1 0 22f
Csel2 SEL2 0 22f
Csel3 SEL3 0 22f

* DECODER AND REPLICA
Xdecoder RA0 RA1 RA2 RA3 SEL0 SEL1 SEL2 SEL3 FAST_TAP WL_REQ PRE_N DONE_N WDEN
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ RWL_FAST RWL_MARGIN WDEN_G VPWR 0 row_decoder
Xreplica RWL_FAST RWL_MARGIN PCH_REQ RST_N SAE_EN SPLIT_HELD SPLIT_HELD SPLIT_HELD SPLIT_HELD PRE_N DONE_N RDONE SAE
+ VPWR 0 replica

* WORDLINE LOADS
* Four cells of four access gates and 80 um of wire on every wordline.
.subckt wordline_load WL
XN 0 WL 0 0 sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=0 as=0 pd=0 ps=0
C WL 0 12f
.ends wordline_load
Xload_wl0_0 WL0_0 wordline_load
Xload_wl0_1 WL0_1 wordline_load
Xload_wl0_2 WL0_2 wordline_load
Xload_wl0_3 WL0_3 wordline_load
Xload_wl1_0 WL1_0 wordline_load
Xload_wl1_1 WL1_1 wordline_load
Xload_wl1_2 WL1_2 wordline_load
Xload_wl1_3 WL1_3 wordline_load
Xload_wl2_0 WL2_0 wordline_load
Xload_wl2_1 WL2_1 wordline_load
Xload_wl2_2 WL2_2 wordline_load
Xload_wl2_3 WL2_3 wordline_load
Xload_wl3_0 WL3_0 wordline_load
Xload_wl3_1 WL3_1 wordline_load
Xload_wl3_2 WL3_2 wordline_load
Xload_wl3_3 WL3_3 wordline_load
Xload_wl4_0 WL4_0 wordline_load
Xload_wl4_1 WL4_1 wordline_load
Xload_wl4_2 WL4_2 wordline_load
Xload_wl4_3 WL4_3 wordline_load
Xload_wl5_0 WL5_0 wordline_load
Xload_wl5_1 WL5_1 wordline_load
Xload_wl5_2 WL5_2 wordline_load
Xload_wl5_3 WL5_3 wordline_load
Xload_wl6_0 WL6_0 wordline_load
Xload_wl6_1 WL6_1 wordline_load
Xload_wl6_2 WL6_2 wordline_load
Xload_wl6_3 WL6_3 wordline_load
Xload_wl7_0 WL7_0 wordline_load
Xload_wl7_1 WL7_1 wordline_load
Xload_wl7_2 WL7_2 wordline_load
Xload_wl7_3 WL7_3 wordline_load
Xload_wl8_0 WL8_0 wordline_load
Xload_wl8_1 WL8_1 wordline_load
Xload_wl8_2 WL8_2 wordline_load
Xload_wl8_3 WL8_3 wordline_load
Xload_wl9_0 WL9_0 wordline_load
Xload_wl9_1 WL9_1 wordline_load
Xload_wl9_2 WL9_2 wordline_load
Xload_wl9_3 WL9_3 wordline_load
Xload_wl10_0 WL10_0 wordline_load
Xload_wl10_1 WL10_1 wordline_load
Xload_wl10_2 WL10_2 wordline_load
Xload_wl10_3 WL10_3 wordline_load
Xload_wl11_0 WL11_0 wordline_load
Xload_wl11_1 WL11_1 wordline_load
Xload_wl11_2 WL11_2 wordline_load
Xload_wl11_3 WL11_3 wordline_load
Xload_wl12_0 WL12_0 wordline_load
Xload_wl12_1 WL12_1 wordline_load
Xload_wl12_2 WL12_2 wordline_load
Xload_wl12_3 WL12_3 wordline_load
Xload_wl13_0 WL13_0 wordline_load
Xload_wl13_1 WL13_1 wordline_load
Xload_wl13_2 WL13_2 wordline_load
Xload_wl13_3 WL13_3 wordline_load
Xload_wl14_0 WL14_0 wordline_load
Xload_wl14_1 WL14_1 wordline_load
Xload_wl14_2 WL14_2 wordline_load
Xload_wl14_3 WL14_3 wordline_load
Xload_wl15_0 WL15_0 wordline_load
Xload_wl15_1 WL15_1 wordline_load
Xload_wl15_2 WL15_2 wordline_load
Xload_wl15_3 WL15_3 wordline_load

* SLICES
Xslice0 bl0_0 blb0_0 bl0_1 blb0_1 bl0_2 blb0_2 bl0_3 blb0_3 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G din_reg0 SET_N0 RESET_N0 VPWR 0 col_slice
Cbl0_0 bl0_0 0 25f
Cblb0_0 blb0_0 0 25f
Cbl0_1 bl0_1 0 25f
Cblb0_1 blb0_1 0 25f
Cbl0_2 bl0_2 0 25f
Cblb0_2 blb0_2 0 25f
Cbl0_3 bl0_3 0 25f
Cblb0_3 blb0_3 0 25f
Xslice1 bl1_0 blb1_0 bl1_1 blb1_1 bl1_2 blb1_2 bl1_3 blb1_3 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G din_reg1 SET_N1 RESET_N1 VPWR 0 col_slice
Cbl1_0 bl1_0 0 25f
Cblb1_0 blb1_0 0 25f
Cbl1_1 bl1_1 0 25f
Cblb1_1 blb1_1 0 25f
Cbl1_2 bl1_2 0 25f
Cblb1_2 blb1_2 0 25f
Cbl1_3 bl1_3 0 25f
Cblb1_3 blb1_3 0 25f
Xslice2 bl2_0 blb2_0 bl2_1 blb2_1 bl2_2 blb2_2 bl2_3 blb2_3 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G din_reg2 SET_N2 RESET_N2 VPWR 0 col_slice
Cbl2_0 bl2_0 0 25f
Cblb2_0 blb2_0 0 25f
Cbl2_1 bl2_1 0 25f
Cblb2_1 blb2_1 0 25f
Cbl2_2 bl2_2 0 25f
Cblb2_2 blb2_2 0 25f
Cbl2_3 bl2_3 0 25f
Cblb2_3 blb2_3 0 25f
Xslice3 bl3_0 blb3_0 bl3_1 blb3_1 bl3_2 blb3_2 bl3_3 blb3_3 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G din_reg3 SET_N3 RESET_N3 VPWR 0 col_slice
Cbl3_0 bl3_0 0 25f
Cblb3_0 blb3_0 0 25f
Cbl3_1 bl3_1 0 25f
Cblb3_1 blb3_1 0 25f
Cbl3_2 bl3_2 0 25f
Cblb3_2 blb3_2 0 25f
Cbl3_3 bl3_3 0 25f
Cblb3_3 blb3_3 0 25f

* COLUMN SELECTS
Xcol_select SEL0 SEL1 SEL2 SEL3 SAE COL_N0 COL_N1 COL_N2 COL_N3 VPWR 0 col_select
Ccol_n0 COL_N0 0 12f
Ccol_n1 COL_N1 0 12f
Ccol_n2 COL_N2 0 12f
Ccol_n3 COL_N3 0 12f

* DOUT LATCHES
* Their SPLIT outputs carry only their wire, because the replica sees SPLIT_HELD.
Xlatch0 SET_N0 RESET_N0 SAE DOUT0 SPLIT0 VPWR 0 dout_latch
Xlatch1 SET_N1 RESET_N1 SAE DOUT1 SPLIT1 VPWR 0 dout_latch
Xlatch2 SET_N2 RESET_N2 SAE DOUT2 SPLIT2 VPWR 0 dout_latch
Xlatch3 SET_N3 RESET_N3 SAE DOUT3 SPLIT3 VPWR 0 dout_latch
Cset_n0 SET_N0 0 1.5f
Creset_n0 RESET_N0 0 1.5f
Cset_n1 SET_N1 0 1.5f
Creset_n1 RESET_N1 0 1.5f
Cset_n2 SET_N2 0 1.5f
Creset_n2 RESET_N2 0 1.5f
Cset_n3 SET_N3 0 1.5f
Creset_n3 RESET_N3 0 1.5f
Csplit0 SPLIT0 0 3f
Csplit1 SPLIT1 0 6f
Csplit2 SPLIT2 0 9f
Csplit3 SPLIT3 0 12f

* OUTPUT LOADS
Xcapture0 0 DOUT0 0 0 VDRIVE VDRIVE capture0 sky130_fd_sc_hd__dfxtp_1
Xcapture1 0 DOUT1 0 0 VDRIVE VDRIVE capture1 sky130_fd_sc_hd__dfxtp_1
Xcapture2 0 DOUT2 0 0 VDRIVE VDRIVE capture2 sky130_fd_sc_hd__dfxtp_1
Xcapture3 0 DOUT3 0 0 VDRIVE VDRIVE capture3 sky130_fd_sc_hd__dfxtp_1
Cdout0 DOUT0 0 10f
Cdout1 DOUT1 0 10f
Cdout2 DOUT2 0 10f
Cdout3 DOUT3 0 10f

* START STATE
.ic v(xlatch0.x1)=0 v(xlatch0.x2)={vdd} v(xlatch0.x3)=0 v(xlatch0.x4)={vdd} v(DOUT0)=0
.ic v(xlatch1.x1)=0 v(xlatch1.x2)={vdd} v(xlatch1.x3)=0 v(xlatch1.x4)={vdd} v(DOUT1)=0
.ic v(xlatch2.x1)=0 v(xlatch2.x2)={vdd} v(xlatch2.x3)=0 v(xlatch2.x4)={vdd} v(DOUT2)=0
.ic v(xlatch3.x1)=0 v(xlatch3.x2)={vdd} v(xlatch3.x3)=0 v(xlatch3.x4)={vdd} v(DOUT3)=0

.save v(vpwr) v(clk) v(pre_n) v(sae) v(rdone) v(pch_req) v(wl15_3)

.control
tran 0.05n 29n uic
let half = 0.5 * v(vpwr)[0]
meas tran sae_1 when v(sae)=$&half rise=1 td=5n
meas tran end_1 when v(pre_n)=$&half fall=1 td=5n
meas tran sae_2 when v(sae)=$&half rise=1 td=17n
meas tran end_2 when v(pre_n)=$&half fall=1 td=17n
meas tran request_low when v(pch_req)=$&half fall=1 td=17n
meas tran wl_2 when v(wl15_3)=$&half rise=1 td=17n
let timeout_first_ns = (end_1 - sae_1) * 1e9
let timeout_second_ns = (end_2 - sae_2) * 1e9
let second_wl_ns = (wl_2 - 17n) * 1e9
echo "timeout_first_ns = $&timeout_first_ns"
echo "timeout_second_ns = $&timeout_second_ns"
echo "second_wl_ns = $&second_wl_ns"
.endc
.end
