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
.include ../build/netlist/sequencer.spice
.include ../build/netlist/dice_cell.spice

.subckt noodice CLK RST_N CSB WEB SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3
+ DOUT0 DOUT1 DOUT2 DOUT3 VPWR VGND

* SEQUENCER
Xsequencer CLK RST_N CSB WEB SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3 RDONE
+ PCH_REQ WL_REQ SAE_EN WDEN FAST_TAP RA0 RA1 RA2 RA3 sel_reg0 sel_reg1 sel_reg2 sel_reg3
+ din_reg0 din_reg1 din_reg2 din_reg3 VPWR VGND sequencer

* COLUMN SELECT AND DATA BUFFERS
* SEL runs 80 um across the four slices, so it gets a kit buffer and a wire estimate.
Xbuffer_sel0 sel_reg0 VGND VGND VPWR VPWR SEL0 sky130_fd_sc_hd__buf_4
Csel0 SEL0 VGND 12f $ estimate, 80 um
Xbuffer_sel1 sel_reg1 VGND VGND VPWR VPWR SEL1 sky130_fd_sc_hd__buf_4
Csel1 SEL1 VGND 12f $ estimate, 80 um
Xbuffer_sel2 sel_reg2 VGND VGND VPWR VPWR SEL2 sky130_fd_sc_hd__buf_4
Csel2 SEL2 VGND 12f $ estimate, 80 um
Xbuffer_sel3 sel_reg3 VGND VGND VPWR VPWR SEL3 sky130_fd_sc_hd__buf_4
Csel3 SEL3 VGND 12f $ estimate, 80 um
Xbuffer_din0 din_reg0 VGND VGND VPWR VPWR DW0 sky130_fd_sc_hd__buf_2
Cdin0 DW0 VGND 6f $ estimate, 40 um
Xbuffer_din1 din_reg1 VGND VGND VPWR VPWR DW1 sky130_fd_sc_hd__buf_2
Cdin1 DW1 VGND 6f $ estimate, 40 um
Xbuffer_din2 din_reg2 VGND VGND VPWR VPWR DW2 sky130_fd_sc_hd__buf_2
Cdin2 DW2 VGND 6f $ estimate, 40 um
Xbuffer_din3 din_reg3 VGND VGND VPWR VPWR DW3 sky130_fd_sc_hd__buf_2
Cdin3 DW3 VGND 6f $ estimate, 40 um

* ROW DECODER
Xdecoder RA0 RA1 RA2 RA3 WL_REQ PRE_N RDONE WDEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL WDEN_G VPWR VGND row_decoder
Cwden WDEN_G VGND 12f $ estimate, 80 um

* ARRAY
* The bench includes one variant of dice_array.
Xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 VPWR VGND dice_array

* COLUMN SLICES
Xslice0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N SEL0 SEL1 SEL2 SEL3 SAE WDEN_G DW0 DOUT0 SPLIT0 VPWR VGND col_slice
Xslice1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 PRE_N SEL0 SEL1 SEL2 SEL3 SAE WDEN_G DW1 DOUT1 SPLIT1 VPWR VGND col_slice
Xslice2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 PRE_N SEL0 SEL1 SEL2 SEL3 SAE WDEN_G DW2 DOUT2 SPLIT2 VPWR VGND col_slice
Xslice3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 PRE_N SEL0 SEL1 SEL2 SEL3 SAE WDEN_G DW3 DOUT3 SPLIT3 VPWR VGND col_slice

* REPLICA AND INTERLOCKS
Xreplica RWL PCH_REQ FAST_TAP SAE_EN SPLIT0 SPLIT1 SPLIT2 SPLIT3 PRE_N RDONE SAE VPWR VGND replica

.ends noodice
