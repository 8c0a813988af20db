v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kv_ramp: clocked ramp for the PWM comparator.} 0 -300 0 0 0.25 0.25 {}
T {Ports: VDDA VSSA CLK EN RAMP IB (EN = sw_en).} 0 -280 0 0 0.25 0.25 {}
T {RAMP runs from VBOT (~0.25 V = IB * R_BOT) up by I*T/C_R (~0.7 V pp at tt) and is reset to VBOT} 0 -260 0 0 0.25 0.25 {}
T {by a one-shot (<= 3 ns) on each CLK rise. EN low: CLK gated in the first NAND, mirror off, RAMP held at VBOT.} 0 -240 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=RAMP}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=IB}
T {Bias: IB lands on a PMOS diode; a 1:1 mirror charges C_R. L = 2 um for mirror accuracy and output resistance.} 340 -100 0 0 0.2 0.2 {}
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
T {10 uA diode (kv_bias sinks IB)} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPC_charge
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
C {devices/lab_pin.sym} 740 30 0 0 {name=l5 sel=true lab=RAMP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 sel=true lab=IB}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l7 sel=true lab=VDDA}
C {devices/lab_pin.sym} 740 0 0 0 {name=l8 sel=true lab=VDDA}
T {1:1 copy, 10 uA into C_R} 660 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 0 0 0 {name=MPOFF_ib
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
C {devices/lab_pin.sym} 1060 30 0 0 {name=l9 sel=true lab=IB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l10 sel=true lab=EN}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l11 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 sel=true lab=VDDA}
T {EN low: mirror gate to VDDA (off)} 980 45 0 0 0.15 0.15 {}
T {C_R = I*T/V = 10 uA * 97 ns / 0.7 V = 1.39 pF MIM, bottom plate on VBOT. The charge current leaves C_R into VBOT, so VBOT = I*R_BOT at all times.} 1300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 0 0 0 {name=CR_ramp model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l13 sel=true lab=RAMP}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l14 sel=true lab=VBOT}
T {C_R 1.39 pF} 1300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=RBOT_25k
W=0.35
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l15 sel=true lab=VBOT}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l16 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 sel=true lab=VSSA}
T {bottom level 10 uA * 25 kohm = 0.25 V} 1620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CBOT_decap model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l18 sel=true lab=VBOT}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l19 sel=true lab=VSSA}
T {holds VBOT while RAMP parasitics are reset into it} 1940 45 0 0 0.15 0.15 {}
T {Reset switch RAMP to VBOT: W = 20 um, R_on ~50 ohm, tau ~0.1 ns on C_R within the >= 1 ns one-shot. Hold switch while EN low.} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MNRST
W=20
L=0.15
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
C {devices/lab_pin.sym} 420 230 0 0 {name=l20 sel=true lab=RAMP}
C {devices/lab_pin.sym} 380 260 0 0 {name=l21 sel=true lab=RST}
C {devices/lab_pin.sym} 420 290 0 0 {name=l22 sel=true lab=VBOT}
C {devices/lab_pin.sym} 420 260 0 0 {name=l23 sel=true lab=VSSA}
T {one-shot reset} 340 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MNHOLD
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
C {devices/lab_pin.sym} 740 230 0 0 {name=l24 sel=true lab=RAMP}
C {devices/lab_pin.sym} 700 260 0 0 {name=l25 sel=true lab=ENB}
C {devices/lab_pin.sym} 740 290 0 0 {name=l26 sel=true lab=VBOT}
C {devices/lab_pin.sym} 740 260 0 0 {name=l27 sel=true lab=VSSA}
T {holds the bottom while EN low} 660 305 0 0 0.15 0.15 {}
T {Logic: PMOS hvt (power-down leakage). CLK is gated by EN in the first NAND, so nothing toggles in power-down.} 980 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 260 0 0 {name=MPINV_en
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
C {devices/lab_pin.sym} 1060 290 0 0 {name=l28 sel=true lab=ENB}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l29 sel=true lab=EN}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l30 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l31 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MNINV_en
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
C {devices/lab_pin.sym} 1380 230 0 0 {name=l32 sel=true lab=ENB}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l33 sel=true lab=EN}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l34 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l35 sel=true lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 260 0 0 {name=MPNA_clk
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
C {devices/lab_pin.sym} 1700 290 0 0 {name=l36 sel=true lab=A}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l37 sel=true lab=CLK}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l38 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l39 sel=true lab=VDDA}
T {NAND(CLK, EN) = A} 1620 305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 260 0 0 {name=MPNA_en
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
C {devices/lab_pin.sym} 2020 290 0 0 {name=l40 sel=true lab=A}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l41 sel=true lab=EN}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l42 sel=true lab=VDDA}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l43 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MNNA_clk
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
C {devices/lab_pin.sym} 420 490 0 0 {name=l44 sel=true lab=A}
C {devices/lab_pin.sym} 380 520 0 0 {name=l45 sel=true lab=CLK}
C {devices/lab_pin.sym} 420 550 0 0 {name=l46 sel=true lab=NA}
C {devices/lab_pin.sym} 420 520 0 0 {name=l47 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MNNA_en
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
C {devices/lab_pin.sym} 740 490 0 0 {name=l48 sel=true lab=NA}
C {devices/lab_pin.sym} 700 520 0 0 {name=l49 sel=true lab=EN}
C {devices/lab_pin.sym} 740 550 0 0 {name=l50 sel=true lab=VSSA}
C {devices/lab_pin.sym} 740 520 0 0 {name=l51 sel=true lab=VSSA}
T {Delay chain (3 inverters, long L) sets the one-shot width: about 1.5 ns at tt, <= 3 ns at ss_cold.} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 520 0 0 {name=MPD1
W=1
L=0.8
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
C {devices/lab_pin.sym} 1060 550 0 0 {name=l52 sel=true lab=D1}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l53 sel=true lab=A}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l54 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l55 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=MND1
W=0.5
L=0.8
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
C {devices/lab_pin.sym} 1380 490 0 0 {name=l56 sel=true lab=D1}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l57 sel=true lab=A}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l58 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1380 520 0 0 {name=l59 sel=true lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 520 0 0 {name=MPD2
W=1
L=0.8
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
C {devices/lab_pin.sym} 1700 550 0 0 {name=l60 sel=true lab=D2}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l61 sel=true lab=D1}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l62 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l63 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MND2
W=0.5
L=0.8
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
C {devices/lab_pin.sym} 2020 490 0 0 {name=l64 sel=true lab=D2}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l65 sel=true lab=D1}
C {devices/lab_pin.sym} 2020 550 0 0 {name=l66 sel=true lab=VSSA}
C {devices/lab_pin.sym} 2020 520 0 0 {name=l67 sel=true lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 780 0 0 {name=MPD3
W=1
L=0.8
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
C {devices/lab_pin.sym} 420 810 0 0 {name=l68 sel=true lab=ADB}
C {devices/lab_pin.sym} 380 780 0 0 {name=l69 sel=true lab=D2}
C {devices/lab_pin.sym} 420 750 0 0 {name=l70 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 780 0 0 {name=l71 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MND3
W=0.5
L=0.8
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
C {devices/lab_pin.sym} 740 750 0 0 {name=l72 sel=true lab=ADB}
C {devices/lab_pin.sym} 700 780 0 0 {name=l73 sel=true lab=D2}
C {devices/lab_pin.sym} 740 810 0 0 {name=l74 sel=true lab=VSSA}
C {devices/lab_pin.sym} 740 780 0 0 {name=l75 sel=true lab=VSSA}
T {NOR(A, ADB): high from the CLK rise until the delayed edge arrives} 980 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 780 0 0 {name=MPNO_a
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
C {devices/lab_pin.sym} 1060 810 0 0 {name=l76 sel=true lab=NO1}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l77 sel=true lab=A}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l78 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l79 sel=true lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 780 0 0 {name=MPNO_b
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
C {devices/lab_pin.sym} 1380 810 0 0 {name=l80 sel=true lab=PB}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l81 sel=true lab=ADB}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l82 sel=true lab=NO1}
C {devices/lab_pin.sym} 1380 780 0 0 {name=l83 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MNNO_a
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
C {devices/lab_pin.sym} 1700 750 0 0 {name=l84 sel=true lab=PB}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l85 sel=true lab=A}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l86 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1700 780 0 0 {name=l87 sel=true lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 780 0 0 {name=MNNO_b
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
C {devices/lab_pin.sym} 2020 750 0 0 {name=l88 sel=true lab=PB}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l89 sel=true lab=ADB}
C {devices/lab_pin.sym} 2020 810 0 0 {name=l90 sel=true lab=VSSA}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l91 sel=true lab=VSSA}
T {Buffer to the reset switch gate (~20 fF)} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1040 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 420 1070 0 0 {name=l92 sel=true lab=PBB}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l93 sel=true lab=PB}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l94 sel=true lab=VDDA}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l95 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MNB1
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
C {devices/lab_pin.sym} 740 1010 0 0 {name=l96 sel=true lab=PBB}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l97 sel=true lab=PB}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l98 sel=true lab=VSSA}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l99 sel=true lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 1040 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 1060 1070 0 0 {name=l100 sel=true lab=RST}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l101 sel=true lab=PBB}
C {devices/lab_pin.sym} 1060 1010 0 0 {name=l102 sel=true lab=VDDA}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l103 sel=true lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=MNB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1010 0 0 {name=l104 sel=true lab=RST}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l105 sel=true lab=PBB}
C {devices/lab_pin.sym} 1380 1070 0 0 {name=l106 sel=true lab=VSSA}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l107 sel=true lab=VSSA}
