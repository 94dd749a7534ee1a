* ROW DECODER

* Wordlines are divided by column address: WLr_c opens the four cells (16 access gates) of row r at
* columns c, c+4, c+8 and c+12, which are the four bits of one word.
.subckt row_decoder RA0 RA1 RA2 RA3 SEL0 SEL1 SEL2 SEL3 FAST_TAP ACT PRE_N DONE_N WDEN
+ WL0_0 WL0_1 WL0_2 WL0_3 WL1_0 WL1_1 WL1_2 WL1_3 WL2_0 WL2_1 WL2_2 WL2_3 WL3_0 WL3_1 WL3_2 WL3_3
+ WL4_0 WL4_1 WL4_2 WL4_3 WL5_0 WL5_1 WL5_2 WL5_3 WL6_0 WL6_1 WL6_2 WL6_3 WL7_0 WL7_1 WL7_2 WL7_3
+ WL8_0 WL8_1 WL8_2 WL8_3 WL9_0 WL9_1 WL9_2 WL9_3 WL10_0 WL10_1 WL10_2 WL10_3 WL11_0 WL11_1 WL11_2 WL11_3
+ WL12_0 WL12_1 WL12_2 WL12_3 WL13_0 WL13_1 WL13_2 WL13_3 WL14_0 WL14_1 WL14_2 WL14_3 WL15_0 WL15_1 WL15_2 WL15_3
+ RWL_FAST RWL_MARGIN WDEN_G VPWR VGND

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
Xpa0 pa0_n pa0 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18 $ four row gates and 64 um of wire
Xpa1 pa1_n pa1 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Xpa2 pa2_n pa2 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Xpa3 pa3_n pa3 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Cpa0 pa0 VGND 9.6f $ estimate, 64 um along the decoder
Cpa1 pa1 VGND 9.6f
Cpa2 pa2 VGND 9.6f
Cpa3 pa3 VGND 9.6f

* PREDECODE, ROW BITS 3:2
Xpb0_n ra2_n ra3_n pb0_n VPWR VGND nand2
Xpb1_n RA2 ra3_n pb1_n VPWR VGND nand2
Xpb2_n ra2_n RA3 pb2_n VPWR VGND nand2
Xpb3_n RA2 RA3 pb3_n VPWR VGND nand2
Xpb0 pb0_n pb0 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Xpb1 pb1_n pb1 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Xpb2 pb2_n pb2 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Xpb3 pb3_n pb3 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Cpb0 pb0 VGND 9.6f $ estimate, 64 um along the decoder
Cpb1 pb1 VGND 9.6f
Cpb2 pb2 VGND 9.6f
Cpb3 pb3 VGND 9.6f

* MATCHED READY PATH
* ACT leaves the sequencer with the row address, so it passes a copy of the slowest
* predecode path (complement, NAND2, driver and its wire, one more inverter for
* polarity) to hold the enable until the new row and column have settled.
Xready_1 ACT ready_1 VPWR VGND inv
Xready_2 ready_1 ready_2 VPWR VGND inv
Xready_3 ready_2 VPWR ready_3 VPWR VGND nand2
Xready ready_3 ready VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Cready ready VGND 9.6f $ estimate, matches the predecode wire

* ENABLE
* Rises only with PRE_N high (precharge off).
Xen_n ready PRE_N en_n VPWR VGND nand2
Xen en_n en VPWR VGND inv wn=0.84 wp=1.68 lp=0.18 $ six column and tap gates
Cen en VGND 3f $ estimate, 20 um

* COLUMN ENABLES
* DONE_N comes straight from the replica detectors and is on the device next to the
* output, so the wordline closes in the same few gates that make SAE.
Xcen0_n DONE_N SEL0 en cen0_n VPWR VGND nand3 wn=1.68 wp=1.68 $ fast rise closes the wordline
Xcen1_n DONE_N SEL1 en cen1_n VPWR VGND nand3 wn=1.68 wp=1.68
Xcen2_n DONE_N SEL2 en cen2_n VPWR VGND nand3 wn=1.68 wp=1.68
Xcen3_n DONE_N SEL3 en cen3_n VPWR VGND nand3 wn=1.68 wp=1.68
Xcen0 cen0_n cen0 VPWR VGND inv wn=1.68 wp=3.36 $ 16 row gates and 64 um
Xcen1 cen1_n cen1 VPWR VGND inv wn=1.68 wp=3.36
Xcen2 cen2_n cen2 VPWR VGND inv wn=1.68 wp=3.36
Xcen3 cen3_n cen3 VPWR VGND inv wn=1.68 wp=3.36
Ccen0 cen0 VGND 9.6f $ estimate, 64 um along the decoder
Ccen1 cen1 VGND 9.6f
Ccen2 cen2 VGND 9.6f
Ccen3 cen3 VGND 9.6f

* ROWS
Xrow0 pa0 pb0 cen0 cen1 cen2 cen3 WL0_0 WL0_1 WL0_2 WL0_3 VPWR VGND decoder_row
Xrow1 pa1 pb0 cen0 cen1 cen2 cen3 WL1_0 WL1_1 WL1_2 WL1_3 VPWR VGND decoder_row
Xrow2 pa2 pb0 cen0 cen1 cen2 cen3 WL2_0 WL2_1 WL2_2 WL2_3 VPWR VGND decoder_row
Xrow3 pa3 pb0 cen0 cen1 cen2 cen3 WL3_0 WL3_1 WL3_2 WL3_3 VPWR VGND decoder_row
Xrow4 pa0 pb1 cen0 cen1 cen2 cen3 WL4_0 WL4_1 WL4_2 WL4_3 VPWR VGND decoder_row
Xrow5 pa1 pb1 cen0 cen1 cen2 cen3 WL5_0 WL5_1 WL5_2 WL5_3 VPWR VGND decoder_row
Xrow6 pa2 pb1 cen0 cen1 cen2 cen3 WL6_0 WL6_1 WL6_2 WL6_3 VPWR VGND decoder_row
Xrow7 pa3 pb1 cen0 cen1 cen2 cen3 WL7_0 WL7_1 WL7_2 WL7_3 VPWR VGND decoder_row
Xrow8 pa0 pb2 cen0 cen1 cen2 cen3 WL8_0 WL8_1 WL8_2 WL8_3 VPWR VGND decoder_row
Xrow9 pa1 pb2 cen0 cen1 cen2 cen3 WL9_0 WL9_1 WL9_2 WL9_3 VPWR VGND decoder_row
Xrow10 pa2 pb2 cen0 cen1 cen2 cen3 WL10_0 WL10_1 WL10_2 WL10_3 VPWR VGND decoder_row
Xrow11 pa3 pb2 cen0 cen1 cen2 cen3 WL11_0 WL11_1 WL11_2 WL11_3 VPWR VGND decoder_row
Xrow12 pa0 pb3 cen0 cen1 cen2 cen3 WL12_0 WL12_1 WL12_2 WL12_3 VPWR VGND decoder_row
Xrow13 pa1 pb3 cen0 cen1 cen2 cen3 WL13_0 WL13_1 WL13_2 WL13_3 VPWR VGND decoder_row
Xrow14 pa2 pb3 cen0 cen1 cen2 cen3 WL14_0 WL14_1 WL14_2 WL14_3 VPWR VGND decoder_row
Xrow15 pa3 pb3 cen0 cen1 cen2 cen3 WL15_0 WL15_1 WL15_2 WL15_3 VPWR VGND decoder_row

* REPLICA WORDLINE DRIVERS
* One for each tap, a quarter-size column enable that drives the replica wordline
* itself, so the replica wordline rises and falls two gates ahead of the real one.
* The lead makes up for the detector and SAE gates, so SAE comes early in the bitline's
* fall. The real wordline falls two gates after the replica's and PRE_N eight gates
* after it, through rwl_low and the access latch. Only the chosen tap's wordline rises.
Xfast_n FAST_TAP fast_n VPWR VGND inv
Xtap_fast_n DONE_N FAST_TAP en tap_fast_n VPWR VGND nand3 wn=0.84 wp=0.84 $ half a column enable's NAND3, as its driver is half the column enable's inverter
Xtap_margin_n DONE_N fast_n en tap_margin_n VPWR VGND nand3 wn=0.84 wp=0.84
Xrwl_fast tap_fast_n RWL_FAST VPWR VGND inv wn=0.84 wp=1.68 lp=0.18 $ as a row's wordline driver
Xrwl_margin tap_margin_n RWL_MARGIN VPWR VGND inv wn=0.84 wp=1.68 lp=0.18

* WRITE ENABLE
* Dropped by DONE_N with the wordline, so the write drivers never fight the precharge.
Xwden_n DONE_N WDEN en wden_n VPWR VGND nand3
Xwden_1 wden_n WDEN_G VPWR VGND inv wn=1.68 wp=3.36 lp=0.18 $ four write drivers and 80 um

.ends row_decoder

* One row: a static row select and four local drivers, one for each column address.
.subckt decoder_row PA PB CEN0 CEN1 CEN2 CEN3 WL_0 WL_1 WL_2 WL_3 VPWR VGND
Xsel_n PA PB sel_n VPWR VGND nand2
Xsel sel_n sel VPWR VGND inv wn=0.84 wp=1.68 lp=0.18 $ four local gates
Xlocal0_n sel CEN0 local0_n VPWR VGND nand2
Xlocal1_n sel CEN1 local1_n VPWR VGND nand2
Xlocal2_n sel CEN2 local2_n VPWR VGND nand2
Xlocal3_n sel CEN3 local3_n VPWR VGND nand2
Xlocal0 local0_n WL_0 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18 $ 16 access gates and 80 um
Xlocal1 local1_n WL_1 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Xlocal2 local2_n WL_2 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
Xlocal3 local3_n WL_3 VPWR VGND inv wn=0.84 wp=1.68 lp=0.18
.ends decoder_row
