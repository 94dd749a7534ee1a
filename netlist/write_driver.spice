.subckt write_driver DL DLB DIN WDEN VPWR VGND

* DATA INVERSE
XP1 din_n DIN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 din_n DIN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PULL-DOWNS
* DIN = 1 pulls DLB low, so X2 and X4 are forced low and the cell stores 1.
* The WDEN device sits next to the data line, so in a read DL and DLB each see one off device.
* With the data device on top, one line also carried a floating node through a half-on device.
XN2 DLB WDEN pull_b VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the bitline under the cell's 0.25 V write trip against its 1.26 um PMOS at fs_hot
XN3 pull_b DIN VGND VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4 DL WDEN pull_t VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5 pull_t din_n VGND VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends write_driver
