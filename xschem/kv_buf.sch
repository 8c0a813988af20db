v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VPA}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=PG}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=NG}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=EN}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=FNA}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=FNB}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=FPA}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=FPB}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=MI}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=MIK}
T {EN inverter (minimum size)} 0 -80 0 0 0.2 0.2 {}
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
T {Bias: IB into PMOS diode MB0 (unit 10 uA, W/L 16); MB1 copies 8 units into the NMOS diode MB2 (VBN, W/L 64) and MBP 8 units into the PMOS diode MBPD (VBP), which biases the large sources. With 10 uA alone the large gates took 150 ns to charge at enable, so the OTA had wound up to its rail before the buffer woke (VPA 1.55 V for 40 ns). Cascode gates from narrow diodes MB4 (VBPC, hvt like the cascodes) and MB6 (VBNC): wide-swing} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MB0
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
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MB1
W=64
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
C {devices/lab_pin.sym} 220 290 0 0 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 180 260 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 220 260 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MB2
W=32
L=0.5
nf=8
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
C {devices/lab_pin.sym} 420 230 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 380 260 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 420 290 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 420 260 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MB3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 lab=VBPC}
C {devices/lab_pin.sym} 580 260 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 620 290 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 620 260 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 260 0 0 {name=MB4
W=1
L=0.5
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
C {devices/lab_pin.sym} 820 290 0 0 {name=l25 lab=VBPC}
C {devices/lab_pin.sym} 780 260 0 0 {name=l26 lab=VBPC}
C {devices/lab_pin.sym} 820 230 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 820 260 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 260 0 0 {name=MB5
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
C {devices/lab_pin.sym} 1020 290 0 0 {name=l29 lab=VBNC}
C {devices/lab_pin.sym} 980 260 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MB6
W=0.5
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
C {devices/lab_pin.sym} 1220 230 0 0 {name=l33 lab=VBNC}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 lab=VBNC}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l36 lab=VSSA}
T {Level shifts (the OTA drives IN, the middle): VINN = IN + Vgs(MND), VINP = IN - Vsg(MPD); MND/MPD are 1/10 of the followers at the same L and body at source: translinear loop, followers at 10x the shifter current when balanced} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MSHT
W=32
L=0.5
nf=6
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
C {devices/lab_pin.sym} 20 550 0 0 {name=l37 lab=VINN}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 20 490 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 20 520 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=MND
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 490 0 0 {name=l41 lab=VINN}
C {devices/lab_pin.sym} 180 520 0 0 {name=l42 lab=VINN}
C {devices/lab_pin.sym} 220 550 0 0 {name=l43 lab=IN}
C {devices/lab_pin.sym} 220 520 0 0 {name=l44 lab=IN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=MPD
W=16
L=0.35
nf=3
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
C {devices/lab_pin.sym} 420 550 0 0 {name=l45 lab=VINP}
C {devices/lab_pin.sym} 380 520 0 0 {name=l46 lab=VINP}
C {devices/lab_pin.sym} 420 490 0 0 {name=l47 lab=IN}
C {devices/lab_pin.sym} 420 520 0 0 {name=l48 lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MSHB
W=16
L=0.5
nf=3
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
C {devices/lab_pin.sym} 620 490 0 0 {name=l49 lab=VINP}
C {devices/lab_pin.sym} 580 520 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 620 550 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 620 520 0 0 {name=l52 lab=VSSA}
T {Followers, split drains (A to the PG branch, B to the NG branch: four local loops); lvt, body at source (isolated p-well / own n-well): no body effect. Each source is its own pin (FNA FNB FPA FPB), a Kelvin tap joined to VPA at the core: the stab bench breaks each local loop there} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MNSFA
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 0 {name=l53 lab=YA}
C {devices/lab_pin.sym} -20 780 0 0 {name=l54 lab=VINN}
C {devices/lab_pin.sym} 20 810 0 0 {name=l55 lab=FNA}
C {devices/lab_pin.sym} 20 780 0 0 {name=l56 lab=FNA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 780 0 0 {name=MNSFB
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 750 0 0 {name=l57 lab=YB}
C {devices/lab_pin.sym} 180 780 0 0 {name=l58 lab=VINN}
C {devices/lab_pin.sym} 220 810 0 0 {name=l59 lab=FNB}
C {devices/lab_pin.sym} 220 780 0 0 {name=l60 lab=FNB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 780 0 0 {name=MPSFA
W=80
L=0.35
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
C {devices/lab_pin.sym} 420 810 0 0 {name=l61 lab=XA}
C {devices/lab_pin.sym} 380 780 0 0 {name=l62 lab=VINP}
C {devices/lab_pin.sym} 420 750 0 0 {name=l63 lab=FPA}
C {devices/lab_pin.sym} 420 780 0 0 {name=l64 lab=FPA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=MPSFB
W=80
L=0.35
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
C {devices/lab_pin.sym} 620 810 0 0 {name=l65 lab=XB}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 lab=VINP}
C {devices/lab_pin.sym} 620 750 0 0 {name=l67 lab=FPB}
C {devices/lab_pin.sym} 620 780 0 0 {name=l68 lab=FPB}
T {Branch A (drives PG): MP1 I_c, MP2 I_f through rail switch MPR (off at high IN: the NMOS follower may stop), MN1 I_c, MN2 I_f through rail switch MNR (off at low IN); cascodes MP3/MN3 fold the follower currents (MP3 hvt: it stands the supply in power-down, 1.4 uA at ff, 85 C as standard Vt). I_c = 200 uA: at 100 uA both cascodes starved where MNR is already off and the PMOS follower still conducts (global PM 30 deg). I_f = 400 uA (MP2 32 units, MN2 32, rail switches 2x): near each rail one follower is left and carries I_f, so its gm sets the output impedance there (C10: 200 uA gave 3.5-4.9 ohm at 10 MHz at 1.2-1.4 V)} 0 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MP1A
W=160
L=0.5
nf=32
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
C {devices/lab_pin.sym} 20 1070 0 0 {name=l69 lab=YA}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l70 lab=VBP}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=MP2A
W=320
L=0.5
nf=64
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
C {devices/lab_pin.sym} 220 1070 0 0 {name=l73 lab=SPA}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l74 lab=VBP}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1040 0 0 {name=MPRA
W=40
L=0.15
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
C {devices/lab_pin.sym} 420 1070 0 0 {name=l77 lab=YA}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l78 lab=IN}
C {devices/lab_pin.sym} 420 1010 0 0 {name=l79 lab=SPA}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1040 0 0 {name=MP3A
W=40
L=0.15
nf=8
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
C {devices/lab_pin.sym} 620 1070 0 0 {name=l81 lab=PG}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l82 lab=VBPC}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l83 lab=YA}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=MN3A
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
C {devices/lab_pin.sym} 820 1010 0 0 {name=l85 lab=PG}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l86 lab=VBNC}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l87 lab=XA}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1040 0 0 {name=MN1A
W=105
L=0.5
nf=21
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
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l89 lab=XA}
C {devices/lab_pin.sym} 980 1040 0 0 {name=l90 lab=VBN}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l92 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MN2A
W=160
L=0.5
nf=32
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
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l93 lab=SNA}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l94 lab=VBN}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=MNRA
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
C {devices/lab_pin.sym} 1420 1010 0 0 {name=l97 lab=XA}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l98 lab=IN}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l99 lab=SNA}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l100 lab=VSSA}
T {Branch B (drives NG), same as A} 0 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP1B
W=178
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
C {devices/lab_pin.sym} 20 1330 0 0 {name=l101 lab=YB}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l102 lab=VBP}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l103 lab=VDDA}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MP2B
W=320
L=0.5
nf=64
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
C {devices/lab_pin.sym} 220 1330 0 0 {name=l105 lab=SPB}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l106 lab=VBP}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPRB
W=40
L=0.15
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
C {devices/lab_pin.sym} 420 1330 0 0 {name=l109 lab=YB}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l110 lab=IN}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l111 lab=SPB}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l112 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 1300 0 0 {name=MP3B
W=40
L=0.15
nf=8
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
C {devices/lab_pin.sym} 620 1330 0 0 {name=l113 lab=NG}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l114 lab=VBPC}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l115 lab=YB}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l116 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=MN3B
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
C {devices/lab_pin.sym} 820 1270 0 0 {name=l117 lab=NG}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l118 lab=VBNC}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l119 lab=XB}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MN1B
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l121 lab=XB}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l122 lab=VBN}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l124 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MN2B
W=160
L=0.5
nf=32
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
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l125 lab=SNB}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l126 lab=VBN}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l128 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MNRB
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
C {devices/lab_pin.sym} 1420 1270 0 0 {name=l129 lab=XB}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l130 lab=IN}
C {devices/lab_pin.sym} 1420 1330 0 0 {name=l131 lab=SNB}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l132 lab=VSSA}
T {Feedback class-AB, minimum selector: sense replicas 1/50 of the output devices (MSP from PG, MSN from NG, 20 fingers each); their drains held near VPA by lvt cascodes MLP (gate VINP) and MLN (gate VINN), so drain bias (DIBL in weak inversion) matches the output devices; Ip copied down by MDN/MDN2, In up by MDP/MDP2/MDP3. At 1/200 the selector ran on 8 uA, and the pole of MI (with 2 pF) fell near 5 MHz, under the class-AB crossover (12-21 deg at ss_hot); 1/50 puts about 32 uA in it, with the mirrors scaled to match} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1560 0 0 {name=MSP
W=3
L=0.15
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=28.90 sb=29.87 sd=0.33
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l133 lab=SQP}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l134 lab=PG}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1560 0 0 {name=MLP
W=4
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
C {devices/lab_pin.sym} 220 1590 0 0 {name=l137 lab=DP}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l138 lab=VINP}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l139 lab=SQP}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l140 lab=SQP}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=MDN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l141 lab=DP}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l142 lab=DP}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l143 lab=VSSA}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l144 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MSN
W=0.8
L=0.15
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=28.90 sb=29.87 sd=0.33
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l145 lab=SQN}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l146 lab=NG}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l148 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1560 0 0 {name=MLN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l149 lab=DN}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l150 lab=VINN}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l151 lab=SQN}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l152 lab=SQN}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1560 0 0 {name=MDP
W=16
L=0.5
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
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l153 lab=DN}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l154 lab=DN}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l155 lab=VDDA}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l156 lab=VDDA}
T {min(Ip,In): MDP2 sources In into MM, MDN2 sinks Ip, ME takes the excess In - Ip; MDP3 - ME2 leave In - excess = min in diode MK} 0 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MDP2
W=16
L=0.5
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
C {devices/lab_pin.sym} 20 1850 0 0 {name=l157 lab=MM}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l158 lab=DN}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l159 lab=VDDA}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l160 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 1820 0 0 {name=MDN2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l161 lab=MM}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l162 lab=DP}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l163 lab=VSSA}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l164 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1820 0 0 {name=ME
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l165 lab=MM}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l166 lab=MM}
C {devices/lab_pin.sym} 420 1850 0 0 {name=l167 lab=VSSA}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l168 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=MDP3
W=16
L=0.5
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
C {devices/lab_pin.sym} 620 1850 0 0 {name=l169 lab=MI}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l170 lab=DN}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l171 lab=VDDA}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l172 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 0 {name=ME2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1790 0 0 {name=l173 lab=MI}
C {devices/lab_pin.sym} 780 1820 0 0 {name=l174 lab=MM}
C {devices/lab_pin.sym} 820 1850 0 0 {name=l175 lab=VSSA}
C {devices/lab_pin.sym} 820 1820 0 0 {name=l176 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1820 0 0 {name=MK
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l177 lab=MI}
C {devices/lab_pin.sym} 980 1820 0 0 {name=l178 lab=MI}
C {devices/lab_pin.sym} 1020 1850 0 0 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l180 lab=VSSA}
T {Class-AB injection at the cascode SOURCES. MK2 and MK3 take MI through the pin MIK, joined to MI at the core, so that the stab bench can break the class-AB loop there. MK3/MQ/MQ2 source kA*min into YA (PG up, kA = 1.625), MK2 sinks kB*min from XB (NG down, kB = 0.75). They cancel built-in imbalances DA = 62.5 uA (MN1A +25 um) and DB = 22.5 uA (MP1B +18 um), which sets the output's resting current (kv_core draws 4.56 mA at tt, 0.9 V, no load). DA is kept above about 60 uA because a smaller one lets PG fall as the buffer is enabled (VPA 85 mV over its level at ss_hot with the drawn core at DA = 37.5 uA), and kA rises with it to hold the quiescent current. The loop gain scales with k times the sense ratio: 16/200 crossed at 13-20 MHz with 12-21 deg, 1/100 was well damped but left 0.4 ohm open-loop at 10 MHz, 1/25 gave 22 deg into 20 ohm at 1.4 V. The output stage gain at 10 MHz runs through the PG side (VPA to NG through CCN, In, the injection into YA), so kA is the larger: equal k of 1.5 gave 0.21 ohm at 1.4 V, ss_cold, 1.25/0.75 gave 0.18 and 1.625/0.75 gives 0.14 (buf_dc.sp, open-loop 10 MHz Zout). The set point moves about 0.4 mA for 10 uA of DA, so MN1A and MP1B are trimmed together against the quiescent current. MQ/MQ2 are scaled to the injection} 0 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MK2
W=3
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
C {devices/lab_pin.sym} 20 2050 0 0 {name=l181 lab=XB}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l182 lab=MIK}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l183 lab=VSSA}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l184 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 2080 0 0 {name=MK3
W=6.5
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
C {devices/lab_pin.sym} 220 2050 0 0 {name=l185 lab=QQ}
C {devices/lab_pin.sym} 180 2080 0 0 {name=l186 lab=MIK}
C {devices/lab_pin.sym} 220 2110 0 0 {name=l187 lab=VSSA}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l188 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=MQ
W=12
L=0.5
nf=3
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
C {devices/lab_pin.sym} 420 2110 0 0 {name=l189 lab=QQ}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l190 lab=QQ}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l191 lab=VDDA}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l192 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=MQ2
W=12
L=0.5
nf=3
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
C {devices/lab_pin.sym} 620 2110 0 0 {name=l193 lab=YA}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l194 lab=QQ}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l195 lab=VDDA}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l196 lab=VDDA}
T {Output devices: PMOS hvt 3000/0.15 as 1000 fingers of 3 um (standard Vt at L 0.15 leaked 91 uA at ff, 85 C in power-down; hvt leaks 17 nA and needs 1.5x the width for the same 94 mA at ss_cold, Vsd 0.31 V), NMOS 800/0.15 as 1000 fingers of 0.8 um. Written as one finger with mult: the models take their narrow-width shift from the instance width, so the 1:1000 replicas in kv_sense and the 1:200 class-AB sensors MSP/MSN use the same instance} 0 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 2340 0 0 {name=MPCS
W=3
L=0.15
nf=1
mult=1000
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=8.57 sb=8.57 sd=0.33
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l197 lab=VPA}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l198 lab=PG}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l199 lab=VDDA}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l200 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=MNCS
W=0.8
L=0.15
nf=1
mult=1000
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=8.57 sb=8.57 sd=0.33
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2310 0 0 {name=l201 lab=VPA}
C {devices/lab_pin.sym} 180 2340 0 0 {name=l202 lab=NG}
C {devices/lab_pin.sym} 220 2370 0 0 {name=l203 lab=VSSA}
C {devices/lab_pin.sym} 220 2340 0 0 {name=l204 lab=VSSA}
T {Stress parameters as drawn. Each row of an output array is one diffusion of 100 fingers (48 um), and sa = sb = 8.57 um gives one finger the mean 1/(sa + L/2) of the 1000, which is how BSIM4 averages fingers. MSP and MSN are 20 fingers at the centre of the middle row, in the same diffusion (sa 28.90, sb 29.87 um). sd is the gate spacing, unused at nf = 1. The kit symbol's sa = sb = 0 turns the stress model off} 0 2420 0 0 0.2 0.2 {}
T {Local-loop compensation: C_C (MIM, 22 x 22 um, about 1 pF) with R_Z from each gate to VPA. R_Z = W 2 um, L 1 um (half a square, about 0.16 kohm plus heads): with the output quiescent and I_f raised, one square left 51 deg at ss, -40 C, 0.75 V open (local crossover 650 MHz), half a square 63 deg, four squares 35 deg. Drawn 2 um wide because Magic's res_high_po of L = 0.5 um breaks the xhrpoly width rule} 0 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CCP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l205 lab=PG}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l206 lab=ZP}
C {sky130_fd_pr/res_high_po.sym} 200 2600 0 0 {name=RZP
W=2
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 2570 0 0 {name=l207 lab=ZP}
C {devices/lab_pin.sym} 200 2630 0 0 {name=l208 lab=VPA}
C {devices/lab_pin.sym} 180 2600 0 0 {name=l209 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2600 0 0 {name=CCN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2570 0 0 {name=l210 lab=NG}
C {devices/lab_pin.sym} 400 2630 0 0 {name=l211 lab=ZN}
C {sky130_fd_pr/res_high_po.sym} 600 2600 0 0 {name=RZN
W=2
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l212 lab=ZN}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l213 lab=VPA}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l214 lab=VSSA}
T {MI carries no capacitor of its own: on the extracted core its wiring alone is about 75 fF, and the 50 fF MIM that once padded it cost the class-AB and global loops 3 deg each at ss, 85 C, 1.4 V into 20 ohm (43 deg with it, 46 without). 2 pF, needed when MK ran on 8 uA, put its pole near 5 MHz, under the crossover} 800 2480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 2570 0 0 {name=l283 lab=MI}
C {devices/lab_pin.sym} 800 2630 0 0 {name=l284 lab=VSSA}
T {EN low: PG to VDDA, NG to VSSA (R9, < 50 ns), follower gates and cascode nodes to their off rails, bias gates parked} 0 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MCPG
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l215 lab=PG}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l216 lab=EN}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l217 lab=VDDA}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l218 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 2860 0 0 {name=MCNG
W=10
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
C {devices/lab_pin.sym} 220 2830 0 0 {name=l219 lab=NG}
C {devices/lab_pin.sym} 180 2860 0 0 {name=l220 lab=ENB}
C {devices/lab_pin.sym} 220 2890 0 0 {name=l221 lab=VSSA}
C {devices/lab_pin.sym} 220 2860 0 0 {name=l222 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 2860 0 0 {name=MCB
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
C {devices/lab_pin.sym} 420 2890 0 0 {name=l223 lab=IB}
C {devices/lab_pin.sym} 380 2860 0 0 {name=l224 lab=EN}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l225 lab=VDDA}
C {devices/lab_pin.sym} 420 2860 0 0 {name=l226 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 2860 0 0 {name=MCBN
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
C {devices/lab_pin.sym} 620 2830 0 0 {name=l227 lab=VBN}
C {devices/lab_pin.sym} 580 2860 0 0 {name=l228 lab=ENB}
C {devices/lab_pin.sym} 620 2890 0 0 {name=l229 lab=VSSA}
C {devices/lab_pin.sym} 620 2860 0 0 {name=l230 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 2860 0 0 {name=MCBPC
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
C {devices/lab_pin.sym} 820 2890 0 0 {name=l231 lab=VBPC}
C {devices/lab_pin.sym} 780 2860 0 0 {name=l232 lab=EN}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l233 lab=VDDA}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l234 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2860 0 0 {name=MCBNC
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
C {devices/lab_pin.sym} 1020 2830 0 0 {name=l235 lab=VBNC}
C {devices/lab_pin.sym} 980 2860 0 0 {name=l236 lab=ENB}
C {devices/lab_pin.sym} 1020 2890 0 0 {name=l237 lab=VSSA}
C {devices/lab_pin.sym} 1020 2860 0 0 {name=l238 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2860 0 0 {name=MCVN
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
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l239 lab=VINN}
C {devices/lab_pin.sym} 1180 2860 0 0 {name=l240 lab=ENB}
C {devices/lab_pin.sym} 1220 2890 0 0 {name=l241 lab=VSSA}
C {devices/lab_pin.sym} 1220 2860 0 0 {name=l242 lab=VSSA}
T {MCVP: power-down parks VINP at VSSA, not VDDA: the lvt PMOS level shift MPD has its body at IN, which the OTA parks low, so a VINP at VDDA forward-biased MPD's drain junction (130 uA in power-down)} 1300 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2860 0 0 {name=MCVP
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
C {devices/lab_pin.sym} 1420 2830 0 0 {name=l243 lab=VINP}
C {devices/lab_pin.sym} 1380 2860 0 0 {name=l244 lab=ENB}
C {devices/lab_pin.sym} 1420 2890 0 0 {name=l245 lab=VSSA}
C {devices/lab_pin.sym} 1420 2860 0 0 {name=l246 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2860 0 0 {name=MCYA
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
C {devices/lab_pin.sym} 1620 2890 0 0 {name=l247 lab=YA}
C {devices/lab_pin.sym} 1580 2860 0 0 {name=l248 lab=EN}
C {devices/lab_pin.sym} 1620 2830 0 0 {name=l249 lab=VDDA}
C {devices/lab_pin.sym} 1620 2860 0 0 {name=l250 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2860 0 0 {name=MCYB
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
C {devices/lab_pin.sym} 1820 2890 0 0 {name=l251 lab=YB}
C {devices/lab_pin.sym} 1780 2860 0 0 {name=l252 lab=EN}
C {devices/lab_pin.sym} 1820 2830 0 0 {name=l253 lab=VDDA}
C {devices/lab_pin.sym} 1820 2860 0 0 {name=l254 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2860 0 0 {name=MCXA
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
C {devices/lab_pin.sym} 2020 2830 0 0 {name=l255 lab=XA}
C {devices/lab_pin.sym} 1980 2860 0 0 {name=l256 lab=ENB}
C {devices/lab_pin.sym} 2020 2890 0 0 {name=l257 lab=VSSA}
C {devices/lab_pin.sym} 2020 2860 0 0 {name=l258 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2860 0 0 {name=MCXB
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
C {devices/lab_pin.sym} 2220 2830 0 0 {name=l259 lab=XB}
C {devices/lab_pin.sym} 2180 2860 0 0 {name=l260 lab=ENB}
C {devices/lab_pin.sym} 2220 2890 0 0 {name=l261 lab=VSSA}
C {devices/lab_pin.sym} 2220 2860 0 0 {name=l262 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2860 0 0 {name=MCMM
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
C {devices/lab_pin.sym} 2420 2830 0 0 {name=l263 lab=MM}
C {devices/lab_pin.sym} 2380 2860 0 0 {name=l264 lab=ENB}
C {devices/lab_pin.sym} 2420 2890 0 0 {name=l265 lab=VSSA}
C {devices/lab_pin.sym} 2420 2860 0 0 {name=l266 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2860 0 0 {name=MCMI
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
C {devices/lab_pin.sym} 2620 2830 0 0 {name=l267 lab=MI}
C {devices/lab_pin.sym} 2580 2860 0 0 {name=l268 lab=ENB}
C {devices/lab_pin.sym} 2620 2890 0 0 {name=l269 lab=VSSA}
C {devices/lab_pin.sym} 2620 2860 0 0 {name=l270 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2860 0 0 {name=MCDP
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
C {devices/lab_pin.sym} 2820 2830 0 0 {name=l271 lab=DP}
C {devices/lab_pin.sym} 2780 2860 0 0 {name=l272 lab=ENB}
C {devices/lab_pin.sym} 2820 2890 0 0 {name=l273 lab=VSSA}
C {devices/lab_pin.sym} 2820 2860 0 0 {name=l274 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2860 0 0 {name=MCDN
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
C {devices/lab_pin.sym} 3020 2890 0 0 {name=l275 lab=DN}
C {devices/lab_pin.sym} 2980 2860 0 0 {name=l276 lab=EN}
C {devices/lab_pin.sym} 3020 2830 0 0 {name=l277 lab=VDDA}
C {devices/lab_pin.sym} 3020 2860 0 0 {name=l278 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2860 0 0 {name=MCQ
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
C {devices/lab_pin.sym} 3220 2890 0 0 {name=l279 lab=QQ}
C {devices/lab_pin.sym} 3180 2860 0 0 {name=l280 lab=EN}
C {devices/lab_pin.sym} 3220 2830 0 0 {name=l281 lab=VDDA}
C {devices/lab_pin.sym} 3220 2860 0 0 {name=l282 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 260 0 0 {name=MBP
W=32
L=0.5
nf=8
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
C {devices/lab_pin.sym} 1420 290 0 0 {name=l285 lab=VSSA}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l286 lab=VBN}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l287 lab=VBP}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l288 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=MBPD
W=64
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
C {devices/lab_pin.sym} 1620 290 0 0 {name=l289 lab=VBP}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l290 lab=VBP}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l291 lab=VDDA}
C {devices/lab_pin.sym} 1620 260 0 0 {name=l292 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 3400 2860 0 0 {name=MCBP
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
C {devices/lab_pin.sym} 3420 2890 0 0 {name=l293 lab=VBP}
C {devices/lab_pin.sym} 3380 2860 0 0 {name=l294 lab=EN}
C {devices/lab_pin.sym} 3420 2830 0 0 {name=l295 lab=VDDA}
C {devices/lab_pin.sym} 3420 2860 0 0 {name=l296 lab=VDDA}
