* StrongARM latch after B. Razavi, "The StrongARM latch", IEEE Solid-State Circuits Magazine 7(2), 2015.
.subckt sense_amp DL DLB SAE PRE_N SET_N RESET_N VPWR VGND

* DATA-LINE PRECHARGE
XPD1 DL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ helps the column precharge through the mux, as strong as it
XPD2 DLB PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD3 DL PRE_N DLB VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal data lines before the next split

* TAIL
XNT tail SAE VGND VGND sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a narrower tail left the offset as it was and slowed the decision

* INPUT PAIR
* Fingers are numbered in placement order, ABBA BAAB, with A on DL and B on DLB.
* Each finger keeps the 0.5 um2 of gate of the 1.0 x 0.5 um fingers before it, so the offset
* and the gate on each data line stay as they were, and at 0.18 um it draws about three
* times the current, which the decision needs with the local SAE buffer in the path.
XIN1A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
XIN2B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
XIN3B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
XIN4A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
XIN5B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
XIN6A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
XIN7A drain_a DL tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18
XIN8B drain_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=2.8 l=0.18 ad=0.812 as=0.812 pd=6.18 ps=6.18

* CROSS-COUPLED LATCH
* The NMOS pair reaches the input at about 0.5 of its mismatch and the PMOS pair at under 0.05.
XNL1 out_a out_b drain_a VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.72 um2, shortened from 0.25 um for the regeneration at ss and 125 C
XNL2 out_b out_a drain_b VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL1 out_a out_b VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, because a larger PMOS only loads the outputs
XPL2 out_b out_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET WHILE SAE IS LOW
* These PMOS are still partly on as SAE rises, and at 0.42 x 0.15 um their mismatch gave about 5 mV
* of the offset. The larger area at the same W/L keeps the reset time.
XPR1 out_a SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR2 out_b SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR3 drain_a SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR4 drain_b SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPE1 out_a SAE out_b VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPE2 drain_a SAE drain_b VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT BUFFERS
* The first inverter trips low, well under the dip of the losing output before it regenerates.
XPM1 buffer_a out_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the full supply while SAE is low, and at l=0.15 it leaked 130 nA at ff_hot
XNM1 buffer_a out_a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO1 SET_N buffer_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO1 SET_N buffer_a VGND VGND sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ skewed for the falling edge into the DOUT latch's drivers

XPM2 buffer_b out_b VPWR VPWR sky130_fd_pr__pfet_01v8 w=4.0 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM2 buffer_b out_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPO2 RESET_N buffer_b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO2 RESET_N buffer_b VGND VGND sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sense_amp
