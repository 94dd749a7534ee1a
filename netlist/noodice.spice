* NOODICE TOP LEVEL

.include gates.spice
.include row_decoder.spice
.include replica.spice
.include precharge.spice
.include col_mux.spice
.include write_driver.spice
.include sense_amp.spice
.include dout_latch.spice
.include col_slice.spice
.include col_select.spice
.include ../build/netlist/sequencer.spice
.include ../build/netlist/dice_cell.spice

.subckt noodice CLK RST_N CSB WEB SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3
+ DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND

* SEQUENCER
Xsequencer CLK RST_N CSB WEB SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 RDONE
+ PCH_REQ WL_REQ SAE_EN WDEN FAST_TAP RA0 RA1 RA2 RA3 sel_reg0 sel_reg1 sel_reg2 sel_reg3
+ din_reg0 din_reg1 din_reg2 din_reg3 VPWR VGND sequencer

* COLUMN SELECT AND DATA BUFFERS
* SEL runs 80 um across the four slices and 64 um up the decoder, so it gets a kit
* buffer and a wire estimate.
Xbuffer_sel0 sel_reg0 VGND VGND VPWR VPWR SEL0 sky130_fd_sc_hd__buf_4
Csel0 SEL0 VGND 22f $ estimate, 144 um
Xbuffer_sel1 sel_reg1 VGND VGND VPWR VPWR SEL1 sky130_fd_sc_hd__buf_4
Csel1 SEL1 VGND 22f
Xbuffer_sel2 sel_reg2 VGND VGND VPWR VPWR SEL2 sky130_fd_sc_hd__buf_4
Csel2 SEL2 VGND 22f
Xbuffer_sel3 sel_reg3 VGND VGND VPWR VPWR SEL3 sky130_fd_sc_hd__buf_4
Csel3 SEL3 VGND 22f
Xbuffer_din0 din_reg0 VGND VGND VPWR VPWR DW0 sky130_fd_sc_hd__buf_2
Cdin0 DW0 VGND 6f $ estimate, 40 um
Xbuffer_din1 din_reg1 VGND VGND VPWR VPWR DW1 sky130_fd_sc_hd__buf_2
Cdin1 DW1 VGND 6f $ estimate, 40 um
Xbuffer_din2 din_reg2 VGND VGND VPWR VPWR DW2 sky130_fd_sc_hd__buf_2
Cdin2 DW2 VGND 6f $ estimate, 40 um
Xbuffer_din3 din_reg3 VGND VGND VPWR VPWR DW3 sky130_fd_sc_hd__buf_2
Cdin3 DW3 VGND 6f $ estimate, 40 um

* ROW DECODER
Xdecoder RA0 RA1 RA2 RA3 SEL0 SEL1 SEL2 SEL3 FAST_TAP WL_REQ PRE_N DONE_N WDEN
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ RWL_FAST RWL_MARGIN WDEN_G VPWR VGND row_decoder
Cwden WDEN_G VGND 12f $ estimate, 80 um

* ARRAY
* The bench includes one variant of dice_array.
Xarray
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11
+ BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VPWR VGND dice_array

* COLUMN SLICES
* Every column's precharge takes the one PRE_N for now.
Xslice0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G DW0 SET_N0 RESET_N0 VPWR VGND col_slice
Xslice1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G DW1 SET_N1 RESET_N1 VPWR VGND col_slice
Xslice2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G DW2 SET_N2 RESET_N2 VPWR VGND col_slice
Xslice3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 PRE_N PRE_N PRE_N PRE_N PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN_G DW3 SET_N3 RESET_N3 VPWR VGND col_slice

* COLUMN SELECTS GATED WITH SAE
Xcol_select SEL0 SEL1 SEL2 SEL3 SAE COL_N0 COL_N1 COL_N2 COL_N3 VPWR VGND col_select
Ccol_n0 COL_N0 VGND 12f $ estimate, 80 um across the slices
Ccol_n1 COL_N1 VGND 12f
Ccol_n2 COL_N2 VGND 12f
Ccol_n3 COL_N3 VGND 12f

* DOUT LATCHES
* One under each slice.
Xlatch0 SET_N0 RESET_N0 SAE DOUT0 SPLIT0 VPWR VGND dout_latch
Xlatch1 SET_N1 RESET_N1 SAE DOUT1 SPLIT1 VPWR VGND dout_latch
Xlatch2 SET_N2 RESET_N2 SAE DOUT2 SPLIT2 VPWR VGND dout_latch
Xlatch3 SET_N3 RESET_N3 SAE DOUT3 SPLIT3 VPWR VGND dout_latch
Cset_n0 SET_N0 VGND 1.5f $ estimate, 10 um from the slice to its latch
Creset_n0 RESET_N0 VGND 1.5f
Cset_n1 SET_N1 VGND 1.5f
Creset_n1 RESET_N1 VGND 1.5f
Cset_n2 SET_N2 VGND 1.5f
Creset_n2 RESET_N2 VGND 1.5f
Cset_n3 SET_N3 VGND 1.5f
Creset_n3 RESET_N3 VGND 1.5f

* REPLICA AND INTERLOCKS
Xreplica RWL_FAST RWL_MARGIN PCH_REQ RST_N SAE_EN SPLIT0 SPLIT1 SPLIT2 SPLIT3 PRE_N DONE_N RDONE SAE
+ VPWR VGND replica

* CONTROL WIRE ESTIMATES
* The sequencer and the replica sit in the corner between the decoder and the slices.
Cra0 RA0 VGND 3f $ estimate, 20 um to the predecoders
Cra1 RA1 VGND 3f
Cra2 RA2 VGND 3f
Cra3 RA3 VGND 3f
Cwl_req WL_REQ VGND 3f $ estimate, 20 um
Cpch_req PCH_REQ VGND 3f $ estimate, 20 um
Cwden_req WDEN VGND 3f $ estimate, 20 um
Cfast_tap FAST_TAP VGND 3f $ estimate, 20 um
Csae_en SAE_EN VGND 3f $ estimate, 20 um
Crdone RDONE VGND 6f $ estimate, 40 um back to the sequencer
Crst_n RST_N VGND 6f $ estimate, 40 um from the pin to the replica
Csplit0 SPLIT0 VGND 3f $ estimate, 20 um from slice 0
Csplit1 SPLIT1 VGND 6f $ estimate, 40 um from slice 1
Csplit2 SPLIT2 VGND 9f $ estimate, 60 um from slice 2
Csplit3 SPLIT3 VGND 12f $ estimate, 80 um from slice 3

.ends noodice
