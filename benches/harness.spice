* SUPPLIES
Vvpwr VPWR 0 {vdd}
Vdrive VDRIVE 0 {vdd}

* MACRO
Xdut CLK RST_N CSB WEB SPEED ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 ADDR5 DIN0 DIN1 DIN2 DIN3
+ DOUT0 DOUT1 DOUT2 DOUT3 VPWR 0 noodice

* OUTPUT LOADS
* A flip-flop's D pin and 10 fF of wire on each DOUT.
Xcapture0 0 DOUT0 0 0 VDRIVE VDRIVE capture0 sky130_fd_sc_hd__dfxtp_1
Xcapture1 0 DOUT1 0 0 VDRIVE VDRIVE capture1 sky130_fd_sc_hd__dfxtp_1
Xcapture2 0 DOUT2 0 0 VDRIVE VDRIVE capture2 sky130_fd_sc_hd__dfxtp_1
Xcapture3 0 DOUT3 0 0 VDRIVE VDRIVE capture3 sky130_fd_sc_hd__dfxtp_1
Cdout0 DOUT0 0 10f
Cdout1 DOUT1 0 10f
Cdout2 DOUT2 0 10f
Cdout3 DOUT3 0 10f

* START STATE OF THE LATCHES
* The access latch starts idle (precharge on) and each DOUT latch holds 0.
.ic v(xdut.xreplica.active_a)=0 v(xdut.xreplica.active_b)=0 v(xdut.xreplica.active_n_a)={vdd} v(xdut.xreplica.active_n_b)={vdd} v(xdut.xreplica.active)=0 v(xdut.xreplica.active_2)=0
.ic v(xdut.xlatch0.x1)=0 v(xdut.xlatch0.x2)={vdd} v(xdut.xlatch0.x3)=0 v(xdut.xlatch0.x4)={vdd} v(DOUT0)=0
.ic v(xdut.xlatch1.x1)=0 v(xdut.xlatch1.x2)={vdd} v(xdut.xlatch1.x3)=0 v(xdut.xlatch1.x4)={vdd} v(DOUT1)=0
.ic v(xdut.xlatch2.x1)=0 v(xdut.xlatch2.x2)={vdd} v(xdut.xlatch2.x3)=0 v(xdut.xlatch2.x4)={vdd} v(DOUT2)=0
.ic v(xdut.xlatch3.x1)=0 v(xdut.xlatch3.x2)={vdd} v(xdut.xlatch3.x3)=0 v(xdut.xlatch3.x4)={vdd} v(DOUT3)=0
