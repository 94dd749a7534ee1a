* ROW DECODER

.subckt row_decoder RA0 RA1 RA2 RA3 ACT PRE_N RDONE WDEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL WDEN_G VPWR VGND

* ADDRESS COMPLEMENTS
Xra0_n RA0 ra0_n VPWR VGND inv
Xra1_n RA1 ra1_n VPWR VGND inv
Xra2_n RA2 ra2_n VPWR VGND inv
Xra3_n RA3 ra3_n VPWR VGND inv

* PREDECODE, ROW BITS 1:0
Xpa0_n ra0_n ra1_n pa0_n VPWR VGND nand2
Xpa1_n RA0 ra1_n pa1_n VPWR VGND nand2
Xpa2_n ra0_n RA1 pa2_n VPWR VGND nand2
Xpa3_n RA0 RA1 pa3_n VPWR VGND nand2
Xpa0 pa0_n pa0 VPWR VGND inv wn=0.84 wp=1.68 $ four NAND3 inputs and 20 um of wire
Xpa1 pa1_n pa1 VPWR VGND inv wn=0.84 wp=1.68
Xpa2 pa2_n pa2 VPWR VGND inv wn=0.84 wp=1.68
Xpa3 pa3_n pa3 VPWR VGND inv wn=0.84 wp=1.68

* PREDECODE, ROW BITS 3:2
Xpb0_n ra2_n ra3_n pb0_n VPWR VGND nand2
Xpb1_n RA2 ra3_n pb1_n VPWR VGND nand2
Xpb2_n ra2_n RA3 pb2_n VPWR VGND nand2
Xpb3_n RA2 RA3 pb3_n VPWR VGND nand2
Xpb0 pb0_n pb0 VPWR VGND inv wn=0.84 wp=1.68
Xpb1 pb1_n pb1 VPWR VGND inv wn=0.84 wp=1.68
Xpb2 pb2_n pb2 VPWR VGND inv wn=0.84 wp=1.68
Xpb3 pb3_n pb3 VPWR VGND inv wn=0.84 wp=1.68

* MATCHED READY PATH
* ACT leaves the sequencer with the row address, so it passes a copy of the slowest
* predecode path (complement, NAND2, driver, one more inverter for polarity) to hold
* the enable and the write driver until the new row and column have settled.
Xready_1 ACT ready_1 VPWR VGND inv
Xready_2 ready_1 ready_2 VPWR VGND inv
Xready_3 ready_2 VPWR ready_3 VPWR VGND nand2
Xready ready_3 ready VPWR VGND inv wn=0.84 wp=1.68
Cready ready VGND 3f $ estimate, matches the predecode wire

* ENABLE
* Rises only with PRE_N high (precharge off) and falls on RDONE, so the wordline
* closes as soon as the replica has fired.
Xrdone_n RDONE rdone_n VPWR VGND inv
Xen_n ready PRE_N rdone_n en_n VPWR VGND nand3
Xen_1 en_n en_1 VPWR VGND inv wn=0.84 wp=1.68
Xen_2 en_1 en_2 VPWR VGND inv wn=1.26 wp=2.52
Xen en_2 en VPWR VGND inv wn=2.52 wp=5.04 $ 17 NAND3 gates and 80 um
Cen en VGND 12f $ estimate, 80 um along the decoder

* ROWS
Xrow0 pa0 pb0 en row0_n VPWR VGND nand3
Xrow0_1 row0_n row0_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow0_2 row0_1 row0_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow0_3 row0_2 WL0 VPWR VGND inv wn=1.68 wp=3.36 $ 64 access gates and 80 um
Xrow1 pa1 pb0 en row1_n VPWR VGND nand3
Xrow1_1 row1_n row1_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow1_2 row1_1 row1_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow1_3 row1_2 WL1 VPWR VGND inv wn=1.68 wp=3.36
Xrow2 pa2 pb0 en row2_n VPWR VGND nand3
Xrow2_1 row2_n row2_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow2_2 row2_1 row2_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow2_3 row2_2 WL2 VPWR VGND inv wn=1.68 wp=3.36
Xrow3 pa3 pb0 en row3_n VPWR VGND nand3
Xrow3_1 row3_n row3_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow3_2 row3_1 row3_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow3_3 row3_2 WL3 VPWR VGND inv wn=1.68 wp=3.36
Xrow4 pa0 pb1 en row4_n VPWR VGND nand3
Xrow4_1 row4_n row4_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow4_2 row4_1 row4_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow4_3 row4_2 WL4 VPWR VGND inv wn=1.68 wp=3.36
Xrow5 pa1 pb1 en row5_n VPWR VGND nand3
Xrow5_1 row5_n row5_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow5_2 row5_1 row5_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow5_3 row5_2 WL5 VPWR VGND inv wn=1.68 wp=3.36
Xrow6 pa2 pb1 en row6_n VPWR VGND nand3
Xrow6_1 row6_n row6_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow6_2 row6_1 row6_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow6_3 row6_2 WL6 VPWR VGND inv wn=1.68 wp=3.36
Xrow7 pa3 pb1 en row7_n VPWR VGND nand3
Xrow7_1 row7_n row7_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow7_2 row7_1 row7_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow7_3 row7_2 WL7 VPWR VGND inv wn=1.68 wp=3.36
Xrow8 pa0 pb2 en row8_n VPWR VGND nand3
Xrow8_1 row8_n row8_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow8_2 row8_1 row8_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow8_3 row8_2 WL8 VPWR VGND inv wn=1.68 wp=3.36
Xrow9 pa1 pb2 en row9_n VPWR VGND nand3
Xrow9_1 row9_n row9_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow9_2 row9_1 row9_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow9_3 row9_2 WL9 VPWR VGND inv wn=1.68 wp=3.36
Xrow10 pa2 pb2 en row10_n VPWR VGND nand3
Xrow10_1 row10_n row10_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow10_2 row10_1 row10_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow10_3 row10_2 WL10 VPWR VGND inv wn=1.68 wp=3.36
Xrow11 pa3 pb2 en row11_n VPWR VGND nand3
Xrow11_1 row11_n row11_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow11_2 row11_1 row11_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow11_3 row11_2 WL11 VPWR VGND inv wn=1.68 wp=3.36
Xrow12 pa0 pb3 en row12_n VPWR VGND nand3
Xrow12_1 row12_n row12_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow12_2 row12_1 row12_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow12_3 row12_2 WL12 VPWR VGND inv wn=1.68 wp=3.36
Xrow13 pa1 pb3 en row13_n VPWR VGND nand3
Xrow13_1 row13_n row13_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow13_2 row13_1 row13_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow13_3 row13_2 WL13 VPWR VGND inv wn=1.68 wp=3.36
Xrow14 pa2 pb3 en row14_n VPWR VGND nand3
Xrow14_1 row14_n row14_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow14_2 row14_1 row14_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow14_3 row14_2 WL14 VPWR VGND inv wn=1.68 wp=3.36
Xrow15 pa3 pb3 en row15_n VPWR VGND nand3
Xrow15_1 row15_n row15_1 VPWR VGND inv wn=0.42 wp=0.84
Xrow15_2 row15_1 row15_2 VPWR VGND inv wn=0.84 wp=1.68
Xrow15_3 row15_2 WL15 VPWR VGND inv wn=1.68 wp=3.36

* REPLICA WORDLINE DRIVER
* Same gate and taper as a row, so RWL follows the slowest real wordline.
Xrwl VPWR VPWR en rwl_n VPWR VGND nand3
Xrwl_1 rwl_n rwl_1 VPWR VGND inv wn=0.42 wp=0.84
Xrwl_2 rwl_1 rwl_2 VPWR VGND inv wn=0.84 wp=1.68
Xrwl_3 rwl_2 RWL VPWR VGND inv wn=1.68 wp=3.36 $ 64 access gates and 80 um, as a row

* WRITE ENABLE
Xwden_n WDEN en wden_n VPWR VGND nand2
Xwden_1 wden_n WDEN_G VPWR VGND inv wn=1.68 wp=3.36 $ four write drivers and 80 um

.ends row_decoder
