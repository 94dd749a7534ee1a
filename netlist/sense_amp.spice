* StrongARM latch after B. Razavi, "The StrongARM latch", IEEE Solid-State Circuits Magazine 7(2), 2015.
.subckt sense_amp DL DLB SAE PRE_N SET_N RESET_N VPWR VGND

* DATA-LINE PRECHARGE
XPD1 DL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 DLB PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 DL PRE_N DLB VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TAIL
XNT tail SAE VGND VGND sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* INPUT PAIR
* Fingers are numbered in placement order, ABBA BAAB, with A on DL and B on DLB.
XIN1A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN6A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN7A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN8B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSS-COUPLED LATCH
XNL1 SET_N RESET_N drain_a VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to keep the latch share of offset under 3 mV
XNL2 RESET_N SET_N drain_b VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL1 SET_N RESET_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2 RESET_N SET_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET WHILE SAE IS LOW
XPR1 SET_N SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR2 RESET_N SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR3 drain_a SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPR4 drain_b SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends sense_amp
