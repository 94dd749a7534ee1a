v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 260 -450 260 -470 {lab=VPWR}
N 260 -390 260 -370 {lab=X1}
N 220 -420 200 -420 {lab=X4}
N 260 -420 290 -420 {lab=VPWR}
N 260 -290 260 -310 {lab=X1}
N 260 -230 260 -210 {lab=VGND}
N 220 -260 200 -260 {lab=X2}
N 260 -260 290 -260 {lab=VGND}
N 260 -140 260 -160 {lab=BL}
N 260 -80 260 -60 {lab=X1}
N 220 -110 200 -110 {lab=WL}
N 260 -110 290 -110 {lab=VGND}
N 500 -450 500 -470 {lab=VPWR}
N 500 -390 500 -370 {lab=X2}
N 460 -420 440 -420 {lab=X1}
N 500 -420 530 -420 {lab=VPWR}
N 500 -290 500 -310 {lab=X2}
N 500 -230 500 -210 {lab=VGND}
N 460 -260 440 -260 {lab=X3}
N 500 -260 530 -260 {lab=VGND}
N 500 -140 500 -160 {lab=BLB}
N 500 -80 500 -60 {lab=X2}
N 460 -110 440 -110 {lab=WL}
N 500 -110 530 -110 {lab=VGND}
N 740 -450 740 -470 {lab=VPWR}
N 740 -390 740 -370 {lab=X3}
N 700 -420 680 -420 {lab=X2}
N 740 -420 770 -420 {lab=VPWR}
N 740 -290 740 -310 {lab=X3}
N 740 -230 740 -210 {lab=VGND}
N 700 -260 680 -260 {lab=X4}
N 740 -260 770 -260 {lab=VGND}
N 740 -140 740 -160 {lab=BL}
N 740 -80 740 -60 {lab=X3}
N 700 -110 680 -110 {lab=WL}
N 740 -110 770 -110 {lab=VGND}
N 980 -450 980 -470 {lab=VPWR}
N 980 -390 980 -370 {lab=X4}
N 940 -420 920 -420 {lab=X3}
N 980 -420 1010 -420 {lab=VPWR}
N 980 -290 980 -310 {lab=X4}
N 980 -230 980 -210 {lab=VGND}
N 940 -260 920 -260 {lab=X1}
N 980 -260 1010 -260 {lab=VGND}
N 980 -140 980 -160 {lab=BLB}
N 980 -80 980 -60 {lab=X4}
N 940 -110 920 -110 {lab=WL}
N 980 -110 1010 -110 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 240 -420 0 0 {name=MP1
W=1.26
L=0.18
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -260 0 0 {name=MN1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 -110 0 0 {name=MA1
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856
as=0.1856
pd=1.86
ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 480 -420 0 0 {name=MP2
W=1.26
L=0.18
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -260 0 0 {name=MN2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 -110 0 0 {name=MA2
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856
as=0.1856
pd=1.86
ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 720 -420 0 0 {name=MP3
W=1.26
L=0.18
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -260 0 0 {name=MN3
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -110 0 0 {name=MA3
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856
as=0.1856
pd=1.86
ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 960 -420 0 0 {name=MP4
W=1.26
L=0.18
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -260 0 0 {name=MN4
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -110 0 0 {name=MA4
W=0.64
L=0.15
nf=1
mult=1
ad=0.1856
as=0.1856
pd=1.86
ps=1.86
nrd=0.4531 nrs=0.4531
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 60 -460 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 60 -420 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 60 -380 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 60 -340 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} 60 -300 0 0 {name=p5 lab=VGND}
T {SIZES (W/L in um)} 1120 -500 0 0 0.3 0.3 {}
T {MP1-MP4 1.26/0.18: restores a struck 1-node before the open access device
lifts its 0-node neighbour (40 fC 0.1 ns after WL at the cold corners).
L = 0.18 keeps the cell's leakage at ff_hot below the first cut's
(22 against 31 nA) at three times the width} 1120 -460 0 0 0.3 0.3 {}
T {MN1-MN4 0.84/0.15: holds each 0-node against its PMOS and its open
access device together} 1120 -340 0 0 0.3 0.3 {}
T {MA1-MA4 0.64/0.15: sized for the write first. fs_hot is the weakest write
in the kit's models, DC trip 0.26 V there. From about 0.8 um the trip at
sf_cold jumps toward VPWR (the cell nearly flips on a read)} 1120 -280 0 0 0.3 0.3 {}
T {Junctions: ad=as=0.29*W, pd=ps=2*(W+0.29) on every device} 1120 -180 0 0 0.3 0.3 {}
T {Xi: PMOS gated by X(i-1), NMOS by X(i+1)
X1 and X3 on BL, X2 and X4 on BLB} 1120 -140 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 260 -470 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l2 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l3 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 290 -420 0 1 {name=l4 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 260 -310 0 1 {name=l5 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 260 -210 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 200 -260 0 0 {name=l7 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 290 -260 0 1 {name=l8 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 260 -160 0 1 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l10 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 200 -110 0 0 {name=l11 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 290 -110 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 500 -470 0 1 {name=l13 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l14 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 440 -420 0 0 {name=l15 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 530 -420 0 1 {name=l16 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 500 -310 0 1 {name=l17 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 500 -210 0 1 {name=l18 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l19 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 530 -260 0 1 {name=l20 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l22 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 440 -110 0 0 {name=l23 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 530 -110 0 1 {name=l24 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 740 -470 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l26 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l27 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 770 -420 0 1 {name=l28 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l29 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 740 -210 0 1 {name=l30 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l31 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 770 -260 0 1 {name=l32 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l33 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l34 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 680 -110 0 0 {name=l35 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 770 -110 0 1 {name=l36 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l37 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l38 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l39 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1010 -420 0 1 {name=l40 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 980 -310 0 1 {name=l41 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l42 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l43 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1010 -260 0 1 {name=l44 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l45 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 980 -60 0 1 {name=l46 sig_type=std_logic lab=X4}
C {devices/lab_pin.sym} 920 -110 0 0 {name=l47 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1010 -110 0 1 {name=l48 sig_type=std_logic lab=VGND}
