* Double-tail latch after D. Schinkel et al., "A double-tail latch-type voltage sense amplifier with 18ps setup+hold time", ISSCC 2007.
.subckt sense_amp DL DLB SAE PRE_N SET_N RESET_N VPWR VGND

* DATA-LINE PRECHARGE
XPD1 DL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data line back from 0 V within the precharge of its bitline
XPD2 DLB PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 DL PRE_N DLB VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal data lines before the next split

* INPUT STAGE
XNT tail SAE VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input-stage gain against speed

* Fingers are numbered in placement order, ABBA BAAB, with A on DL and B on DLB.
XIN1A stage_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2B stage_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3B stage_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4A stage_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5B stage_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN6A stage_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN7A stage_a DL tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN8B stage_b DLB tail VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPR1 stage_a SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, small load on the input-stage nodes
XPR2 stage_b SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH STAGE
XPS sae_n SAE VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS sae_n SAE VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ an earlier latch tail raises the offset
XPT latch_tail sae_n VPWR VPWR sky130_fd_pr__pfet_01v8 w=9.0 l=0.18 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a weaker latch tail raises the offset, and l=0.18 cuts its idle leakage 50 times

XPL1 latch_a latch_b latch_tail VPWR sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide for its own mismatch, the largest share
XPL2 latch_b latch_a latch_tail VPWR sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNL1 latch_a latch_b VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNL2 latch_b latch_a VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Each latch side is held low until its input-stage node falls, so the faster side rises first.
XNR1 latch_a stage_a VGND VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases late, after the input stage has gained
XNR2 latch_b stage_b VGND VGND sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUTS
XPO1 SET_N latch_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO1 SET_N latch_a VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed for the falling edge
XPO2 RESET_N latch_b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNO2 RESET_N latch_b VGND VGND sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sense_amp
