.subckt precharge BL BLB PRE_N VPWR VGND

* PULL-UPS
XP1 BL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 fF back from 0 V well inside 2.5 ns at fs_hot
XP2 BLB PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EQUALISER
XP3 BL PRE_N BLB VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends precharge
