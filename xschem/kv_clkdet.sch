v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kv_clkdet: clock-loss timer. LOST rises when CLK has made no edge for about 300 ns.} 0 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=IB}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=LOST}
T {BIAS} 340 -100 0 0 0.2 0.2 {}
T {IB (10 uA sunk by kv_bias) lands on a PMOS diode of ten 1 um fingers; each timer gets one finger's copy. L = 2 um for matching and output resistance. The 10:1 ratio holds where ngspice bins each finger at W/nf (ngbehavior=hsa, as in signoff's runs). Without it the diode is binned as one 10 um device and each copy carries about 15% more.} 340 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB_diode
W=10
L=2
nf=10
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
C {devices/lab_pin.sym} 420 30 0 0 {name=l1 sel=true lab=IB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sel=true lab=IB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sel=true lab=VDDA}
T {10 uA diode, 10 x 1 um fingers} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPC_a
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 30 0 0 {name=l5 sel=true lab=TA}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sel=true lab=IB}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l7 sel=true lab=VDDA}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 sel=true lab=VDDA}
T {1:10 copy, about 1.1 uA into C_A (its Vds above the diode's)} 660 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPC_b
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l9 sel=true lab=TB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sel=true lab=IB}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l11 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 sel=true lab=VDDA}
T {1:10 copy into C_B} 980 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 0 0 0 {name=MPOFF_ib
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l13 sel=true lab=IB}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l14 sel=true lab=EN}
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l15 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l16 sel=true lab=VDDA}
T {EN low: mirror gate to VDDA (off)} 1300 45 0 0 0.15 0.15 {}
T {CLOCK GATING} 340 160 0 0 0.2 0.2 {}
T {CKB = NAND(CLK, EN), CK = NAND(CKB, EN): both high while EN is low, so both timers are held reset and nothing toggles. PMOS hvt for power-down leakage. The EN NMOS sits at the output, so CLK moves no charge from VDDA in power-down.} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 260 0 0 {name=MPINV_en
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 290 0 0 {name=l17 sel=true lab=ENB}
C {devices/lab_pin.sym} 380 260 0 0 {name=l18 sel=true lab=EN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 260 0 0 {name=l20 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MNINV_en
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
C {devices/lab_pin.sym} 740 230 0 0 {name=l21 sel=true lab=ENB}
C {devices/lab_pin.sym} 700 260 0 0 {name=l22 sel=true lab=EN}
C {devices/lab_pin.sym} 740 290 0 0 {name=l23 sel=true lab=VSSA}
C {devices/lab_pin.sym} 740 260 0 0 {name=l24 sel=true lab=VSSA}
T {ENB = not EN} 660 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 260 0 0 {name=MPNA_clk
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l25 sel=true lab=CKB}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l26 sel=true lab=CLK}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l27 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l28 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 260 0 0 {name=MPNA_en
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l29 sel=true lab=CKB}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l30 sel=true lab=EN}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l31 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l32 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MNNA_en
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
C {devices/lab_pin.sym} 1700 230 0 0 {name=l33 sel=true lab=CKB}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l34 sel=true lab=EN}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l35 sel=true lab=NA}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l36 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MNNA_clk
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
C {devices/lab_pin.sym} 2020 230 0 0 {name=l37 sel=true lab=NA}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l38 sel=true lab=CLK}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l39 sel=true lab=VSSA}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l40 sel=true lab=VSSA}
T {CKB = NAND(CLK, EN)} 1940 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 520 0 0 {name=MPNB_ckb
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l41 sel=true lab=CK}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l42 sel=true lab=CKB}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l43 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l44 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 520 0 0 {name=MPNB_en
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l45 sel=true lab=CK}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l46 sel=true lab=EN}
C {devices/lab_pin.sym} 1380 490 0 0 {name=l47 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l48 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MNNB_en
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
C {devices/lab_pin.sym} 1700 490 0 0 {name=l49 sel=true lab=CK}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l50 sel=true lab=EN}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l51 sel=true lab=NB}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l52 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MNNB_ckb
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
C {devices/lab_pin.sym} 2020 490 0 0 {name=l53 sel=true lab=NB}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l54 sel=true lab=CKB}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l55 sel=true lab=VSSA}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l56 sel=true lab=VSSA}
T {CK = NAND(CKB, EN)} 1940 565 0 0 0.15 0.15 {}
T {TIMERS} 340 680 0 0 0.2 0.2 {}
T {C_A charges while CLK is high and is reset while it is low; C_B the other way round. t_trip = C * V_T+ / I = 257 fF * 1.2 V / 1.1 uA, about 280 ns (307 ns simulated at tt). A half period (at most 60 ns) leaves the node under 0.3 V, far below V_T+.} 340 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 780 0 0 {name=CA_timer model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 750 0 0 {name=l57 sel=true lab=TA}
C {devices/lab_pin.sym} 400 810 0 0 {name=l58 sel=true lab=VSSA}
T {C_A 11 x 11 um, 249 fF} 340 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 780 0 0 {name=CB_timer model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 750 0 0 {name=l59 sel=true lab=TB}
C {devices/lab_pin.sym} 720 810 0 0 {name=l60 sel=true lab=VSSA}
T {C_B 11 x 11 um, 249 fF} 660 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MNRST_a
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
C {devices/lab_pin.sym} 1060 750 0 0 {name=l61 sel=true lab=TA}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l62 sel=true lab=CKB}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l63 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l64 sel=true lab=VSSA}
T {reset while CLK low, small: the release takes 2-4 ns} 980 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=MNRST_b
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
C {devices/lab_pin.sym} 1380 750 0 0 {name=l65 sel=true lab=TB}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l66 sel=true lab=CK}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l67 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l68 sel=true lab=VSSA}
T {reset while CLK high} 1300 825 0 0 0.15 0.15 {}
C {devices/capa.sym} 1680 780 0 0 {name=CW_ta
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l69 sel=true lab=TA}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l70 sel=true lab=VSSA}
T {estimated wire load} 1620 825 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 780 0 0 {name=CW_tb
m=1
value=2f
footprint=1206
device="wire load"}
C {devices/lab_pin.sym} 2000 750 0 0 {name=l71 sel=true lab=TB}
C {devices/lab_pin.sym} 2000 810 0 0 {name=l72 sel=true lab=VSSA}
T {estimated wire load} 1940 825 0 0 0.15 0.15 {}
T {SCHMITT TRIGGERS} 340 940 0 0 0.2 0.2 {}
T {SA and SB fall once their node passes V_T+ and rise below V_T- (DC: 1.07-1.20 V and 0.54-0.62 V over the corners). V_T+ is set by the feedback NMOS against the lower input NMOS. The 0.5 V of hysteresis keeps a node that moves at 4-5 V/us from chattering.} 340 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1040 0 0 {name=MPS1_a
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l73 sel=true lab=PA}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l74 sel=true lab=TA}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l75 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l76 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1040 0 0 {name=MPS2_a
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l77 sel=true lab=SA}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l78 sel=true lab=TA}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l79 sel=true lab=PA}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l80 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 1040 0 0 {name=MPS3_a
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l81 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l82 sel=true lab=SA}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l83 sel=true lab=PA}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l84 sel=true lab=VDDA}
T {feedback, off in power-down (hvt)} 980 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=MNS1_a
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
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l85 sel=true lab=SA}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l86 sel=true lab=TA}
C {devices/lab_pin.sym} 1380 1070 0 0 {name=l87 sel=true lab=XA}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l88 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=MNS2_a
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
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l89 sel=true lab=XA}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l90 sel=true lab=TA}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l91 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l92 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1040 0 0 {name=MNS3_a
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
C {devices/lab_pin.sym} 2020 1010 0 0 {name=l93 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l94 sel=true lab=SA}
C {devices/lab_pin.sym} 2020 1070 0 0 {name=l95 sel=true lab=XA}
C {devices/lab_pin.sym} 2020 1040 0 0 {name=l96 sel=true lab=VSSA}
T {feedback, W as MNS2: V_T+ about 0.63 VDDA} 1940 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1300 0 0 {name=MPS1_b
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l97 sel=true lab=PB}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l98 sel=true lab=TB}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l99 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l100 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1300 0 0 {name=MPS2_b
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l101 sel=true lab=SB}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l102 sel=true lab=TB}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l103 sel=true lab=PB}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l104 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 1300 0 0 {name=MPS3_b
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1330 0 0 {name=l105 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l106 sel=true lab=SB}
C {devices/lab_pin.sym} 1060 1270 0 0 {name=l107 sel=true lab=PB}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l108 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1300 0 0 {name=MNS1_b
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
C {devices/lab_pin.sym} 1380 1270 0 0 {name=l109 sel=true lab=SB}
C {devices/lab_pin.sym} 1340 1300 0 0 {name=l110 sel=true lab=TB}
C {devices/lab_pin.sym} 1380 1330 0 0 {name=l111 sel=true lab=XB}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l112 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1300 0 0 {name=MNS2_b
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
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l113 sel=true lab=XB}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l114 sel=true lab=TB}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l115 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1700 1300 0 0 {name=l116 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MNS3_b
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
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l117 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l118 sel=true lab=SB}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l119 sel=true lab=XB}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l120 sel=true lab=VSSA}
T {OUTPUT} 340 1460 0 0 0.2 0.2 {}
T {LOST = not (SA and SB or ENB): high when either timer has tripped, low whenever EN is low whatever the timers hold. Drives one sky130_fd_sc_hd input.} 340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1560 0 0 {name=MPL_en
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l121 sel=true lab=PL}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l122 sel=true lab=ENB}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l123 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l124 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1560 0 0 {name=MPL_a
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 1590 0 0 {name=l125 sel=true lab=LOST}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l126 sel=true lab=SA}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l127 sel=true lab=PL}
C {devices/lab_pin.sym} 740 1560 0 0 {name=l128 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 1560 0 0 {name=MPL_b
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1590 0 0 {name=l129 sel=true lab=LOST}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l130 sel=true lab=SB}
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l131 sel=true lab=PL}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l132 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1560 0 0 {name=MNL_a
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
C {devices/lab_pin.sym} 1380 1530 0 0 {name=l133 sel=true lab=LOST}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l134 sel=true lab=SA}
C {devices/lab_pin.sym} 1380 1590 0 0 {name=l135 sel=true lab=NL}
C {devices/lab_pin.sym} 1380 1560 0 0 {name=l136 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MNL_b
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
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l137 sel=true lab=NL}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l138 sel=true lab=SB}
C {devices/lab_pin.sym} 1700 1590 0 0 {name=l139 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1700 1560 0 0 {name=l140 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1560 0 0 {name=MNL_en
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
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l141 sel=true lab=LOST}
C {devices/lab_pin.sym} 1980 1560 0 0 {name=l142 sel=true lab=ENB}
C {devices/lab_pin.sym} 2020 1590 0 0 {name=l143 sel=true lab=VSSA}
C {devices/lab_pin.sym} 2020 1560 0 0 {name=l144 sel=true lab=VSSA}
T {EN low: LOST to VSSA} 1940 1605 0 0 0.15 0.15 {}
