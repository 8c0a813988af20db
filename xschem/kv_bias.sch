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
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=BIAS_EN}
C {devices/lab_pin.sym} 220 170 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l4 lab=VDDA}
T {BIAS_EN inverter} 160 245 0 0 0.15 0.15 {}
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
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=BIAS_EN}
C {devices/lab_pin.sym} 520 230 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 520 200 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSW
W=10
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=BIAS_EN}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 lab=NG}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=VSSA}
T {series switch, NMOS only: no junction to VDDA when the pin floats up; opens when BIAS_EN low} 760 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MIT
W=24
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
C {devices/lab_pin.sym} 1120 170 0 0 {name=l13 lab=NG}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 lab=NG}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l15 lab=NX}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l16 lab=VSSA}
T {self-cascode top: W/L 24x the bottom, holds the bottom at Vds ~0.13 V} 1060 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MIB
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
C {devices/lab_pin.sym} 1420 170 0 0 {name=l17 lab=NX}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l18 lab=NG}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l20 lab=VSSA}
T {self-cascode bottom: W=4 L=2 for matching, 10 uA} 1360 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MGD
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
C {devices/lab_pin.sym} 1720 170 0 0 {name=l21 lab=NG}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l22 lab=ENB}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l24 lab=VSSA}
T {BIAS_EN low: gates to VSSA} 1660 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MOTOTA
W=24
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
C {devices/lab_pin.sym} 2020 170 0 0 {name=l25 lab=IB_OTA}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l26 lab=NG}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l27 lab=NXOTA}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l28 lab=VSSA}
T {IB_OTA: 10 uA sink, self-cascode copy of the input pair} 1960 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MOBOTA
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
C {devices/lab_pin.sym} 2320 170 0 0 {name=l29 lab=NXOTA}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l30 lab=NG}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MOTBUF
W=24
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
C {devices/lab_pin.sym} 220 420 0 0 {name=l33 lab=IB_BUF}
C {devices/lab_pin.sym} 180 450 0 0 {name=l34 lab=NG}
C {devices/lab_pin.sym} 220 480 0 0 {name=l35 lab=NXBUF}
C {devices/lab_pin.sym} 220 450 0 0 {name=l36 lab=VSSA}
T {IB_BUF: 10 uA sink, self-cascode copy of the input pair} 160 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MOBBUF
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
C {devices/lab_pin.sym} 520 420 0 0 {name=l37 lab=NXBUF}
C {devices/lab_pin.sym} 480 450 0 0 {name=l38 lab=NG}
C {devices/lab_pin.sym} 520 480 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 520 450 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MOTSNS
W=24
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
C {devices/lab_pin.sym} 820 420 0 0 {name=l41 lab=IB_SNS}
C {devices/lab_pin.sym} 780 450 0 0 {name=l42 lab=NG}
C {devices/lab_pin.sym} 820 480 0 0 {name=l43 lab=NXSNS}
C {devices/lab_pin.sym} 820 450 0 0 {name=l44 lab=VSSA}
T {IB_SNS: 10 uA sink, self-cascode copy of the input pair} 760 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MOBSNS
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
C {devices/lab_pin.sym} 1120 420 0 0 {name=l45 lab=NXSNS}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l46 lab=NG}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MOTINT
W=24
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
C {devices/lab_pin.sym} 1420 420 0 0 {name=l49 lab=IB_INT}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l50 lab=NG}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l51 lab=NXINT}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l52 lab=VSSA}
T {IB_INT: 10 uA sink, self-cascode copy of the input pair} 1360 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=MOBINT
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
C {devices/lab_pin.sym} 1720 420 0 0 {name=l53 lab=NXINT}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l54 lab=NG}
C {devices/lab_pin.sym} 1720 480 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MOTRAMP
W=24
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
C {devices/lab_pin.sym} 2020 420 0 0 {name=l57 lab=IB_RAMP}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l58 lab=NG}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l59 lab=NXRAMP}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l60 lab=VSSA}
T {IB_RAMP: 10 uA sink, self-cascode copy of the input pair} 1960 495 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 450 0 0 {name=MOBRAMP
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
C {devices/lab_pin.sym} 2320 420 0 0 {name=l61 lab=NXRAMP}
C {devices/lab_pin.sym} 2280 450 0 0 {name=l62 lab=NG}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MOTCMP
W=24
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
C {devices/lab_pin.sym} 220 670 0 0 {name=l65 lab=IB_CMP}
C {devices/lab_pin.sym} 180 700 0 0 {name=l66 lab=NG}
C {devices/lab_pin.sym} 220 730 0 0 {name=l67 lab=NXCMP}
C {devices/lab_pin.sym} 220 700 0 0 {name=l68 lab=VSSA}
T {IB_CMP: 10 uA sink, self-cascode copy of the input pair} 160 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MOBCMP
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
C {devices/lab_pin.sym} 520 670 0 0 {name=l69 lab=NXCMP}
C {devices/lab_pin.sym} 480 700 0 0 {name=l70 lab=NG}
C {devices/lab_pin.sym} 520 730 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 520 700 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MOTZC
W=24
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
C {devices/lab_pin.sym} 820 670 0 0 {name=l73 lab=IB_ZC}
C {devices/lab_pin.sym} 780 700 0 0 {name=l74 lab=NG}
C {devices/lab_pin.sym} 820 730 0 0 {name=l75 lab=NXZC}
C {devices/lab_pin.sym} 820 700 0 0 {name=l76 lab=VSSA}
T {IB_ZC: 10 uA sink, self-cascode copy of the input pair} 760 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MOBZC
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
C {devices/lab_pin.sym} 1120 670 0 0 {name=l77 lab=NXZC}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l78 lab=NG}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=MOTCLK
W=24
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
C {devices/lab_pin.sym} 1420 670 0 0 {name=l81 lab=IB_CLK}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l82 lab=NG}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l83 lab=NXCLK}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l84 lab=VSSA}
T {IB_CLK: 10 uA sink, self-cascode copy of the input pair} 1360 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MOBCLK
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
C {devices/lab_pin.sym} 1720 670 0 0 {name=l85 lab=NXCLK}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l86 lab=NG}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 1720 700 0 0 {name=l88 lab=VSSA}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=BIAS_EN}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=IB_OTA}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=IB_BUF}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=IB_SNS}
C {devices/opin.sym} -200 280 0 0 {name=p8 lab=IB_INT}
C {devices/opin.sym} -200 320 0 0 {name=p9 lab=IB_RAMP}
C {devices/opin.sym} -200 360 0 0 {name=p10 lab=IB_CMP}
C {devices/opin.sym} -200 400 0 0 {name=p11 lab=IB_ZC}
C {devices/opin.sym} -200 440 0 0 {name=p12 lab=IB_CLK}
T {kv_bias: IBIAS (10 uA into the pin) through an NMOS switch into a self-cascode NMOS diode;
eight self-cascode copies sink 10 uA each from IB_*. Output compliance ~0.25 V.
BIAS_EN low: switch open, the common gate NG held at VSSA, every output off.} -600 -220 0 0 0.2 0.2 {}
