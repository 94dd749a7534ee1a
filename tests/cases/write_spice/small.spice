.subckt small
+ CLK D0 D1 Q0 Q1 EN VPWR VGND
X_1_ D1 EN VGND VGND VPWR VPWR _0_ sky130_fd_sc_hd__nor2_1
Xq_reg_0_ CLK D0 VGND VGND VPWR VPWR state_next0 sky130_fd_sc_hd__dfxtp_1
Xq_reg_1_ CLK _0_ VGND VGND VPWR VPWR Q1 sky130_fd_sc_hd__dfxtp_1
X_2_ state_next0 VGND VGND VPWR VPWR Q0 sky130_fd_sc_hd__inv_1
X_3_ VGND VGND VPWR VPWR X_3__HI_open X_3__LO_open sky130_fd_sc_hd__conb_1
.ends
