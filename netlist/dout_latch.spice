.subckt dout_latch SET_N RESET_N SAE DOUT SPLIT VPWR VGND

* PORT DRIVERS
* Each forced node has a driver of its own. Each driver is also a NOR with the opposite driver of its pair,
* because a strike that pulls the idle SET_N or RESET_N low during a read would otherwise force the two
* nodes of the other value against the pair that holds the decision, and DOUT would follow.
XPDS2 set_up2 reset_drive1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static during a read, wide to speed the rising edge
XPNS2 set_drive2 SET_N set_up2 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ with its NMOS, 2.1 um of gate on SET_N and on RESET_N
XNNS2 set_drive2 SET_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDS2 set_drive2 reset_drive1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDS4 set_up4 reset_drive3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNS4 set_drive4 SET_N set_up4 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNNS4 set_drive4 SET_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDS4 set_drive4 reset_drive3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDR1 reset_up1 set_drive2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNR1 reset_drive1 RESET_N reset_up1 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNNR1 reset_drive1 RESET_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDR1 reset_drive1 set_drive2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDR3 reset_up3 set_drive4 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPNR3 reset_drive3 RESET_N reset_up3 VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNNR3 reset_drive3 RESET_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDR3 reset_drive3 set_drive4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FORCING STACKS
* Set pulls X2 and X4 low and reset pulls X1 and X3 low, only while SAE is high.
XNF2 x2 set_drive2 set_stack2 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series against a storage pull-up at sf_cold
XNE2 set_stack2 SAE VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNF4 x4 set_drive4 set_stack4 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNE4 set_stack4 SAE VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNF1 x1 reset_drive1 reset_stack1 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNE1 reset_stack1 SAE VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNF3 x3 reset_drive3 reset_stack3 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNE3 reset_stack3 SAE VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* DICE STORAGE
* X1 and X3 hold DOUT, X2 and X4 its complement.
XP1 x1 x4 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l=0.18 for idle leakage, and a weak pull-up is easy to force
XN1 x1 x2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 x2 x1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 x2 x3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 x3 x2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 x3 x4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 x4 x3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 x4 x1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GUARD GATE
* Drives DOUT only while X2 and X4 agree. A strike that moves one of them leaves DOUT floating on its load.
XPG2 guard_p x2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flop D pin and 10 fF of wire
XPG4 DOUT x4 guard_p VPWR sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNG4 DOUT x4 guard_n VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNG2 guard_n x2 VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* SPLIT DETECT
* SPLIT follows the drivers, so the forced pair is already low when the interlock sees it and lets SAE fall.
XPS1 split_p set_drive2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS2 split_n reset_drive1 split_p VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS1 split_n set_drive2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS2 split_n reset_drive1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSO SPLIT split_n VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNSO SPLIT split_n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dout_latch
