.subckt col_select SEL0 SEL1 SEL2 SEL3 SAE COL_N0 COL_N1 COL_N2 COL_N3 VPWR VGND

* SAE INVERSE
Xsae_n SAE sae_n VPWR VGND inv wn=0.84 wp=1.26 $ four NAND inputs and 20 um

* GATED COLUMN SELECTS
* COL_N is low while the column is selected and SAE is low. Each drives four slices'
* pass-gate PMOS and enable inverters (about 20 fF) and 80 um of wire.
Xcol_n0 SEL0 sae_n COL_N0 VPWR VGND nand2 wn=1.68 wp=1.68
Xcol_n1 SEL1 sae_n COL_N1 VPWR VGND nand2 wn=1.68 wp=1.68
Xcol_n2 SEL2 sae_n COL_N2 VPWR VGND nand2 wn=1.68 wp=1.68
Xcol_n3 SEL3 sae_n COL_N3 VPWR VGND nand2 wn=1.68 wp=1.68

.ends col_select
