v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kv_cmp: PWM comparator, PWM = 1 when VC > RAMP. Ports: VDDA VSSA VC RAMP PWM EN IB (EN = sw_en).} 0 -300 0 0 0.25 0.25 {}
T {Input pair: native NMOS (nfet_03v3_nvt, L = 0.5 um) with its body at VSSA, resistor loads to VDDA (0.2 V drop).} 0 -280 0 0 0.25 0.25 {}
T {Why: the window is -0.05-1.25 V at 1.71 V. A PMOS-lvt pair needs Vsg ~0.55-0.63 V plus its tail there, so it} 0 -260 0 0 0.25 0.25 {}
T {stops near 1.0 V. The native pair's sources sit ~0.1 V above its gates at the bottom (ss, -40 C: tail headroom at} 0 -240 0 0 0.25 0.25 {}
T {0.05 V in) and up to 0.2 V above them at ff, 85 C, while its drains stay at VDDA - 0.2 to 0.3 V: saturated} 0 -220 0 0 0.25 0.25 {}
T {over the whole window at every corner. Stage 2: NMOS pair at VDDA - 0.2 V common mode, PMOS mirror, then gates.} 0 -200 0 0 0.25 0.25 {}
T {Stage 3: PMOS CS matched to the stage-2 mirror, so the trip point tracks over corners. About 0.14 mA.} 0 -180 0 0 0.25 0.25 {}
T {EN low: bias gates to their off rails, O3 and O4 pulled high (the lvt PMOS then stand no voltage), PWM forced low by the NAND with EN.} 0 -160 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=VC}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=RAMP}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=PWM}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=IB}
T {Bias from IB (10 uA sunk by kv_bias) into a PMOS diode; one 10 uA copy feeds the NMOS diode of the tails} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB_diode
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1 sel=true lab=IB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sel=true lab=IB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sel=true lab=VDDA}
T {10 uA diode} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPN_bias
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 30 0 0 {name=l5 sel=true lab=NB}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sel=true lab=IB}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l7 sel=true lab=VDDA}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 sel=true lab=VDDA}
T {10 uA into NB} 660 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNB_diode
W=4
L=1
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
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l9 sel=true lab=NB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sel=true lab=NB}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 sel=true lab=VSSA}
T {NMOS bias diode, 10 uA} 980 45 0 0 0.15 0.15 {}
T {Stage 1: native pair, separate instances (matched). Tail 40 uA. Loads 10 kohm: gain ~6, CM = VDDA - 0.2 V. W = 10 um, not 40: in weak inversion gm is the same,} 1300 -100 0 0 0.2 0.2 {}
T {and its sources sit 55 mV lower, which keeps it saturated to 1.25 V at ff, 85 C, 1.71 V (Vt = -0.23 V there; 40 um stopped at 1.15 V).} 1300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MNT1_tail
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
C {devices/lab_pin.sym} 1380 -30 0 0 {name=l13 sel=true lab=T1}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l14 sel=true lab=NB}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l15 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l16 sel=true lab=VSSA}
T {tail 40 uA} 1300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1680 0 0 0 {name=MN1_vc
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
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sel=true lab=A1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sel=true lab=VC}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 sel=true lab=T1}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sel=true lab=VSSA}
T {input VC, W = 10 um} 1620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2000 0 0 0 {name=MN2_ramp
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
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sel=true lab=A2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sel=true lab=RAMP}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sel=true lab=T1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sel=true lab=VSSA}
T {input RAMP} 1940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 260 0 0 {name=R1_load
W=0.35
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l25 sel=true lab=VDDA}
C {devices/lab_pin.sym} 400 290 0 0 {name=l26 sel=true lab=A1}
C {devices/lab_pin.sym} 380 260 0 0 {name=l27 sel=true lab=VSSA}
T {10 kohm load} 340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=R2_load
W=0.35
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 230 0 0 {name=l28 sel=true lab=VDDA}
C {devices/lab_pin.sym} 720 290 0 0 {name=l29 sel=true lab=A2}
C {devices/lab_pin.sym} 700 260 0 0 {name=l30 sel=true lab=VSSA}
T {10 kohm load} 660 305 0 0 0.15 0.15 {}
T {Stage 2: NMOS pair, tail 40 uA, PMOS mirror load; O3 low when VC > RAMP} 980 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MNT2_tail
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
C {devices/lab_pin.sym} 1060 230 0 0 {name=l31 sel=true lab=T2}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l32 sel=true lab=NB}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l33 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l34 sel=true lab=VSSA}
T {tail 40 uA} 980 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 260 0 0 {name=MN6_a1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l35 sel=true lab=D6}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l36 sel=true lab=A1}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l37 sel=true lab=T2}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l38 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 260 0 0 {name=MN7_a2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l39 sel=true lab=O3}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l40 sel=true lab=A2}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l41 sel=true lab=T2}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l42 sel=true lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 260 0 0 {name=MP6_mir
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
C {devices/lab_pin.sym} 2020 290 0 0 {name=l43 sel=true lab=D6}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l44 sel=true lab=D6}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l45 sel=true lab=VDDA}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l46 sel=true lab=VDDA}
T {mirror diode} 1940 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=MP7_mir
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
C {devices/lab_pin.sym} 420 550 0 0 {name=l47 sel=true lab=O3}
C {devices/lab_pin.sym} 380 520 0 0 {name=l48 sel=true lab=D6}
C {devices/lab_pin.sym} 420 490 0 0 {name=l49 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 520 0 0 {name=l50 sel=true lab=VDDA}
T {mirror output} 340 565 0 0 0.15 0.15 {}
T {Stage 3: PMOS CS matched to the mirror (its threshold tracks D6 over corners), NMOS load 40 uA; O4 high when VC > RAMP} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MP8_cs
W=20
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
C {devices/lab_pin.sym} 740 550 0 0 {name=l51 sel=true lab=O4}
C {devices/lab_pin.sym} 700 520 0 0 {name=l52 sel=true lab=O3}
C {devices/lab_pin.sym} 740 490 0 0 {name=l53 sel=true lab=VDDA}
C {devices/lab_pin.sym} 740 520 0 0 {name=l54 sel=true lab=VDDA}
T {2x MP7: 40 uA at balance} 660 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MN8_load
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
C {devices/lab_pin.sym} 1060 490 0 0 {name=l55 sel=true lab=O4}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l56 sel=true lab=NB}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l57 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l58 sel=true lab=VSSA}
T {4x MNB: 40 uA} 980 565 0 0 0.15 0.15 {}
T {Power-down switches (EN low): bias gates off, O3 and O4 high} 1300 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 520 0 0 {name=MPOFF_ib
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
C {devices/lab_pin.sym} 1380 550 0 0 {name=l59 sel=true lab=IB}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l60 sel=true lab=EN}
C {devices/lab_pin.sym} 1380 490 0 0 {name=l61 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l62 sel=true lab=VDDA}
T {PMOS bias off} 1300 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MNOFF_nb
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
C {devices/lab_pin.sym} 1700 490 0 0 {name=l63 sel=true lab=NB}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l64 sel=true lab=ENB}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l65 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l66 sel=true lab=VSSA}
T {tails off} 1620 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 520 0 0 {name=MPOFF_o3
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
C {devices/lab_pin.sym} 2020 550 0 0 {name=l67 sel=true lab=O3}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l68 sel=true lab=EN}
C {devices/lab_pin.sym} 2020 490 0 0 {name=l69 sel=true lab=VDDA}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l70 sel=true lab=VDDA}
T {O3 high: stage 3 off} 1940 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 780 0 0 {name=MPOFF_o4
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
C {devices/lab_pin.sym} 420 810 0 0 {name=l71 sel=true lab=O4}
C {devices/lab_pin.sym} 380 780 0 0 {name=l72 sel=true lab=EN}
C {devices/lab_pin.sym} 420 750 0 0 {name=l73 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 780 0 0 {name=l74 sel=true lab=VDDA}
T {O4 high: MP8 (lvt) stands no voltage; the NAND keeps PWM low} 340 825 0 0 0.15 0.15 {}
T {Logic (PMOS hvt): ENB; NAND(O4, EN) and an inverter: PWM = O4 AND EN} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 780 0 0 {name=MPI_en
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
C {devices/lab_pin.sym} 740 810 0 0 {name=l75 sel=true lab=ENB}
C {devices/lab_pin.sym} 700 780 0 0 {name=l76 sel=true lab=EN}
C {devices/lab_pin.sym} 740 750 0 0 {name=l77 sel=true lab=VDDA}
C {devices/lab_pin.sym} 740 780 0 0 {name=l78 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MNI_en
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
C {devices/lab_pin.sym} 1060 750 0 0 {name=l79 sel=true lab=ENB}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l80 sel=true lab=EN}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l81 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l82 sel=true lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 780 0 0 {name=MPNA_a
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l83 sel=true lab=PIB}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l84 sel=true lab=O4}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l85 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l86 sel=true lab=VDDA}
T {NAND(O4, EN)} 1300 825 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 780 0 0 {name=MPNA_b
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l87 sel=true lab=PIB}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l88 sel=true lab=EN}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l89 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l90 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MNNA_a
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
C {devices/lab_pin.sym} 2020 750 0 0 {name=l91 sel=true lab=PIB}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l92 sel=true lab=O4}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l93 sel=true lab=NAX}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l94 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=MNNA_b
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
C {devices/lab_pin.sym} 420 1010 0 0 {name=l95 sel=true lab=NAX}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l96 sel=true lab=EN}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l97 sel=true lab=VSSA}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l98 sel=true lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 1040 0 0 {name=MPBU2
W=4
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
C {devices/lab_pin.sym} 740 1070 0 0 {name=l99 sel=true lab=PWM}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l100 sel=true lab=PIB}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l101 sel=true lab=VDDA}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l102 sel=true lab=VDDA}
T {output inverter} 660 1085 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MNBU2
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
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l103 sel=true lab=PWM}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l104 sel=true lab=PIB}
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l105 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l106 sel=true lab=VSSA}
