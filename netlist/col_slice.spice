.subckt col_slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N0 PRE_N1 PRE_N2 PRE_N3 PRE_N
+ COL_N0 COL_N1 COL_N2 COL_N3 SAE WDEN DIN SET_N RESET_N VPWR VGND

* PRECHARGE
* One PRE_N for each column, so that the precharge can be decoded by column address.
xprecharge0 BL0 BLB0 PRE_N0 VPWR VGND precharge
xprecharge1 BL1 BLB1 PRE_N1 VPWR VGND precharge
xprecharge2 BL2 BLB2 PRE_N2 VPWR VGND precharge
xprecharge3 BL3 BLB3 PRE_N3 VPWR VGND precharge

* MUX AND WRITE
xmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 DL DLB COL_N0 COL_N1 COL_N2 COL_N3 VPWR VGND col_mux
xwrite DL DLB DIN WDEN VPWR VGND write_driver

* LOCAL SAE BUFFER
* The global SAE sees one small gate a slice, and the sense amplifier a sharp edge.
XNB1 sae_b SAE VGND VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed for SAE rising, the edge that starts the decision
XPB1 sae_b SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2 sae_l sae_b VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 sae_l sae_b VPWR VPWR sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail, six reset PMOS and 8 fF; at 0.18 um it cost 18 ps at ss_cold for 1 uA less leakage

* SENSE
xsense DL DLB sae_l PRE_N SET_N RESET_N VPWR VGND sense_amp

.ends col_slice
