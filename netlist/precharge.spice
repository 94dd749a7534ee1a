.subckt precharge BL BLB PRE_N VPWR VGND

* PULL-UPS
XP1 BL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 25 fF back from 0 V inside 2.5 ns at fs_hot, half the gate load of 1 um on PRE_N
XP2 BLB PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* EQUALISER
XP3 BL PRE_N BLB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, the pull-ups do the restoring

.ends precharge
