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
XP1 x1 x4 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ raises the unforced pair, which SPLIT waits for; l=0.18 for idle leakage
XN1 x1 x2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 x2 x1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 x2 x3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 x3 x2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 x3 x4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 x4 x3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 x4 x1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GUARD GATE
* Drives DOUT only while X2 and X4 agree. A strike that moves one of them leaves DOUT floating on its load.
XPG2 guard_p x2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flop D pin and 10 fF of wire
XPG4 DOUT x4 guard_p VPWR sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNG4 DOUT x4 guard_n VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNG2 guard_n x2 VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* SPLIT DETECT
* SPLIT rises once the pair that was not forced has risen (X1 and X3 after a set, X2 and
* X4 after a reset), which they can do only after the forced pair is down, so it says
* that the latch holds the decision and not just that a driver fired.
XNS1 split_n set_drive2 split_s1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, as a minimum inverter
XNS2 split_s1 x1 split_s2 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS3 split_s2 x3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR1 split_n reset_drive1 split_r1 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR2 split_r1 x2 split_r2 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR3 split_r2 x4 VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPS1 split_p1 set_drive2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on in standby, weak is enough
XPS2 split_p1 x1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS3 split_p1 x3 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR1 split_n reset_drive1 split_p1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR2 split_n x2 split_p1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR3 split_n x4 split_p1 VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSO SPLIT split_n VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the replica's NAND4 and up to 80 um
XNSO SPLIT split_n VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE-LOAD ESTIMATES
* The latch is not drawn yet: 4 um of metal on each inner node at 0.15 fF/um.
Cx1 x1 VGND 0.6f $ estimate
Cx2 x2 VGND 0.6f
Cx3 x3 VGND 0.6f
Cx4 x4 VGND 0.6f
Cset2 set_drive2 VGND 0.6f
Cset4 set_drive4 VGND 0.6f
Creset1 reset_drive1 VGND 0.6f
Creset3 reset_drive3 VGND 0.6f
Csplit_n split_n VGND 0.6f

.ends dout_latch
