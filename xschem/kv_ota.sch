v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=IB}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=EN}
T {EN inverter (minimum size): ENB parks the OTA} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINVP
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MINVN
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSSA}
T {Bias: IB (10 uA sunk by kv_bias) into the PMOS diode MB (W/L 16); MSB parks IB at VDDA when EN is low (tail and M7 off)} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MB
W=8
L=0.5
nf=2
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
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=IB}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 20 260 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MSB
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
C {devices/lab_pin.sym} 220 290 0 0 {name=l13 lab=IB}
C {devices/lab_pin.sym} 180 260 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 220 260 0 0 {name=l16 lab=VDDA}
T {Tail 10x (100 uA); input pair pfet lvt 80/1 (80 um2 each) for offset and gain, body at VDDA (raises Vsg: drain room at 0.15 V input common mode). At 40/0.5 the pair's gds held the first stage to a gain of 9-16, so the current the buffer's level shifters draw from OUT (+-40 uA over 0.3-1.4 V) showed as 8 mV of level-dependent error at VPA} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MT
W=80
L=0.5
nf=16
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
C {devices/lab_pin.sym} 20 550 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} -20 520 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 20 490 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 20 520 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 520 0 0 {name=M1
W=80
L=1
nf=16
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
C {devices/lab_pin.sym} 220 550 0 0 {name=l21 lab=N1}
C {devices/lab_pin.sym} 180 520 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 220 490 0 0 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 220 520 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=M2
W=80
L=1
nf=16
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
C {devices/lab_pin.sym} 420 550 0 0 {name=l25 lab=N2}
C {devices/lab_pin.sym} 380 520 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 420 490 0 0 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 420 520 0 0 {name=l28 lab=VDDA}
T {Mirror load, nfet lvt 30/1.5 (45 um2 each: at 5 um2 the mirror gave as much offset as the pair); W/L 20 keeps Vgs low for the pair's drain room at 0.15 V input common mode; diode on the INN side, so OUT falls when INN rises; W/L a fifth of M6's (systematic offset 0.4 mV at VPA)} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=M4
W=30
L=1.5
nf=6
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
C {devices/lab_pin.sym} 20 750 0 0 {name=l29 lab=N2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l30 lab=N2}
C {devices/lab_pin.sym} 20 810 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 20 780 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 780 0 0 {name=M3
W=30
L=1.5
nf=6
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
C {devices/lab_pin.sym} 220 750 0 0 {name=l33 lab=N1}
C {devices/lab_pin.sym} 180 780 0 0 {name=l34 lab=N2}
C {devices/lab_pin.sym} 220 810 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 220 780 0 0 {name=l36 lab=VSSA}
T {Second stage 250 uA: NMOS CS M6 (lvt 100/1, 5x the mirror's W/L; L 1 rather than the mirror's 1.5 keeps N1's capacitance down) and PMOS source M7 (25x MB); wide devices, small Vdsat: OUT within 0.15 V of the rails} 0 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M6
W=100
L=1
nf=20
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
C {devices/lab_pin.sym} 20 1010 0 0 {name=l37 lab=OUT}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=M7
W=200
L=0.5
nf=40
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
C {devices/lab_pin.sym} 220 1070 0 0 {name=l41 lab=OUT}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l42 lab=IB}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l44 lab=VDDA}
T {Miller capacitor (MIM, 26 x 26 um) with nulling resistor (L 2 um, about 0.7 kohm): zero moved onto the 2nd-stage pole. Above the zero the OTA gain flattens at gm1*RZ; with L 4 um that flat gain met the local loops near 900 MHz and the global loop gain crossed unity again there (ss, -40 C, open load, 0.5-0.85 V). 21 x 21 um raised the crossover to 30-55 MHz at ss_hot but left 46 deg at 1.4 V into 20 ohm. 26 x 26 um with the dividers' lead capacitors (32 x 32 um, kv_core): crossover 41 MHz at 1.2-1.4 V at ss_hot, so closed-loop Zout(10 MHz) 0.49 ohm there against 0.78 at 30 x 30 um with 8 x 8 um lead capacitors} 0 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l45 lab=OUT}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l46 lab=NZ}
C {sky130_fd_pr/res_high_po.sym} 200 1300 0 0 {name=RZ
W=1
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l47 lab=NZ}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l48 lab=N1}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l49 lab=VSSA}
T {EN low: N1, N2 and OUT to VSSA (OUT low is the buffer off side); tail and M7 off through VBP} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MSN1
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
C {devices/lab_pin.sym} 20 1530 0 0 {name=l50 lab=N1}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l51 lab=ENB}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l52 lab=VSSA}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l53 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1560 0 0 {name=MSN2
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
C {devices/lab_pin.sym} 220 1530 0 0 {name=l54 lab=N2}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l55 lab=ENB}
C {devices/lab_pin.sym} 220 1590 0 0 {name=l56 lab=VSSA}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l57 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MSO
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
C {devices/lab_pin.sym} 420 1530 0 0 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l59 lab=ENB}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l60 lab=VSSA}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l61 lab=VSSA}
