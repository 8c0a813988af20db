v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MENP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 220 170 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VDDA}
T {EN inverter} 160 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MENN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MNDP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 0 {name=l9 lab=PRN}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 820 170 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=VDDA}
T {NAND(EN, PRE)} 760 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MNDP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l13 lab=PRN}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MNDN1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 lab=PRN}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l19 lab=NDX}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MNDN2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 lab=NDX}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 lab=PRE}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPIP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l25 lab=PRI}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l26 lab=PRN}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l28 lab=VDDA}
T {PRI = PRE and EN} 1960 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MPIN
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 170 0 0 {name=l29 lab=PRI}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l30 lab=PRN}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 450 0 0 {name=MB0
W=8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 480 0 0 {name=l33 lab=IB}
C {devices/lab_pin.sym} 180 450 0 0 {name=l34 lab=IB}
C {devices/lab_pin.sym} 220 420 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 220 450 0 0 {name=l36 lab=VDDA}
T {IB diode, 10 uA (lvt unit W=8 L=2)} 160 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MTGN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 420 0 0 {name=l37 lab=IB}
C {devices/lab_pin.sym} 480 450 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 520 480 0 0 {name=l39 lab=PB}
C {devices/lab_pin.sym} 520 450 0 0 {name=l40 lab=VSSA}
T {bus switch} 460 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MTGP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 480 0 0 {name=l41 lab=IB}
C {devices/lab_pin.sym} 780 450 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 820 420 0 0 {name=l43 lab=PB}
C {devices/lab_pin.sym} 820 450 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MPBU
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l48 lab=VDDA}
T {EN low: bus to VDDA} 1060 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 450 0 0 {name=MBN
W=1.6
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l52 lab=VDDA}
T {2 uA into the NMOS diode} 1360 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=MNB0
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 420 0 0 {name=l53 lab=NB}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l56 lab=VSSA}
T {NMOS diode 2 uA} 1660 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MNBD
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l57 lab=NB}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l58 lab=ENB}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l60 lab=VSSA}
T {EN low: NB to VSSA} 1960 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 450 0 0 {name=MDSW
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l61 lab=DT}
C {devices/lab_pin.sym} 2280 450 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l64 lab=VDDA}
T {divider switch: off while EN low, hvt for leakage} 2260 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 700 0 0 {name=RDH1
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l65 lab=DT}
C {devices/lab_pin.sym} 200 730 0 0 {name=l66 lab=DH1}
C {devices/lab_pin.sym} 180 700 0 0 {name=l67 lab=VSSA}
T {divider: unit res_high_po 0.5/10 (~7.4 kohm), 12 units} 160 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 700 0 0 {name=RDH2
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l68 lab=DH1}
C {devices/lab_pin.sym} 500 730 0 0 {name=l69 lab=DH2}
C {devices/lab_pin.sym} 480 700 0 0 {name=l70 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RDH3
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 670 0 0 {name=l71 lab=DH2}
C {devices/lab_pin.sym} 800 730 0 0 {name=l72 lab=DH3}
C {devices/lab_pin.sym} 780 700 0 0 {name=l73 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 700 0 0 {name=RDH4
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l74 lab=DH3}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l75 lab=DH4}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l76 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 700 0 0 {name=RDH5
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l77 lab=DH4}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l78 lab=DH5}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l79 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 700 0 0 {name=RDH6
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l80 lab=DH5}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l81 lab=DH6}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l82 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 700 0 0 {name=RDH7
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 670 0 0 {name=l83 lab=DH6}
C {devices/lab_pin.sym} 2000 730 0 0 {name=l84 lab=DH7}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l85 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 700 0 0 {name=RDH8
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 670 0 0 {name=l86 lab=DH7}
C {devices/lab_pin.sym} 2300 730 0 0 {name=l87 lab=DH8}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 950 0 0 {name=RDH9
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 920 0 0 {name=l89 lab=DH8}
C {devices/lab_pin.sym} 200 980 0 0 {name=l90 lab=DH9}
C {devices/lab_pin.sym} 180 950 0 0 {name=l91 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 950 0 0 {name=RDH10
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 920 0 0 {name=l92 lab=DH9}
C {devices/lab_pin.sym} 500 980 0 0 {name=l93 lab=DH10}
C {devices/lab_pin.sym} 480 950 0 0 {name=l94 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 950 0 0 {name=RDH11
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 920 0 0 {name=l95 lab=DH10}
C {devices/lab_pin.sym} 800 980 0 0 {name=l96 lab=DH11}
C {devices/lab_pin.sym} 780 950 0 0 {name=l97 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 950 0 0 {name=RDH12
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 920 0 0 {name=l98 lab=DH11}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l99 lab=DH12}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l100 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 950 0 0 {name=RDH13
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 920 0 0 {name=l101 lab=DH12}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l102 lab=DH13}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l103 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 950 0 0 {name=RDH14
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 920 0 0 {name=l104 lab=DH13}
C {devices/lab_pin.sym} 1700 980 0 0 {name=l105 lab=NH}
C {devices/lab_pin.sym} 1680 950 0 0 {name=l106 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 950 0 0 {name=RDH15
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l107 lab=NH}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l108 lab=DH15}
C {devices/lab_pin.sym} 1980 950 0 0 {name=l109 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 950 0 0 {name=RDH16
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 920 0 0 {name=l110 lab=DH15}
C {devices/lab_pin.sym} 2300 980 0 0 {name=l111 lab=DH16}
C {devices/lab_pin.sym} 2280 950 0 0 {name=l112 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 1200 0 0 {name=RDH17
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l113 lab=DH16}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l114 lab=DNA}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l115 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 1200 0 0 {name=RDM1
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l116 lab=DNA}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l117 lab=DM1}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l118 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RDM2
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l119 lab=DM1}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l120 lab=DM2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l121 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 1200 0 0 {name=RDM3
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l122 lab=DM2}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l123 lab=DM3}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l124 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 1200 0 0 {name=RDM4
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l125 lab=DM3}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l126 lab=DM4}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l127 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 1200 0 0 {name=RDM5
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l128 lab=DM4}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l129 lab=DM5}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l130 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RDM6
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l131 lab=DM5}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l132 lab=DM6}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l133 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 1200 0 0 {name=RDM7
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1170 0 0 {name=l134 lab=DM6}
C {devices/lab_pin.sym} 2300 1230 0 0 {name=l135 lab=DM7}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l136 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 1450 0 0 {name=RDM8
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1420 0 0 {name=l137 lab=DM7}
C {devices/lab_pin.sym} 200 1480 0 0 {name=l138 lab=DM8}
C {devices/lab_pin.sym} 180 1450 0 0 {name=l139 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 1450 0 0 {name=RDM9
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 1420 0 0 {name=l140 lab=DM8}
C {devices/lab_pin.sym} 500 1480 0 0 {name=l141 lab=DM9}
C {devices/lab_pin.sym} 480 1450 0 0 {name=l142 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 1450 0 0 {name=RDM10
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1420 0 0 {name=l143 lab=DM9}
C {devices/lab_pin.sym} 800 1480 0 0 {name=l144 lab=DM10}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l145 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 1450 0 0 {name=RDM11
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l146 lab=DM10}
C {devices/lab_pin.sym} 1100 1480 0 0 {name=l147 lab=DM11}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l148 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 1450 0 0 {name=RDM12
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 1420 0 0 {name=l149 lab=DM11}
C {devices/lab_pin.sym} 1400 1480 0 0 {name=l150 lab=DM12}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l151 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 1450 0 0 {name=RDM13
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 1420 0 0 {name=l152 lab=DM12}
C {devices/lab_pin.sym} 1700 1480 0 0 {name=l153 lab=DM13}
C {devices/lab_pin.sym} 1680 1450 0 0 {name=l154 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1450 0 0 {name=RDM14
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 1420 0 0 {name=l155 lab=DM13}
C {devices/lab_pin.sym} 2000 1480 0 0 {name=l156 lab=DM14}
C {devices/lab_pin.sym} 1980 1450 0 0 {name=l157 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 1450 0 0 {name=RDM15
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1420 0 0 {name=l158 lab=DM14}
C {devices/lab_pin.sym} 2300 1480 0 0 {name=l159 lab=DM15}
C {devices/lab_pin.sym} 2280 1450 0 0 {name=l160 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 1700 0 0 {name=RDM16
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l161 lab=DM15}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l162 lab=DM16}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l163 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 1700 0 0 {name=RDM17
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l164 lab=DM16}
C {devices/lab_pin.sym} 500 1730 0 0 {name=l165 lab=DM17}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l166 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 1700 0 0 {name=RDM18
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l167 lab=DM17}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l168 lab=DM18}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l169 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 1700 0 0 {name=RDM19
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 1670 0 0 {name=l170 lab=DM18}
C {devices/lab_pin.sym} 1100 1730 0 0 {name=l171 lab=DM19}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l172 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 1700 0 0 {name=RDM20
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 1670 0 0 {name=l173 lab=DM19}
C {devices/lab_pin.sym} 1400 1730 0 0 {name=l174 lab=DM20}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l175 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 1700 0 0 {name=RDM21
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l176 lab=DM20}
C {devices/lab_pin.sym} 1700 1730 0 0 {name=l177 lab=DM21}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l178 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 1700 0 0 {name=RDM22
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 1670 0 0 {name=l179 lab=DM21}
C {devices/lab_pin.sym} 2000 1730 0 0 {name=l180 lab=DM22}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l181 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 1700 0 0 {name=RDM23
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 1670 0 0 {name=l182 lab=DM22}
C {devices/lab_pin.sym} 2300 1730 0 0 {name=l183 lab=DM23}
C {devices/lab_pin.sym} 2280 1700 0 0 {name=l184 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 1950 0 0 {name=RDM24
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1920 0 0 {name=l185 lab=DM23}
C {devices/lab_pin.sym} 200 1980 0 0 {name=l186 lab=NL}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l187 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 1950 0 0 {name=RDL1
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l188 lab=NL}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l189 lab=DL1}
C {devices/lab_pin.sym} 480 1950 0 0 {name=l190 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 1950 0 0 {name=RDL2
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l191 lab=DL1}
C {devices/lab_pin.sym} 800 1980 0 0 {name=l192 lab=DL2}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l193 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 1950 0 0 {name=RDL3
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 1920 0 0 {name=l194 lab=DL2}
C {devices/lab_pin.sym} 1100 1980 0 0 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 1080 1950 0 0 {name=l196 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1950 0 0 {name=MHR
W=10
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1980 0 0 {name=l197 lab=GH}
C {devices/lab_pin.sym} 1380 1950 0 0 {name=l198 lab=GH}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l199 lab=NH}
C {devices/lab_pin.sym} 1420 1950 0 0 {name=l200 lab=VDDA}
T {high clamp reference diode, 1 uA (lvt: GH stays ~0.4 V)} 1360 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1950 0 0 {name=MHS
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1920 0 0 {name=l201 lab=GH}
C {devices/lab_pin.sym} 1680 1950 0 0 {name=l202 lab=NB}
C {devices/lab_pin.sym} 1720 1980 0 0 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 1720 1950 0 0 {name=l204 lab=VSSA}
T {reference sink} 1660 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1950 0 0 {name=MHC
W=10
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1980 0 0 {name=l205 lab=HX}
C {devices/lab_pin.sym} 1980 1950 0 0 {name=l206 lab=GH}
C {devices/lab_pin.sym} 2020 1920 0 0 {name=l207 lab=VC}
C {devices/lab_pin.sym} 2020 1950 0 0 {name=l208 lab=VDDA}
T {high clamp sensor, 1x the reference: passes 1 uA into HX at VC = NH} 1960 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1950 0 0 {name=MHU
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1980 0 0 {name=l209 lab=VSSA}
C {devices/lab_pin.sym} 2280 1950 0 0 {name=l210 lab=ENB}
C {devices/lab_pin.sym} 2320 1920 0 0 {name=l211 lab=GH}
C {devices/lab_pin.sym} 2320 1950 0 0 {name=l212 lab=VSSA}
T {EN low: GH to VSSA (the lvt diode leaked 1.5 uA at ff, 85 C with GH at VDDA)} 2260 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2200 0 0 {name=MLS
W=0.8
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l213 lab=GL}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l214 lab=PB}
C {devices/lab_pin.sym} 220 2170 0 0 {name=l215 lab=VDDA}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l216 lab=VDDA}
T {reference source} 160 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=MLR
W=10
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2170 0 0 {name=l217 lab=GL}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l218 lab=GL}
C {devices/lab_pin.sym} 520 2230 0 0 {name=l219 lab=NL}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l220 lab=VSSA}
T {low clamp reference diode, 1 uA} 460 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MLC
W=80
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l221 lab=VDDA}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l222 lab=GL}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l223 lab=VC}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l224 lab=VSSA}
T {low clamp, 4x the reference: sources VC below ~0.15 V} 760 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2200 0 0 {name=MLD
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 2170 0 0 {name=l225 lab=GL}
C {devices/lab_pin.sym} 1080 2200 0 0 {name=l226 lab=ENB}
C {devices/lab_pin.sym} 1120 2230 0 0 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 1120 2200 0 0 {name=l228 lab=VSSA}
T {EN low: low clamp off} 1060 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 2200 0 0 {name=RZ
W=1
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 2170 0 0 {name=l229 lab=VC}
C {devices/lab_pin.sym} 1400 2230 0 0 {name=l230 lab=NI}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l231 lab=VSSA}
T {R_z ~12 kohm: crossover ~1 MHz (N*|sL|/A_M at 1 MHz)} 1360 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2200 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=29 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2170 0 0 {name=l232 lab=NI}
C {devices/lab_pin.sym} 1700 2230 0 0 {name=l233 lab=VSSA}
T {C_I ~53 pF MIM: zero at 250 kHz} 1660 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2200 0 0 {name=CP model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2170 0 0 {name=l234 lab=VC}
C {devices/lab_pin.sym} 2000 2230 0 0 {name=l235 lab=VSSA}
T {C_p ~2.6 pF: ripple pole ~5 MHz} 1960 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2200 0 0 {name=MVCD
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 2170 0 0 {name=l236 lab=VC}
C {devices/lab_pin.sym} 2280 2200 0 0 {name=l237 lab=ENB}
C {devices/lab_pin.sym} 2320 2230 0 0 {name=l238 lab=VSSA}
C {devices/lab_pin.sym} 2320 2200 0 0 {name=l239 lab=VSSA}
T {EN low: VC parked at VSSA} 2260 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 2450 0 0 {name=RPA1
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2420 0 0 {name=l240 lab=ENV}
C {devices/lab_pin.sym} 200 2480 0 0 {name=l241 lab=PA1}
C {devices/lab_pin.sym} 180 2450 0 0 {name=l242 lab=VSSA}
T {R_a 7 units: ENV weight 0.39} 160 2495 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 2450 0 0 {name=RPA2
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 2420 0 0 {name=l243 lab=PA1}
C {devices/lab_pin.sym} 500 2480 0 0 {name=l244 lab=PA2}
C {devices/lab_pin.sym} 480 2450 0 0 {name=l245 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 2450 0 0 {name=RPA3
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 2420 0 0 {name=l246 lab=PA2}
C {devices/lab_pin.sym} 800 2480 0 0 {name=l247 lab=PA3}
C {devices/lab_pin.sym} 780 2450 0 0 {name=l248 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 2450 0 0 {name=RPA4
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 2420 0 0 {name=l249 lab=PA3}
C {devices/lab_pin.sym} 1100 2480 0 0 {name=l250 lab=PA4}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l251 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 2450 0 0 {name=RPA5
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 2420 0 0 {name=l252 lab=PA4}
C {devices/lab_pin.sym} 1400 2480 0 0 {name=l253 lab=PA5}
C {devices/lab_pin.sym} 1380 2450 0 0 {name=l254 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2450 0 0 {name=MPBS
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2480 0 0 {name=l255 lab=PT}
C {devices/lab_pin.sym} 1680 2450 0 0 {name=l256 lab=PRN}
C {devices/lab_pin.sym} 1720 2420 0 0 {name=l257 lab=VDDA}
C {devices/lab_pin.sym} 1720 2450 0 0 {name=l258 lab=VDDA}
T {R_b top switch} 1660 2495 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2450 0 0 {name=RPB1
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 2420 0 0 {name=l259 lab=PT}
C {devices/lab_pin.sym} 2000 2480 0 0 {name=l260 lab=PB1}
C {devices/lab_pin.sym} 1980 2450 0 0 {name=l261 lab=VSSA}
T {R_b 19 units: 0.145 VDDA offset} 1960 2495 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2300 2450 0 0 {name=RPB2
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 2420 0 0 {name=l262 lab=PB1}
C {devices/lab_pin.sym} 2300 2480 0 0 {name=l263 lab=PB2}
C {devices/lab_pin.sym} 2280 2450 0 0 {name=l264 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 2700 0 0 {name=RPB3
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2670 0 0 {name=l265 lab=PB2}
C {devices/lab_pin.sym} 200 2730 0 0 {name=l266 lab=PB3}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l267 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 2700 0 0 {name=RPB4
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l268 lab=PB3}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l269 lab=PB4}
C {devices/lab_pin.sym} 480 2700 0 0 {name=l270 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 2700 0 0 {name=RPB5
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l271 lab=PB4}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l272 lab=PB5}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l273 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 2700 0 0 {name=RPB6
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 2670 0 0 {name=l274 lab=PB5}
C {devices/lab_pin.sym} 1100 2730 0 0 {name=l275 lab=PB6}
C {devices/lab_pin.sym} 1080 2700 0 0 {name=l276 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 2700 0 0 {name=RPB7
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 2670 0 0 {name=l277 lab=PB6}
C {devices/lab_pin.sym} 1400 2730 0 0 {name=l278 lab=PB7}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l279 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 2700 0 0 {name=RPB8
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 2670 0 0 {name=l280 lab=PB7}
C {devices/lab_pin.sym} 1700 2730 0 0 {name=l281 lab=PB8}
C {devices/lab_pin.sym} 1680 2700 0 0 {name=l282 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 2700 0 0 {name=RPB9
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 2670 0 0 {name=l283 lab=PB8}
C {devices/lab_pin.sym} 2000 2730 0 0 {name=l284 lab=PB9}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l285 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 2700 0 0 {name=RPB10
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 2670 0 0 {name=l286 lab=PB9}
C {devices/lab_pin.sym} 2300 2730 0 0 {name=l287 lab=PB10}
C {devices/lab_pin.sym} 2280 2700 0 0 {name=l288 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 2950 0 0 {name=RPB11
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2920 0 0 {name=l289 lab=PB10}
C {devices/lab_pin.sym} 200 2980 0 0 {name=l290 lab=PB11}
C {devices/lab_pin.sym} 180 2950 0 0 {name=l291 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 2950 0 0 {name=RPB12
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 2920 0 0 {name=l292 lab=PB11}
C {devices/lab_pin.sym} 500 2980 0 0 {name=l293 lab=PB12}
C {devices/lab_pin.sym} 480 2950 0 0 {name=l294 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 2950 0 0 {name=RPB13
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 2920 0 0 {name=l295 lab=PB12}
C {devices/lab_pin.sym} 800 2980 0 0 {name=l296 lab=PB13}
C {devices/lab_pin.sym} 780 2950 0 0 {name=l297 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 2950 0 0 {name=RPB14
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 2920 0 0 {name=l298 lab=PB13}
C {devices/lab_pin.sym} 1100 2980 0 0 {name=l299 lab=PB14}
C {devices/lab_pin.sym} 1080 2950 0 0 {name=l300 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 2950 0 0 {name=RPC1
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 2920 0 0 {name=l301 lab=PN}
C {devices/lab_pin.sym} 1400 2980 0 0 {name=l302 lab=PC1}
C {devices/lab_pin.sym} 1380 2950 0 0 {name=l303 lab=VSSA}
T {R_c 6 units} 1360 2995 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 2950 0 0 {name=RPC2
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 2920 0 0 {name=l304 lab=PC1}
C {devices/lab_pin.sym} 1700 2980 0 0 {name=l305 lab=PC2}
C {devices/lab_pin.sym} 1680 2950 0 0 {name=l306 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 2950 0 0 {name=RPC3
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 2920 0 0 {name=l307 lab=PC2}
C {devices/lab_pin.sym} 2000 2980 0 0 {name=l308 lab=PC3}
C {devices/lab_pin.sym} 1980 2950 0 0 {name=l309 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 2950 0 0 {name=RPC4
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 2920 0 0 {name=l310 lab=PC3}
C {devices/lab_pin.sym} 2300 2980 0 0 {name=l311 lab=PC4}
C {devices/lab_pin.sym} 2280 2950 0 0 {name=l312 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 3200 0 0 {name=MPCS
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3170 0 0 {name=l313 lab=PS}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l314 lab=PRI}
C {devices/lab_pin.sym} 220 3230 0 0 {name=l315 lab=VSSA}
C {devices/lab_pin.sym} 220 3200 0 0 {name=l316 lab=VSSA}
T {R_c bottom switch} 160 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 3200 0 0 {name=MBT
W=128
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 3230 0 0 {name=l317 lab=BTS}
C {devices/lab_pin.sym} 480 3200 0 0 {name=l318 lab=PB}
C {devices/lab_pin.sym} 520 3170 0 0 {name=l319 lab=VDDA}
C {devices/lab_pin.sym} 520 3200 0 0 {name=l320 lab=VDDA}
T {tail ~300 uA from the IB bus (gate always on it: no turn-on delay)} 460 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3200 0 0 {name=MBTS
W=40
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 3230 0 0 {name=l321 lab=BT}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l322 lab=PRN}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l323 lab=BTS}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l324 lab=VDDA}
T {tail switch: on while PRI} 760 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 3200 0 0 {name=MBP1
W=180
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 3230 0 0 {name=l325 lab=BD}
C {devices/lab_pin.sym} 1080 3200 0 0 {name=l326 lab=PN}
C {devices/lab_pin.sym} 1120 3170 0 0 {name=l327 lab=BT}
C {devices/lab_pin.sym} 1120 3200 0 0 {name=l328 lab=BT}
T {PMOS lvt pair, body at source; L = 0.5 um for gain (0.35 um left up to 36 mV of offset)} 1060 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3200 0 0 {name=MBP2
W=180
L=0.5
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 3230 0 0 {name=l329 lab=OB}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l330 lab=NI}
C {devices/lab_pin.sym} 1420 3170 0 0 {name=l331 lab=BT}
C {devices/lab_pin.sym} 1420 3200 0 0 {name=l332 lab=BT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 3200 0 0 {name=MBM1
W=240
L=1
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 3170 0 0 {name=l333 lab=BD}
C {devices/lab_pin.sym} 1680 3200 0 0 {name=l334 lab=BD}
C {devices/lab_pin.sym} 1720 3230 0 0 {name=l335 lab=VSSA}
C {devices/lab_pin.sym} 1720 3200 0 0 {name=l336 lab=VSSA}
T {mirror load: lvt, 240 um, so BD stays under 0.48 V and the pair saturated with PN at 0.35 V (ff, 85 C)} 1660 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3200 0 0 {name=MBM2
W=240
L=1
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 3170 0 0 {name=l337 lab=OB}
C {devices/lab_pin.sym} 1980 3200 0 0 {name=l338 lab=BD}
C {devices/lab_pin.sym} 2020 3230 0 0 {name=l339 lab=VSSA}
C {devices/lab_pin.sym} 2020 3200 0 0 {name=l340 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3200 0 0 {name=MBDD
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 3170 0 0 {name=l341 lab=BD}
C {devices/lab_pin.sym} 2280 3200 0 0 {name=l342 lab=PRN}
C {devices/lab_pin.sym} 2320 3230 0 0 {name=l343 lab=VSSA}
C {devices/lab_pin.sym} 2320 3200 0 0 {name=l344 lab=VSSA}
T {off: mirror gate to VSSA} 2260 3245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3450 0 0 {name=MOTN
W=20
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 3420 0 0 {name=l345 lab=OB}
C {devices/lab_pin.sym} 180 3450 0 0 {name=l346 lab=PRI}
C {devices/lab_pin.sym} 220 3480 0 0 {name=l347 lab=NI}
C {devices/lab_pin.sym} 220 3450 0 0 {name=l348 lab=VSSA}
T {output transmission gate} 160 3495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 3450 0 0 {name=MOTP
W=40
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 3480 0 0 {name=l349 lab=OB}
C {devices/lab_pin.sym} 480 3450 0 0 {name=l350 lab=PRN}
C {devices/lab_pin.sym} 520 3420 0 0 {name=l351 lab=NI}
C {devices/lab_pin.sym} 520 3450 0 0 {name=l352 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 200 3700 0 0 {name=RPA6
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 3670 0 0 {name=l400 lab=PA5}
C {devices/lab_pin.sym} 200 3730 0 0 {name=l401 lab=PA6}
C {devices/lab_pin.sym} 180 3700 0 0 {name=l402 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 500 3700 0 0 {name=RPA7
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 3670 0 0 {name=l403 lab=PA6}
C {devices/lab_pin.sym} 500 3730 0 0 {name=l404 lab=PN}
C {devices/lab_pin.sym} 480 3700 0 0 {name=l405 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 800 3700 0 0 {name=RPB15
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 3670 0 0 {name=l406 lab=PB14}
C {devices/lab_pin.sym} 800 3730 0 0 {name=l407 lab=PB15}
C {devices/lab_pin.sym} 780 3700 0 0 {name=l408 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1100 3700 0 0 {name=RPB16
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 3670 0 0 {name=l409 lab=PB15}
C {devices/lab_pin.sym} 1100 3730 0 0 {name=l410 lab=PB16}
C {devices/lab_pin.sym} 1080 3700 0 0 {name=l411 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1400 3700 0 0 {name=RPB17
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 3670 0 0 {name=l412 lab=PB16}
C {devices/lab_pin.sym} 1400 3730 0 0 {name=l413 lab=PB17}
C {devices/lab_pin.sym} 1380 3700 0 0 {name=l414 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1700 3700 0 0 {name=RPB18
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 3670 0 0 {name=l415 lab=PB17}
C {devices/lab_pin.sym} 1700 3730 0 0 {name=l416 lab=PB18}
C {devices/lab_pin.sym} 1680 3700 0 0 {name=l417 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2000 3700 0 0 {name=RPB19
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 3670 0 0 {name=l418 lab=PB18}
C {devices/lab_pin.sym} 2000 3730 0 0 {name=l419 lab=PN}
C {devices/lab_pin.sym} 1980 3700 0 0 {name=l420 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 2300 3700 0 0 {name=RPC5
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2300 3670 0 0 {name=l421 lab=PC4}
C {devices/lab_pin.sym} 2300 3730 0 0 {name=l422 lab=PC5}
C {devices/lab_pin.sym} 2280 3700 0 0 {name=l423 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 200 3950 0 0 {name=RPC6
W=0.5
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 3920 0 0 {name=l424 lab=PC5}
C {devices/lab_pin.sym} 200 3980 0 0 {name=l425 lab=PS}
C {devices/lab_pin.sym} 180 3950 0 0 {name=l426 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 4450 0 0 {name=MHT
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 4420 0 0 {name=l500 lab=HX}
C {devices/lab_pin.sym} 180 4450 0 0 {name=l501 lab=NB}
C {devices/lab_pin.sym} 220 4480 0 0 {name=l502 lab=VSSA}
C {devices/lab_pin.sym} 220 4450 0 0 {name=l503 lab=VSSA}
T {1 uA threshold, as MHS} 160 4495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 4450 0 0 {name=MHK
W=10
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 4420 0 0 {name=l510 lab=VC}
C {devices/lab_pin.sym} 480 4450 0 0 {name=l511 lab=HX}
C {devices/lab_pin.sym} 520 4480 0 0 {name=l512 lab=VSSA}
C {devices/lab_pin.sym} 520 4450 0 0 {name=l513 lab=VSSA}
T {high clamp sink: 60 uA at HX = 0.8 V (ss, -40 C), L = 0.5 um for its off-state leakage} 460 4495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 4450 0 0 {name=MHX
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 4420 0 0 {name=l520 lab=HX}
C {devices/lab_pin.sym} 780 4450 0 0 {name=l521 lab=ENB}
C {devices/lab_pin.sym} 820 4480 0 0 {name=l522 lab=VSSA}
C {devices/lab_pin.sym} 820 4450 0 0 {name=l523 lab=VSSA}
T {EN low: HX to VSSA} 760 4495 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VC}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=ENV}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=PRE}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=EN}
T {kv_integ: VC node of the current loop. ISNS lands on VC; R_z (12 k) and C_I (53 pF MIM) to VSSA give
the integrator and its zero (250 kHz), C_p (2.6 pF) the ripple pole. Clamps from a 44-unit divider of VDDA
(NH at 30, NL at 3 units). High clamp: a 1x copy of the reference diode passes its current into HX against a 1 uA sink, and HX
drives the sink MHK: 1.05-1.22 V from 10 to 60 uA over the corners, under 0.25 uA drawn at 0.95 V. Low clamp: passive source follower,
0.13-0.16 V at 10 uA. PRE: a follower drives C_I to 0.145 VDDA + 0.39 ENV through a transmission gate. EN low: VC at VSSA, clamps, divider and bias off.} -600 -260 0 0 0.2 0.2 {}
