* Surroundings of one col_slice as the macro gives them. The slice has a supply of its
* own (vslice) so that its charge can be read; everything else runs from vpwr.

* SAE
* The replica's SAE driver and wire, loaded by the four slices' local buffers, the
* four DOUT latches, the column-select gating and the sense timeout.
Xdrv_sae_n sae_src 0 0 vpwr vpwr sae_n sky130_fd_sc_hd__inv_2 $ stands for the replica's OAI21
Xsae_driver sae_n sae vpwr 0 inv wn=4.2 wp=8.4 lp=0.18
Csae sae 0 12f $ estimate, 80 um across the slices
Xsae_load1 sae sae_load1 vpwr 0 inv wn=0.84 wp=1.68 $ local buffers of slices 1 to 3
Xsae_load2 sae sae_load2 vpwr 0 inv wn=0.84 wp=1.68
Xsae_load3 sae sae_load3 vpwr 0 inv wn=0.84 wp=1.68
Xtimeout_load sae timeout_load vpwr 0 slow_inv

* COLUMN SELECTS
* The bench drives sel0 to sel3 through kit cells.
Xcol_select sel0 sel1 sel2 sel3 sae col_n0 col_n1 col_n2 col_n3 vpwr 0 col_select
Ccol_n0 col_n0 0 12f $ estimate, 80 um across the slices
Ccol_n1 col_n1 0 12f
Ccol_n2 col_n2 0 12f
Ccol_n3 col_n3 0 12f
Xmux_load1 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr dl_load1 dlb_load1 col_n0 col_n1 col_n2 col_n3 vpwr 0 col_mux $ slices 1 to 3
Xmux_load2 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr dl_load2 dlb_load2 col_n0 col_n1 col_n2 col_n3 vpwr 0 col_mux
Xmux_load3 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr dl_load3 dlb_load3 col_n0 col_n1 col_n2 col_n3 vpwr 0 col_mux

* SLICE
xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_n pre_n pre_n pre_n pre_n
+ col_n0 col_n1 col_n2 col_n3 sae wden din set_n reset_n vslice 0 col_slice

* DOUT LATCH
Cset_n set_n 0 1.5f $ estimate, 10 um to the latch
Creset_n reset_n 0 1.5f
Xlatch set_n reset_n sae dout split vpwr 0 dout_latch
Xlatch_load1 vpwr vpwr sae dout1 split1 vpwr 0 dout_latch $ latches of slices 1 to 3
Xlatch_load2 vpwr vpwr sae dout2 split2 vpwr 0 dout_latch
Xlatch_load3 vpwr vpwr sae dout3 split3 vpwr 0 dout_latch

* OUTPUT LOADS
Xflop 0 dout 0 0 vpwr vpwr flop_q sky130_fd_sc_hd__dfxtp_1
CDOUT dout 0 10f
Xsplit_load split 0 0 vpwr vpwr split_load sky130_fd_sc_hd__inv_1
CSPLIT split 0 12f

.ic v(xlatch.x1)=0 v(xlatch.x2)={vdd} v(xlatch.x3)=0 v(xlatch.x4)={vdd} v(dout)=0
.ic v(xlatch_load1.x1)=0 v(xlatch_load1.x2)={vdd} v(xlatch_load1.x3)=0 v(xlatch_load1.x4)={vdd}
.ic v(xlatch_load2.x1)=0 v(xlatch_load2.x2)={vdd} v(xlatch_load2.x3)=0 v(xlatch_load2.x4)={vdd}
.ic v(xlatch_load3.x1)=0 v(xlatch_load3.x2)={vdd} v(xlatch_load3.x3)=0 v(xlatch_load3.x4)={vdd}
