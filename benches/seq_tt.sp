sequencer from kit cells: reset, one read and one write at a 12 ns period

* SUPPLY
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* STIMULUS
* CLK rises at 2 ns (reset), 14 ns (read), 26 ns (write), 38 ns (read) and 50 ns (deselected).
VCLK clk_src 0 PWL(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 14n 0 14.1n {vdd} 20n {vdd} 20.1n 0
+ 26n 0 26.1n {vdd} 32n {vdd} 32.1n 0 38n 0 38.1n {vdd} 44n {vdd} 44.1n 0 50n 0 50.1n {vdd} 56n {vdd} 56.1n 0)
VRST rst_n_src 0 PWL(0 0 5n 0 5.1n {vdd})
VCSB csb_src 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 47n 0 47.1n {vdd})
VWEB web_src 0 PWL(0 {vdd} 23n {vdd} 23.1n 0 35n 0 35.1n {vdd} 47n {vdd} 47.1n 0)
VSPEED speed_src 0 {vdd}

* Read of row 11, column 2, write of 1010 to row 5, column 1, then the read again.
VADDR0 addr0_src 0 PWL(0 0 23n 0 23.1n {vdd} 35n {vdd} 35.1n 0)
VADDR1 addr1_src 0 PWL(0 0 11n 0 11.1n {vdd} 23n {vdd} 23.1n 0 35n 0 35.1n {vdd})
VADDR2 addr2_src 0 PWL(0 0 11n 0 11.1n {vdd})
VADDR3 addr3_src 0 PWL(0 0 11n 0 11.1n {vdd} 23n {vdd} 23.1n 0 35n 0 35.1n {vdd})
VADDR4 addr4_src 0 PWL(0 0 23n 0 23.1n {vdd} 35n {vdd} 35.1n 0)
VADDR5 addr5_src 0 PWL(0 0 11n 0 11.1n {vdd} 23n {vdd} 23.1n 0 35n 0 35.1n {vdd})
VDIN0 din0_src 0 0
VDIN1 din1_src 0 PWL(0 0 23n 0 23.1n {vdd} 35n {vdd} 35.1n 0)
VDIN2 din2_src 0 0
VDIN3 din3_src 0 PWL(0 0 23n 0 23.1n {vdd} 35n {vdd} 35.1n 0)

* The replica answers 2.5 ns after each access edge and releases 1.5 ns later.
VRDONE rdone_src 0 PWL(0 0 16.5n 0 16.6n {vdd} 18n {vdd} 18.1n 0 28.5n 0 28.6n {vdd} 30n {vdd} 30.1n 0
+ 40.5n 0 40.6n {vdd} 42n {vdd} 42.1n 0)

* INPUT DRIVERS
XBCLK clk_src vgnd vgnd vpwr vpwr clk sky130_fd_sc_hd__buf_2
XBRST rst_n_src vgnd vgnd vpwr vpwr rst_n sky130_fd_sc_hd__buf_2
XBCSB csb_src vgnd vgnd vpwr vpwr csb sky130_fd_sc_hd__buf_2
XBWEB web_src vgnd vgnd vpwr vpwr web sky130_fd_sc_hd__buf_2
XBSPEED speed_src vgnd vgnd vpwr vpwr speed sky130_fd_sc_hd__buf_2
XBADDR0 addr0_src vgnd vgnd vpwr vpwr addr0 sky130_fd_sc_hd__buf_2
XBADDR1 addr1_src vgnd vgnd vpwr vpwr addr1 sky130_fd_sc_hd__buf_2
XBADDR2 addr2_src vgnd vgnd vpwr vpwr addr2 sky130_fd_sc_hd__buf_2
XBADDR3 addr3_src vgnd vgnd vpwr vpwr addr3 sky130_fd_sc_hd__buf_2
XBADDR4 addr4_src vgnd vgnd vpwr vpwr addr4 sky130_fd_sc_hd__buf_2
XBADDR5 addr5_src vgnd vgnd vpwr vpwr addr5 sky130_fd_sc_hd__buf_2
XBDIN0 din0_src vgnd vgnd vpwr vpwr din0 sky130_fd_sc_hd__buf_2
XBDIN1 din1_src vgnd vgnd vpwr vpwr din1 sky130_fd_sc_hd__buf_2
XBDIN2 din2_src vgnd vgnd vpwr vpwr din2 sky130_fd_sc_hd__buf_2
XBDIN3 din3_src vgnd vgnd vpwr vpwr din3 sky130_fd_sc_hd__buf_2
XBRDONE rdone_src vgnd vgnd vpwr vpwr rdone sky130_fd_sc_hd__buf_2

* SEQUENCER
XSEQ clk rst_n csb web speed addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 rdone
+ pch_req wl_req sae_en wden fast_tap ra0 ra1 ra2 ra3 sel0 sel1 sel2 sel3 dw0 dw1 dw2 dw3
+ vpwr vgnd sequencer

* OUTPUT LOADS
* Estimates of the first gate and a short wire on each output.
CPCH pch_req 0 5f
CWL wl_req 0 5f
CSAE sae_en 0 5f
CWDEN wden 0 5f
CFAST fast_tap 0 5f
CRA0 ra0 0 5f
CRA1 ra1 0 5f
CRA2 ra2 0 5f
CRA3 ra3 0 5f
CSEL0 sel0 0 5f
CSEL1 sel1 0 5f
CSEL2 sel2 0 5f
CSEL3 sel3 0 5f
CDW0 dw0 0 5f
CDW1 dw1 0 5f
CDW2 dw2 0 5f
CDW3 dw3 0 5f

.save v(clk) v(rdone) v(pch_req) v(wl_req) v(sae_en) v(wden) v(fast_tap) v(ra0) v(ra1) v(ra2) v(ra3)
+ v(sel1) v(sel2) v(dw1) v(dw3)
.tran 10p 58n

* READ AT 14 NS
.meas tran read_wlreq trig v(clk) val={vdd/2} rise=1 td=13n targ v(wl_req) val={vdd/2} rise=1 td=13n
.meas tran read_pchreq trig v(clk) val={vdd/2} rise=1 td=13n targ v(pch_req) val={vdd/2} rise=1 td=13n
.meas tran read_ra0 trig v(clk) val={vdd/2} rise=1 td=13n targ v(ra0) val={vdd/2} rise=1 td=13n
.meas tran read_ra3 trig v(clk) val={vdd/2} rise=1 td=13n targ v(ra3) val={vdd/2} rise=1 td=13n
.meas tran read_sel2 trig v(clk) val={vdd/2} rise=1 td=13n targ v(sel2) val={vdd/2} rise=1 td=13n
.meas tran read_sae_en trig v(clk) val={vdd/2} rise=1 td=13n targ v(sae_en) val={vdd/2} rise=1 td=13n
.meas tran read_fast_tap trig v(clk) val={vdd/2} rise=1 td=13n targ v(fast_tap) val={vdd/2} rise=1 td=13n
.meas tran read_rdone_wlreq trig v(rdone) val={vdd/2} rise=1 td=13n targ v(wl_req) val={vdd/2} fall=1 td=13n

* WRITE AT 26 NS
.meas tran write_wlreq trig v(clk) val={vdd/2} rise=1 td=25n targ v(wl_req) val={vdd/2} rise=1 td=25n
.meas tran write_wden trig v(clk) val={vdd/2} rise=1 td=25n targ v(wden) val={vdd/2} rise=1 td=25n
.meas tran write_ra1 trig v(clk) val={vdd/2} rise=1 td=25n targ v(ra1) val={vdd/2} fall=1 td=25n
.meas tran write_ra2 trig v(clk) val={vdd/2} rise=1 td=25n targ v(ra2) val={vdd/2} rise=1 td=25n
.meas tran write_ra3 trig v(clk) val={vdd/2} rise=1 td=25n targ v(ra3) val={vdd/2} fall=1 td=25n
.meas tran write_sel1 trig v(clk) val={vdd/2} rise=1 td=25n targ v(sel1) val={vdd/2} rise=1 td=25n
.meas tran write_dw1 trig v(clk) val={vdd/2} rise=1 td=25n targ v(dw1) val={vdd/2} rise=1 td=25n
.meas tran write_rdone_wden trig v(rdone) val={vdd/2} rise=1 td=25n targ v(wden) val={vdd/2} fall=1 td=25n

* READ AFTER THE WRITE AT 38 NS
.meas tran reread_wlreq trig v(clk) val={vdd/2} rise=1 td=37n targ v(wl_req) val={vdd/2} rise=1 td=37n
.meas tran reread_ra3 trig v(clk) val={vdd/2} rise=1 td=37n targ v(ra3) val={vdd/2} rise=1 td=37n
.meas tran reread_wden_max max v(wden) from=37n to=49n

* DESELECTED WRITE AT 50 NS
.meas tran idle_request_max max v(wl_req) from=42.5n to=58n
.meas tran idle_dw3 find v(dw3) at=57n

* FIGURES
.meas tran clk_to_wlreq_ns param='max(max(read_wlreq, write_wlreq), reread_wlreq)*1e9'
.meas tran clk_to_pchreq_ns param='read_pchreq*1e9'
.meas tran clk_to_ra_ns param='max(max(max(read_ra0, read_ra3), max(write_ra1, write_ra2)), max(write_ra3, reread_ra3))*1e9'
.meas tran clk_to_sel_ns param='max(read_sel2, write_sel1)*1e9'
.meas tran clk_to_wden_ns param='write_wden*1e9'
.meas tran clk_to_dw_ns param='write_dw1*1e9'
.meas tran clk_to_sae_en_ns param='read_sae_en*1e9'
.meas tran clk_to_fast_tap_ns param='read_fast_tap*1e9'
.meas tran rdone_to_wlreq_ns param='read_rdone_wlreq*1e9'
.meas tran rdone_to_wden_ns param='write_rdone_wden*1e9'
.meas tran read_wden_glitch_mv param='reread_wden_max*1e3'
.meas tran idle_request_mv param='idle_request_max*1e3'
.meas tran idle_dw3_v param='idle_dw3'

.end
