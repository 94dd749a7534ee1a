.subckt col_slice BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 PRE_N SEL0 SEL1 SEL2 SEL3 SAE WDEN DIN DOUT SPLIT VPWR VGND

* PRECHARGE
xprecharge0 BL0 BLB0 PRE_N VPWR VGND precharge
xprecharge1 BL1 BLB1 PRE_N VPWR VGND precharge
xprecharge2 BL2 BLB2 PRE_N VPWR VGND precharge
xprecharge3 BL3 BLB3 PRE_N VPWR VGND precharge

* MUX AND WRITE
xmux BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 DL DLB SEL0 SEL1 SEL2 SEL3 SAE VPWR VGND col_mux
xwrite DL DLB DIN WDEN VPWR VGND write_driver

* SENSE AND OUTPUT
xsense DL DLB SAE PRE_N set_n reset_n VPWR VGND sense_amp
xlatch set_n reset_n SAE DOUT SPLIT VPWR VGND dout_latch

* WIRE-LOAD ESTIMATES
* Plain capacitors for 20 um of metal at 0.15 fF/um, removed once the slice is extracted.
CDL DL VGND 3f
CDLB DLB VGND 3f
CPRE PRE_N VGND 3f
CSAE SAE VGND 3f
CSEL0 SEL0 VGND 3f
CSEL1 SEL1 VGND 3f
CSEL2 SEL2 VGND 3f
CSEL3 SEL3 VGND 3f

.ends col_slice
