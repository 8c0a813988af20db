v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -180 60 -180 {}
L 4 60 -180 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDDA dir=inout}
L 7 0 -200 0 -180 {}
T {VDDA} 5 -178 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSSA dir=inout}
L 7 0 180 0 200 {}
T {VSSA} 5 163 0 0 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=IBIAS dir=inout}
L 7 60 -160 80 -160 {}
T {IBIAS} 55 -167 0 1 0.2 0.2 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=BIAS_EN dir=in}
L 7 -80 -160 -60 -160 {}
T {BIAS_EN} -55 -167 0 0 0.2 0.2 {}
B 5 77.5 -142.5 82.5 -137.5 {name=IB_OTA dir=out}
L 7 60 -140 80 -140 {}
T {IB_OTA} 55 -147 0 1 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=IB_BUF dir=out}
L 7 60 -120 80 -120 {}
T {IB_BUF} 55 -127 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=IB_SNS dir=out}
L 7 60 -100 80 -100 {}
T {IB_SNS} 55 -107 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=IB_INT dir=out}
L 7 60 -80 80 -80 {}
T {IB_INT} 55 -87 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IB_RAMP dir=out}
L 7 60 -60 80 -60 {}
T {IB_RAMP} 55 -67 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IB_CMP dir=out}
L 7 60 -40 80 -40 {}
T {IB_CMP} 55 -47 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=IB_ZC dir=out}
L 7 60 -20 80 -20 {}
T {IB_ZC} 55 -27 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=IB_CLK dir=out}
L 7 60 0 80 0 {}
T {IB_CLK} 55 -7 0 1 0.2 0.2 {}
T {@symname} -55 205 0 0 0.2 0.2 {}
T {@name} -55 -205 0 0 0.2 0.2 {}
