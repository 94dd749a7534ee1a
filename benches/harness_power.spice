* SUPPLIES
* Both ramp from 0 V, so the periphery's latches power up wherever the ramp leaves them.
Vvpwr VPWR 0 PWL(0 0 1n 0 11n {vdd})
Vdrive VDRIVE 0 PWL(0 0 1n 0 11n {vdd})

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
