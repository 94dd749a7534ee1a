* REPLICA TIMING PATH

* Each replica cell copies the read path of dice_cell: two access devices, each in
* series with a pull-down that is held on.
.subckt replica_cell RBL RWL VPWR VGND
XA1 RBL RWL n1 VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ access, as dice_cell
XN1 n1 VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down, as dice_cell
XA3 RBL RWL n3 VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN3 n3 VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends replica_cell

* Fast tap bitline: one cell against a fraction of the selected column's load with
* its data line, so it fires early in the bitline's fall.
.subckt replica_fast RBL RWL PRE_N VPWR VGND
Xcell0 RBL RWL VPWR VGND replica_cell
XP RBL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the column precharge
XCAP VGND RBL VGND VGND sky130_fd_pr__nfet_01v8 w={cap_fast_w} l=1.0 ad=0 as=0 pd=0 ps=0 $ gate capacitor, ratio to the column sets the fast split
.ends replica_fast

* Margin tap bitline: one cell against most of the selected column's load, so it
* fires after the bitline being read has moved well past the fast tap's split.
.subckt replica_margin RBL RWL PRE_N VPWR VGND
Xcell0 RBL RWL VPWR VGND replica_cell
XP RBL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the column's, against the tap capacitor after a reset
XCAP VGND RBL VGND VGND sky130_fd_pr__nfet_01v8 w={cap_margin_w} l=2.5 ad=0 as=0 pd=0 ps=0 $ gate capacitor, ratio to the column sets the margin delay
.ends replica_margin

* The tap capacitors' widths are defaults on the .subckt line, not a .param in its body,
* so that ngspice can skip a second copy of this block in a netlist that holds the top.
* A 40 fC strike on a 1-node as the wordline opens drains the high bitline through the
* struck node's access device while the cell recovers, so the fast tap's capacitor is
* sized for that recovery at ss_cold and not for the smallest split.
.subckt replica RWL_FAST RWL_MARGIN PCH_REQ RST_N SAE_EN SPLIT0 SPLIT1 SPLIT2 SPLIT3 PRE_N DONE_N RDONE SAE
+ VPWR VGND cap_fast_w=3.0 cap_margin_w=16.0

* FAST TAP, TWO BITLINES
Xfast_a rbl_fa RWL_FAST PRE_N VPWR VGND replica_fast
Xfast_b rbl_fb RWL_FAST PRE_N VPWR VGND replica_fast

* MARGIN TAP, TWO BITLINES
Xmargin_a rbl_ma RWL_MARGIN PRE_N VPWR VGND replica_margin
Xmargin_b rbl_mb RWL_MARGIN PRE_N VPWR VGND replica_margin

* REPLICA WORDLINE LOADS
* Each replica wordline is padded to the 16 access gates and the wire of a real one;
* its two cells carry four.
Xrwl_fast_pad VGND RWL_FAST VGND VGND sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 ad=0 as=0 pd=0 ps=0 $ 12 access gates
Xrwl_margin_pad VGND RWL_MARGIN VGND VGND sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 ad=0 as=0 pd=0 ps=0
Crwl_fast RWL_FAST VGND 12f $ estimate, 80 um wordline
Crwl_margin RWL_MARGIN VGND 12f

* DETECTORS
* A NOR of the two bitlines of a tap fires only when both have fallen, so one
* struck bitline can make the access late but never early. Only the chosen tap's
* wordline rises, so the taps need no select.
Xdet_fast rbl_fa rbl_fb done_fast VPWR VGND nor2 wn=0.42 wp=3.36 $ wide pull-up, its rise starts SAE
Xdet_margin rbl_ma rbl_mb done_margin VPWR VGND nor2 wn=0.42 wp=1.68 $ not widened: a higher trip point lost the first request after a reset at ss_cold
Xdone_n done_fast done_margin DONE_N VPWR VGND nor2 wn=1.68 wp=3.36 $ four column and two tap gates, the write enable and 40 um
Cdone_n DONE_N VGND 6f $ estimate, 40 um to the decoder
Xdone DONE_N done VPWR VGND inv wn=1.26 wp=2.52 lp=0.18 $ RDONE chain
Xrdone_1 done rdone_1 VPWR VGND inv wn=0.84 wp=1.68
Xrdone rdone_1 RDONE VPWR VGND inv wn=1.68 wp=3.36 lp=0.18 $ sequencer reset and end of access

* SENSE ENABLE
* Only while an access is active, so a reset or a late bitline cannot fire it. The
* read and active terms are ready long before the detectors.
* A NAND of SAE_EN with both copies of active, whose pull-up needs both copies low, so
* one struck copy leaves sense_en_n where it was.
XNSE1 sense_en_n SAE_EN sense_en_1 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, as strong as the NAND2 it replaces
XNSE2 sense_en_1 active sense_en_2 VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XNSE3 sense_en_2 active_2 VGND VGND sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPSE1 sense_en_n SAE_EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPSE2 sense_en_p active VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, as strong as the NAND2 it replaces
XPSE3 sense_en_n active_2 sense_en_p VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsense_en sense_en_n sense_en VPWR VGND inv
Xsae_n done_fast done_margin sense_en sae_n VPWR VGND oai21 wn=2.52 wp=1.68 $ straight from the detectors, two gates ahead of DONE_N
Xsae sae_n SAE VPWR VGND inv wn=4.2 wp=8.4 lp=0.18 $ four slice buffers, four DOUT latches, the column-select gating, the timeout and 80 um
Csae SAE VGND 12f $ estimate, 80 um across the slices

* SENSE TIMEOUT
* Ends a read whose sense amplifiers never split. Long-channel inverters make a
* delay longer than the slowest decision and DOUT latch flip, which SPLIT now waits
* for (1.1 ns from SAE at ss_cold at a 60 mV split), at every corner and at little
* charge. The chain restarts with every SAE.
Xtimeout_1 SAE timeout_1 VPWR VGND slow_inv
Xtimeout_2 timeout_1 timeout_2 VPWR VGND slow_inv
Xtimeout_3 timeout_2 timeout_3 VPWR VGND slow_inv
Xtimeout_4 timeout_3 timeout_4 VPWR VGND slow_inv
Xtimeout_5 timeout_4 timeout_5 VPWR VGND slow_inv
Xtimeout_6 timeout_5 timeout_6 VPWR VGND slow_inv
Xtimeout_n timeout_6 timeout_n VPWR VGND inv

* END OF ACCESS
* The precharge may return only once RDONE has fired, the far ends of both replica
* wordlines are below the NMOS threshold and, in a read, every sense amplifier has
* split or the timeout has passed.
Xrwl_low RWL_FAST RWL_MARGIN rwl_low VPWR VGND nor2 wn=1.68 wp=0.84 $ skewed low, output high only below about Vtn
Xsplit_n SPLIT0 SPLIT1 SPLIT2 SPLIT3 split_n VPWR VGND nand4
Xsensed SAE_EN split_n timeout_n sensed VPWR VGND nand3
Xend_n RDONE rwl_low sensed end_n VPWR VGND nand3
Xend end_n end VPWR VGND inv

* ACCESS LATCH
* Set by PCH_REQ at the start of an access and reset at its end or by RST_N, so the
* precharge stays off from the request until the interlocks above let it go. It is a
* DICE latch, because one struck node of a plain latch turned the precharge on under
* an open wordline or left it off after an access.
Xreset RST_N reset VPWR VGND inv

* Set pulls both complement nodes low, each through a stack of its own, and only
* while the access is not ending and RST_N is high, so reset always wins.
XNS2 active_n_a PCH_REQ set_a1 VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three in series against a storage pull-up at fs_hot
XNE2 set_a1 end_n set_a2 VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNR2 set_a2 RST_N VGND VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNS4 active_n_b PCH_REQ set_b1 VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNE4 set_b1 end_n set_b2 VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNR4 set_b2 RST_N VGND VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Reset pulls both true nodes low
XNC1 active_a end VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR1 active_a reset VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC3 active_b end VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNR3 active_b reset VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DICE storage
XPL1 active_a active_n_b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ raises the complement pair at reset, which sets the precharge time
XNL1 active_a active_n_a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL2 active_n_a active_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNL2 active_n_a active_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL3 active_b active_n_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNL3 active_b active_n_b VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPL4 active_n_b active_b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNL4 active_n_b active_a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Guard gates: active and active_2 follow the complement pair only while both nodes
* agree. Each output is a single node, so there are two of them, and the gates after
* them change only when both copies do.
XPG2 guard_p active_n_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the precharge driver and the sense enable
XPG4 active active_n_b guard_p VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNG4 active active_n_b guard_n VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG2 guard_n active_n_a VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPH2 guard_p2 active_n_a VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the same as the first guard gate
XPH4 active_2 active_n_b guard_p2 VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNH4 active_2 active_n_b guard_n2 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNH2 guard_n2 active_n_a VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PRECHARGE DRIVER
* The first stage switches only when active and active_2 agree, and holds pre_1 while
* a strike has pulled one of them away.
XPP1 pre_1p active VPWR VPWR sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ two in series, as strong as the 1.68 um inverter
XPP2 pre_1 active_2 pre_1p VPWR sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XNP2 pre_1 active_2 pre_1n VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNP1 pre_1n active VGND VGND sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpre_2 pre_1 pre_2 VPWR VGND inv wn=1.68 wp=3.36 lp=0.18
Xpre_3 pre_2 pre_3 VPWR VGND inv wn=1.68 wp=3.36
Xpre pre_3 PRE_N VPWR VGND inv wn=2.52 wp=5.04 lp=0.18 $ 64 precharge gates and 80 um
Cpre PRE_N VGND 12f $ estimate, 80 um across the slices

.ends replica

.subckt slow_inv A Y VPWR VGND
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four of these outlast the latch's slowest SPLIT
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends slow_inv
