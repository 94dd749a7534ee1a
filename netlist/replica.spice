* REPLICA TIMING PATH

* One replica bitline. Each replica cell copies the read path of dice_cell (two
* access devices, each in series with a pull-down held on), so the bitline falls at
* the rate of a real column that carries its data line too. The cells that the
* replica does not use stay as off access devices, so the junctions match a column.
.subckt replica_path6 RBL RWL VPWR VGND
Xcell0 RBL RWL VPWR VGND replica_cell
Xcell1 RBL RWL VPWR VGND replica_cell
Xcell2 RBL RWL VPWR VGND replica_cell
Xcell3 RBL RWL VPWR VGND replica_cell
Xcell4 RBL RWL VPWR VGND replica_cell
Xcell5 RBL RWL VPWR VGND replica_cell
Xidle RBL VGND VGND VGND sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ 10 idle cells, two access junctions each
.ends replica_path6

.subckt replica_path2 RBL RWL VPWR VGND
Xcell0 RBL RWL VPWR VGND replica_cell
Xcell1 RBL RWL VPWR VGND replica_cell
Xidle RBL VGND VGND VGND sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1 $ 14 idle cells
.ends replica_path2

.subckt replica_cell RBL RWL VPWR VGND
XA1 RBL RWL n1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ access, as dice_cell
XN1 n1 VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down, as dice_cell
XA3 RBL RWL n3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 n3 VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends replica_cell

* Load of a column beyond its cells: precharge junctions and the wire. The data
* line is left out because the tap fires long before the split matters, and every
* replica bitline swings fully in each access.
.subckt replica_load RBL PRE_N VPWR VGND
XP RBL PRE_N VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the column precharge
XPE RBL VPWR VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equaliser and mux junctions, held off
Cwire RBL VGND 9.6f $ estimate, 64 um bitline
.ends replica_load

.subckt replica RWL PCH_REQ FAST_TAP SAE_EN SPLIT0 SPLIT1 SPLIT2 SPLIT3 PRE_N RDONE SAE VPWR VGND

* FAST TAP, TWO BITLINES
Xfast_a rbl_fa RWL VPWR VGND replica_path6
Xfast_a_load rbl_fa PRE_N VPWR VGND replica_load
Xfast_b rbl_fb RWL VPWR VGND replica_path6
Xfast_b_load rbl_fb PRE_N VPWR VGND replica_load

* MARGIN TAP, TWO BITLINES
Xmargin_a rbl_ma RWL VPWR VGND replica_path2
Xmargin_a_load rbl_ma PRE_N VPWR VGND replica_load
Xmargin_b rbl_mb RWL VPWR VGND replica_path2
Xmargin_b_load rbl_mb PRE_N VPWR VGND replica_load

* REPLICA WORDLINE PADDING
* The replica cells carry 32 access gates; a real wordline has 64.
Xrwl_pad VGND RWL VGND VGND sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46 $ 32 access gates
Crwl RWL VGND 12f $ estimate, 80 um wordline

* DETECTORS
* A NOR of the two bitlines of a tap fires only when both have fallen, so one
* struck bitline can make RDONE late but never early.
Xdet_fast rbl_fa rbl_fb done_fast VPWR VGND nor2 wn=0.42 wp=1.68
Xdet_margin rbl_ma rbl_mb done_margin VPWR VGND nor2 wn=0.42 wp=1.68

* TAP SELECT
Xfast_n FAST_TAP fast_n VPWR VGND inv
Xsel_fast FAST_TAP done_fast sel_fast_n VPWR VGND nand2
Xsel_margin fast_n done_margin sel_margin_n VPWR VGND nand2
Xrdone_n sel_fast_n sel_margin_n rdone_int VPWR VGND nand2
Xrdone_1 rdone_int rdone_1 VPWR VGND inv wn=0.84 wp=1.68
Xrdone rdone_1 RDONE VPWR VGND inv wn=1.68 wp=3.36 $ sequencer reset, decoder and SAE gate

* SENSE ENABLE
Xsae_n RDONE SAE_EN sae_n VPWR VGND nand2 wn=1.26 wp=1.26
Xsae sae_n SAE VPWR VGND inv wn=2.52 wp=5.04 $ four sense-amplifier tails, mux gating and 80 um
Csae SAE VGND 12f $ estimate, 80 um across the slices

* END OF ACCESS
* The precharge may return only once RDONE has fired, the far end of the replica
* wordline is below the NMOS threshold and, in a read, every sense amplifier has split.
Xrwl_low RWL rwl_low VPWR VGND inv wn=1.68 wp=0.42 $ skewed low, output high only below about Vtn
Xsplit_n SPLIT0 SPLIT1 SPLIT2 SPLIT3 split_n VPWR VGND nand4
Xsensed SAE_EN split_n sensed VPWR VGND nand2
Xend_n RDONE rwl_low sensed end_n VPWR VGND nand3
Xend end_n end VPWR VGND inv

* ACCESS LATCH
* Set by PCH_REQ at the start of an access and reset at its end, so the precharge
* stays off from the request until the interlocks above let it go.
Xactive_n PCH_REQ active active_n VPWR VGND nor2
Xactive end active_n active VPWR VGND nor2

* PRECHARGE DRIVER
Xpre_1 active pre_1 VPWR VGND inv wn=0.84 wp=1.68
Xpre_2 pre_1 pre_2 VPWR VGND inv wn=1.68 wp=3.36
Xpre_3 pre_2 pre_3 VPWR VGND inv wn=1.68 wp=3.36
Xpre pre_3 PRE_N VPWR VGND inv wn=2.52 wp=5.04 $ 64 precharge gates and 80 um
Cpre PRE_N VGND 12f $ estimate, 80 um across the slices

.ends replica
