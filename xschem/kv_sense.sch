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
T {EN inverter, minimum size} 160 245 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MB0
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
C {devices/lab_pin.sym} 820 230 0 0 {name=l9 lab=IB}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 820 170 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=VDDA}
T {IB diode: 10 uA; lvt unit W=8 L=2 keeps IB above 0.7 V at ss_cold} 760 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MTGN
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
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 lab=IB}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l15 lab=PB}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 lab=VSSA}
T {bus switch (EN)} 1060 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MTGP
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
C {devices/lab_pin.sym} 1420 230 0 0 {name=l17 lab=IB}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l18 lab=ENB}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MPBU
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
C {devices/lab_pin.sym} 1720 230 0 0 {name=l21 lab=PB}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 lab=VDDA}
T {EN low: PMOS bus to VDDA} 1660 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=MBN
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
C {devices/lab_pin.sym} 2020 230 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l28 lab=VDDA}
T {10 uA into the NMOS diode} 1960 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MNB0
W=4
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
C {devices/lab_pin.sym} 2320 170 0 0 {name=l29 lab=NB}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l30 lab=NB}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l32 lab=VSSA}
T {NMOS diode: unit W=4 L=2 for 10 uA} 2260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MNBD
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
C {devices/lab_pin.sym} 220 420 0 0 {name=l33 lab=NB}
C {devices/lab_pin.sym} 180 450 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 220 480 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 220 450 0 0 {name=l36 lab=VSSA}
T {EN low: NMOS bus to VSSA} 160 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MCPS
W=4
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
C {devices/lab_pin.sym} 520 420 0 0 {name=l37 lab=VCP}
C {devices/lab_pin.sym} 480 450 0 0 {name=l38 lab=NB}
C {devices/lab_pin.sym} 520 480 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 520 450 0 0 {name=l40 lab=VSSA}
T {10 uA through the VCP diode} 460 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MCP
W=1
L=1.2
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
C {devices/lab_pin.sym} 820 480 0 0 {name=l41 lab=VCP}
C {devices/lab_pin.sym} 780 450 0 0 {name=l42 lab=VCP}
C {devices/lab_pin.sym} 820 420 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 820 450 0 0 {name=l44 lab=VDDA}
T {VCP: weak PMOS diode, top sources keep ~0.2 V} 760 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=MCPU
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l45 lab=VCP}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l46 lab=EN}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l48 lab=VDDA}
T {EN low: VCP to VDDA} 1060 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 450 0 0 {name=MCNS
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
C {devices/lab_pin.sym} 1420 480 0 0 {name=l49 lab=VCN}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l52 lab=VDDA}
T {10 uA through the VCN diode} 1360 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=MCN
W=0.5
L=1.0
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
C {devices/lab_pin.sym} 1720 420 0 0 {name=l53 lab=VCN}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l54 lab=VCN}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l56 lab=VSSA}
T {VCN: weak NMOS diode, bottom mirror keeps ~0.2 V} 1660 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MCND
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
C {devices/lab_pin.sym} 2020 420 0 0 {name=l57 lab=VCN}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l58 lab=ENB}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l60 lab=VSSA}
T {EN low: VCN to VSSA} 1960 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 450 0 0 {name=MVCS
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
C {devices/lab_pin.sym} 2320 480 0 0 {name=l61 lab=VCS}
C {devices/lab_pin.sym} 2280 450 0 0 {name=l62 lab=PB}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l64 lab=VDDA}
T {10 uA into the VCS stack} 2260 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MVCSD
W=10
L=0.5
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
C {devices/lab_pin.sym} 220 670 0 0 {name=l65 lab=VCS}
C {devices/lab_pin.sym} 180 700 0 0 {name=l66 lab=VCS}
C {devices/lab_pin.sym} 220 730 0 0 {name=l67 lab=VCSR}
C {devices/lab_pin.sym} 220 700 0 0 {name=l68 lab=VSSA}
T {VCS = Vgs(cascode type) + 0.17 V} 160 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 700 0 0 {name=RVCS
W=1
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 670 0 0 {name=l69 lab=VCSR}
C {devices/lab_pin.sym} 500 730 0 0 {name=l70 lab=VSSA}
C {devices/lab_pin.sym} 480 700 0 0 {name=l71 lab=VSSA}
T {~0.17 V at 10 uA} 460 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MVCP
W=4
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
C {devices/lab_pin.sym} 820 670 0 0 {name=l72 lab=VCSP}
C {devices/lab_pin.sym} 780 700 0 0 {name=l73 lab=NB}
C {devices/lab_pin.sym} 820 730 0 0 {name=l74 lab=VSSA}
C {devices/lab_pin.sym} 820 700 0 0 {name=l75 lab=VSSA}
T {10 uA out of the VCSP stack} 760 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MVCPD
W=20
L=0.5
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
C {devices/lab_pin.sym} 1120 730 0 0 {name=l76 lab=VCSP}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l77 lab=VCSP}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l78 lab=VCPR}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l79 lab=VDDA}
T {VCSP = VDDA - 0.17 V - Vsg(cascode type)} 1060 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 700 0 0 {name=RVCP
W=1
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l80 lab=VDDA}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l81 lab=VCPR}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l82 lab=VSSA}
T {~0.17 V at 10 uA} 1360 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MVCD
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
C {devices/lab_pin.sym} 1720 670 0 0 {name=l83 lab=VCS}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l84 lab=ENB}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l85 lab=VSSA}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l86 lab=VSSA}
T {EN low: VCS to VSSA} 1660 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MVPU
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l87 lab=VCSP}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l88 lab=EN}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l89 lab=VDDA}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l90 lab=VDDA}
T {EN low: VCSP to VDDA} 1960 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 700 0 0 {name=MRP
W=2.0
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
C {devices/lab_pin.sym} 2320 730 0 0 {name=l91 lab=DP}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l92 lab=PG}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l93 lab=VDDA}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l94 lab=VDDA}
T {PMOS replica 1:1000 of 2000/0.15 (one 2.0 um finger)} 2260 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 950 0 0 {name=MIBP
W=9.4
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
C {devices/lab_pin.sym} 220 980 0 0 {name=l95 lab=IBP}
C {devices/lab_pin.sym} 180 950 0 0 {name=l96 lab=PB}
C {devices/lab_pin.sym} 220 920 0 0 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 220 950 0 0 {name=l98 lab=VDDA}
T {I_b into DP: W 9.4 (not 8) balances the N path I_b at Vsd 0.17 V} 160 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 950 0 0 {name=MIBPC
W=20
L=0.5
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
C {devices/lab_pin.sym} 520 980 0 0 {name=l99 lab=DP}
C {devices/lab_pin.sym} 480 950 0 0 {name=l100 lab=VCSP}
C {devices/lab_pin.sym} 520 920 0 0 {name=l101 lab=IBP}
C {devices/lab_pin.sym} 520 950 0 0 {name=l102 lab=VDDA}
T {its cascode: I_b independent of VPA} 460 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=MSP
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 820 920 0 0 {name=l103 lab=SP}
C {devices/lab_pin.sym} 780 950 0 0 {name=l104 lab=GP}
C {devices/lab_pin.sym} 820 980 0 0 {name=l105 lab=VSSA}
C {devices/lab_pin.sym} 820 950 0 0 {name=l106 lab=VSSA}
T {regulated sink, Vds ~0.17 V set by its cascode} 760 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 950 0 0 {name=MSPC
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 1120 920 0 0 {name=l107 lab=DP}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l108 lab=VCS}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l109 lab=SP}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l110 lab=VSSA}
T {sink cascode: fits under VPA = 0.3 V} 1060 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 950 0 0 {name=MTP
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 1420 920 0 0 {name=l111 lab=TPS}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l112 lab=GP}
C {devices/lab_pin.sym} 1420 980 0 0 {name=l113 lab=VSSA}
C {devices/lab_pin.sym} 1420 950 0 0 {name=l114 lab=VSSA}
T {twin of the sink: same Vgs, same Vds} 1360 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 950 0 0 {name=MTPC
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 1720 920 0 0 {name=l115 lab=XP}
C {devices/lab_pin.sym} 1680 950 0 0 {name=l116 lab=VCS}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l117 lab=TPS}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l118 lab=VSSA}
T {twin cascode} 1660 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 950 0 0 {name=CCP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l119 lab=GP}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l120 lab=DP}
T {Miller compensation of the sink loop} 1960 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 950 0 0 {name=MGPD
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
C {devices/lab_pin.sym} 2320 920 0 0 {name=l121 lab=GP}
C {devices/lab_pin.sym} 2280 950 0 0 {name=l122 lab=ENB}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 2320 950 0 0 {name=l124 lab=VSSA}
T {EN low: sink gate to VSSA} 2260 995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MDPD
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
C {devices/lab_pin.sym} 220 1170 0 0 {name=l125 lab=DP}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l126 lab=ENB}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l128 lab=VSSA}
T {EN low: DP to VSSA} 160 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MFP1
W=32
L=1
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
C {devices/lab_pin.sym} 520 1230 0 0 {name=l129 lab=XP}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l130 lab=XP}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l132 lab=VDDA}
T {flip mirror: I_P + I_b out of ISNS} 460 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MFP2
W=32
L=1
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
C {devices/lab_pin.sym} 820 1230 0 0 {name=l133 lab=ISNS}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l134 lab=XP}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=MXPU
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1230 0 0 {name=l137 lab=XP}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l138 lab=EN}
C {devices/lab_pin.sym} 1120 1170 0 0 {name=l139 lab=VDDA}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l140 lab=VDDA}
T {EN low: flip gate to VDDA} 1060 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1200 0 0 {name=MN1P
W=4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l141 lab=F1P}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l142 lab=DP}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l143 lab=TNP}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l144 lab=VSSA}
T {NMOS lvt pair: upper CM range} 1360 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1200 0 0 {name=MN2P
W=4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l145 lab=F2P}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l146 lab=VPA}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l147 lab=TNP}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l148 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNTP
W=2.0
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
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l149 lab=TNP}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l150 lab=NB}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l151 lab=VSSA}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l152 lab=VSSA}
T {NMOS tail 5 uA} 1960 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 1200 0 0 {name=MP1P
W=8
L=0.5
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
C {devices/lab_pin.sym} 2320 1230 0 0 {name=l153 lab=B1P}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l154 lab=DP}
C {devices/lab_pin.sym} 2320 1170 0 0 {name=l155 lab=TPP}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l156 lab=TPP}
T {PMOS lvt pair, body at source: lower CM range} 2260 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1450 0 0 {name=MP2P
W=8
L=0.5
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
C {devices/lab_pin.sym} 220 1480 0 0 {name=l157 lab=B2P}
C {devices/lab_pin.sym} 180 1450 0 0 {name=l158 lab=VPA}
C {devices/lab_pin.sym} 220 1420 0 0 {name=l159 lab=TPP}
C {devices/lab_pin.sym} 220 1450 0 0 {name=l160 lab=TPP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1450 0 0 {name=MPTP
W=4.0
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
C {devices/lab_pin.sym} 520 1480 0 0 {name=l161 lab=TPP}
C {devices/lab_pin.sym} 480 1450 0 0 {name=l162 lab=PB}
C {devices/lab_pin.sym} 520 1420 0 0 {name=l163 lab=VDDA}
C {devices/lab_pin.sym} 520 1450 0 0 {name=l164 lab=VDDA}
T {PMOS tail 5 uA} 460 1495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1450 0 0 {name=MT1P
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
C {devices/lab_pin.sym} 820 1480 0 0 {name=l165 lab=F1P}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l166 lab=PB}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 820 1450 0 0 {name=l168 lab=VDDA}
T {fold sources 10 uA} 760 1495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1450 0 0 {name=MT2P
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
C {devices/lab_pin.sym} 1120 1480 0 0 {name=l169 lab=F2P}
C {devices/lab_pin.sym} 1080 1450 0 0 {name=l170 lab=PB}
C {devices/lab_pin.sym} 1120 1420 0 0 {name=l171 lab=VDDA}
C {devices/lab_pin.sym} 1120 1450 0 0 {name=l172 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1450 0 0 {name=MC1P
W=4
L=0.5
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
C {devices/lab_pin.sym} 1420 1480 0 0 {name=l173 lab=M1P}
C {devices/lab_pin.sym} 1380 1450 0 0 {name=l174 lab=VCP}
C {devices/lab_pin.sym} 1420 1420 0 0 {name=l175 lab=F1P}
C {devices/lab_pin.sym} 1420 1450 0 0 {name=l176 lab=VDDA}
T {PMOS cascodes} 1360 1495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1450 0 0 {name=MC2P
W=4
L=0.5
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
C {devices/lab_pin.sym} 1720 1480 0 0 {name=l177 lab=GP}
C {devices/lab_pin.sym} 1680 1450 0 0 {name=l178 lab=VCP}
C {devices/lab_pin.sym} 1720 1420 0 0 {name=l179 lab=F2P}
C {devices/lab_pin.sym} 1720 1450 0 0 {name=l180 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1450 0 0 {name=MK1P
W=2
L=0.5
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
C {devices/lab_pin.sym} 2020 1420 0 0 {name=l181 lab=M1P}
C {devices/lab_pin.sym} 1980 1450 0 0 {name=l182 lab=VCN}
C {devices/lab_pin.sym} 2020 1480 0 0 {name=l183 lab=B1P}
C {devices/lab_pin.sym} 2020 1450 0 0 {name=l184 lab=VSSA}
T {NMOS cascodes} 1960 1495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1450 0 0 {name=MK2P
W=2
L=0.5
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
C {devices/lab_pin.sym} 2320 1420 0 0 {name=l185 lab=GP}
C {devices/lab_pin.sym} 2280 1450 0 0 {name=l186 lab=VCN}
C {devices/lab_pin.sym} 2320 1480 0 0 {name=l187 lab=B2P}
C {devices/lab_pin.sym} 2320 1450 0 0 {name=l188 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MBB1P
W=4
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
C {devices/lab_pin.sym} 220 1670 0 0 {name=l189 lab=B1P}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l190 lab=M1P}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l191 lab=VSSA}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l192 lab=VSSA}
T {bottom mirror 10 uA} 160 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1700 0 0 {name=MBB2P
W=4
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
C {devices/lab_pin.sym} 520 1670 0 0 {name=l193 lab=B2P}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l194 lab=M1P}
C {devices/lab_pin.sym} 520 1730 0 0 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 520 1700 0 0 {name=l196 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=MMDP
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
C {devices/lab_pin.sym} 820 1670 0 0 {name=l197 lab=M1P}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l198 lab=ENB}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l199 lab=VSSA}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l200 lab=VSSA}
T {EN low: mirror gate to VSSA} 760 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1700 0 0 {name=MRN
W=0.8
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
C {devices/lab_pin.sym} 1120 1670 0 0 {name=l201 lab=DN}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l202 lab=NG}
C {devices/lab_pin.sym} 1120 1730 0 0 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l204 lab=VSSA}
T {NMOS replica 1:1000 of 800/0.15 (one 0.8 um finger)} 1060 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=MIBN
W=4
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
C {devices/lab_pin.sym} 1420 1670 0 0 {name=l205 lab=IBN}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l206 lab=NB}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=l207 lab=VSSA}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l208 lab=VSSA}
T {I_b 10 uA out of DN} 1360 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=MIBNC
W=10
L=0.5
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
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l209 lab=DN}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l210 lab=VCS}
C {devices/lab_pin.sym} 1720 1730 0 0 {name=l211 lab=IBN}
C {devices/lab_pin.sym} 1720 1700 0 0 {name=l212 lab=VSSA}
T {its cascode} 1660 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1700 0 0 {name=MSN
W=96
L=0.5
nf=8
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
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l213 lab=SN}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l214 lab=GN}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l215 lab=VDDA}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=l216 lab=VDDA}
T {regulated source, Vsd ~0.15 V set by its cascode} 1960 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1700 0 0 {name=MSNC
W=80
L=0.5
nf=8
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
C {devices/lab_pin.sym} 2320 1730 0 0 {name=l217 lab=DN}
C {devices/lab_pin.sym} 2280 1700 0 0 {name=l218 lab=VCSP}
C {devices/lab_pin.sym} 2320 1670 0 0 {name=l219 lab=SN}
C {devices/lab_pin.sym} 2320 1700 0 0 {name=l220 lab=VDDA}
T {source cascode: fits over VPA = 1.4 V at 1.71 V} 2260 1745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1950 0 0 {name=MTN
W=96
L=0.5
nf=8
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
C {devices/lab_pin.sym} 220 1980 0 0 {name=l221 lab=TNS}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l222 lab=GN}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l223 lab=VDDA}
C {devices/lab_pin.sym} 220 1950 0 0 {name=l224 lab=VDDA}
T {twin of the source} 160 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1950 0 0 {name=MTNC
W=80
L=0.5
nf=8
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
C {devices/lab_pin.sym} 520 1980 0 0 {name=l225 lab=XN}
C {devices/lab_pin.sym} 480 1950 0 0 {name=l226 lab=VCSP}
C {devices/lab_pin.sym} 520 1920 0 0 {name=l227 lab=TNS}
C {devices/lab_pin.sym} 520 1950 0 0 {name=l228 lab=VDDA}
T {twin cascode} 460 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1950 0 0 {name=CCN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l229 lab=GN}
C {devices/lab_pin.sym} 800 1980 0 0 {name=l230 lab=DN}
T {Miller compensation of the source loop} 760 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1950 0 0 {name=MGNU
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1980 0 0 {name=l231 lab=GN}
C {devices/lab_pin.sym} 1080 1950 0 0 {name=l232 lab=EN}
C {devices/lab_pin.sym} 1120 1920 0 0 {name=l233 lab=VDDA}
C {devices/lab_pin.sym} 1120 1950 0 0 {name=l234 lab=VDDA}
T {EN low: source gate to VDDA} 1060 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1950 0 0 {name=MDND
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
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l235 lab=DN}
C {devices/lab_pin.sym} 1380 1950 0 0 {name=l236 lab=ENB}
C {devices/lab_pin.sym} 1420 1980 0 0 {name=l237 lab=VSSA}
C {devices/lab_pin.sym} 1420 1950 0 0 {name=l238 lab=VSSA}
T {EN low: DN to VSSA} 1360 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1950 0 0 {name=MFN1
W=16
L=1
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
C {devices/lab_pin.sym} 1720 1920 0 0 {name=l239 lab=XN}
C {devices/lab_pin.sym} 1680 1950 0 0 {name=l240 lab=XN}
C {devices/lab_pin.sym} 1720 1980 0 0 {name=l241 lab=VSSA}
C {devices/lab_pin.sym} 1720 1950 0 0 {name=l242 lab=VSSA}
T {flip mirror: I_N + I_b into ISNS} 1660 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1950 0 0 {name=MFN2
W=16
L=1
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
C {devices/lab_pin.sym} 2020 1920 0 0 {name=l243 lab=ISNS}
C {devices/lab_pin.sym} 1980 1950 0 0 {name=l244 lab=XN}
C {devices/lab_pin.sym} 2020 1980 0 0 {name=l245 lab=VSSA}
C {devices/lab_pin.sym} 2020 1950 0 0 {name=l246 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1950 0 0 {name=MXND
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
C {devices/lab_pin.sym} 2320 1920 0 0 {name=l247 lab=XN}
C {devices/lab_pin.sym} 2280 1950 0 0 {name=l248 lab=ENB}
C {devices/lab_pin.sym} 2320 1980 0 0 {name=l249 lab=VSSA}
C {devices/lab_pin.sym} 2320 1950 0 0 {name=l250 lab=VSSA}
T {EN low: flip gate to VSSA} 2260 1995 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2200 0 0 {name=MN1N
W=4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 220 2170 0 0 {name=l251 lab=F1N}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l252 lab=DN}
C {devices/lab_pin.sym} 220 2230 0 0 {name=l253 lab=TNN}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l254 lab=VSSA}
T {NMOS lvt pair: upper CM range} 160 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2200 0 0 {name=MN2N
W=4
L=0.5
nf=1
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
C {devices/lab_pin.sym} 520 2170 0 0 {name=l255 lab=F2N}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l256 lab=VPA}
C {devices/lab_pin.sym} 520 2230 0 0 {name=l257 lab=TNN}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l258 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MNTN
W=2.0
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
C {devices/lab_pin.sym} 820 2170 0 0 {name=l259 lab=TNN}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l260 lab=NB}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l261 lab=VSSA}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l262 lab=VSSA}
T {NMOS tail 5 uA} 760 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 2200 0 0 {name=MP1N
W=8
L=0.5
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
C {devices/lab_pin.sym} 1120 2230 0 0 {name=l263 lab=B1N}
C {devices/lab_pin.sym} 1080 2200 0 0 {name=l264 lab=DN}
C {devices/lab_pin.sym} 1120 2170 0 0 {name=l265 lab=TPN}
C {devices/lab_pin.sym} 1120 2200 0 0 {name=l266 lab=TPN}
T {PMOS lvt pair, body at source: lower CM range} 1060 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2200 0 0 {name=MP2N
W=8
L=0.5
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
C {devices/lab_pin.sym} 1420 2230 0 0 {name=l267 lab=B2N}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l268 lab=VPA}
C {devices/lab_pin.sym} 1420 2170 0 0 {name=l269 lab=TPN}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l270 lab=TPN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 2200 0 0 {name=MPTN
W=4.0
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
C {devices/lab_pin.sym} 1720 2230 0 0 {name=l271 lab=TPN}
C {devices/lab_pin.sym} 1680 2200 0 0 {name=l272 lab=PB}
C {devices/lab_pin.sym} 1720 2170 0 0 {name=l273 lab=VDDA}
C {devices/lab_pin.sym} 1720 2200 0 0 {name=l274 lab=VDDA}
T {PMOS tail 5 uA} 1660 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2200 0 0 {name=MT1N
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
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l275 lab=F1N}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l276 lab=PB}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l277 lab=VDDA}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l278 lab=VDDA}
T {fold sources 10 uA} 1960 2245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 2200 0 0 {name=MT2N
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
C {devices/lab_pin.sym} 2320 2230 0 0 {name=l279 lab=F2N}
C {devices/lab_pin.sym} 2280 2200 0 0 {name=l280 lab=PB}
C {devices/lab_pin.sym} 2320 2170 0 0 {name=l281 lab=VDDA}
C {devices/lab_pin.sym} 2320 2200 0 0 {name=l282 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 2450 0 0 {name=MC1N
W=4
L=0.5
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
C {devices/lab_pin.sym} 220 2480 0 0 {name=l283 lab=M1N}
C {devices/lab_pin.sym} 180 2450 0 0 {name=l284 lab=VCP}
C {devices/lab_pin.sym} 220 2420 0 0 {name=l285 lab=F1N}
C {devices/lab_pin.sym} 220 2450 0 0 {name=l286 lab=VDDA}
T {PMOS cascodes} 160 2495 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2450 0 0 {name=MC2N
W=4
L=0.5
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
C {devices/lab_pin.sym} 520 2480 0 0 {name=l287 lab=GN}
C {devices/lab_pin.sym} 480 2450 0 0 {name=l288 lab=VCP}
C {devices/lab_pin.sym} 520 2420 0 0 {name=l289 lab=F2N}
C {devices/lab_pin.sym} 520 2450 0 0 {name=l290 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 2450 0 0 {name=MK1N
W=2
L=0.5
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
C {devices/lab_pin.sym} 820 2420 0 0 {name=l291 lab=M1N}
C {devices/lab_pin.sym} 780 2450 0 0 {name=l292 lab=VCN}
C {devices/lab_pin.sym} 820 2480 0 0 {name=l293 lab=B1N}
C {devices/lab_pin.sym} 820 2450 0 0 {name=l294 lab=VSSA}
T {NMOS cascodes} 760 2495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2450 0 0 {name=MK2N
W=2
L=0.5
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
C {devices/lab_pin.sym} 1120 2420 0 0 {name=l295 lab=GN}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l296 lab=VCN}
C {devices/lab_pin.sym} 1120 2480 0 0 {name=l297 lab=B2N}
C {devices/lab_pin.sym} 1120 2450 0 0 {name=l298 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2450 0 0 {name=MBB1N
W=4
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
C {devices/lab_pin.sym} 1420 2420 0 0 {name=l299 lab=B1N}
C {devices/lab_pin.sym} 1380 2450 0 0 {name=l300 lab=M1N}
C {devices/lab_pin.sym} 1420 2480 0 0 {name=l301 lab=VSSA}
C {devices/lab_pin.sym} 1420 2450 0 0 {name=l302 lab=VSSA}
T {bottom mirror 10 uA} 1360 2495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2450 0 0 {name=MBB2N
W=4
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
C {devices/lab_pin.sym} 1720 2420 0 0 {name=l303 lab=B2N}
C {devices/lab_pin.sym} 1680 2450 0 0 {name=l304 lab=M1N}
C {devices/lab_pin.sym} 1720 2480 0 0 {name=l305 lab=VSSA}
C {devices/lab_pin.sym} 1720 2450 0 0 {name=l306 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2450 0 0 {name=MMDN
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
C {devices/lab_pin.sym} 2020 2420 0 0 {name=l307 lab=M1N}
C {devices/lab_pin.sym} 1980 2450 0 0 {name=l308 lab=ENB}
C {devices/lab_pin.sym} 2020 2480 0 0 {name=l309 lab=VSSA}
C {devices/lab_pin.sym} 2020 2450 0 0 {name=l310 lab=VSSA}
T {EN low: mirror gate to VSSA} 1960 2495 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=NG}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=VPA}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=ISNS}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=EN}
T {kv_sense: 1:1000 replica current sense. ISNS = (I_P - I_N)/1000 out of the pin.
Each replica drain is held at VPA by a regulated path (rail-to-rail folded-cascode amplifier
driving a sink or source, Miller-compensated); twins copy the currents, flip mirrors make ISNS.
A 10 uA bias I_b rides in both paths so the loops stay fast at 0.5 uA replica current; it cancels at ISNS.
Sinks, sources, twins and I_b devices are cascoded at Vds ~0.17 V, so their currents do not move with VPA.} -600 -300 0 0 0.2 0.2 {}
