v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=VDDP dir=inout}
L 7 -80 -140 -80 -120 {}
T {VDDP} -77 -117 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VSSP dir=inout}
L 7 -80 120 -80 140 {}
T {VSSP} -77 102 0 0 0.15 0.15 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDA dir=inout}
L 7 -40 -140 -40 -120 {}
T {VDDA} -37 -117 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=VSSA dir=inout}
L 7 -40 120 -40 140 {}
T {VSSA} -37 102 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=PWM dir=in}
L 7 -120 -100 -100 -100 {}
T {PWM} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=SW_EN dir=in}
L 7 -120 -80 -100 -80 {}
T {SW_EN} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=LS_ON dir=in}
L 7 -120 -60 -100 -60 {}
T {LS_ON} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSW dir=inout}
L 7 -120 -40 -100 -40 {}
T {VSW} -95 -46 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=ZC dir=out}
L 7 100 -100 120 -100 {}
T {ZC} 95 -106 0 1 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IB dir=inout}
L 7 -120 -20 -100 -20 {}
T {IB} -95 -26 0 0 0.15 0.15 {}
T {@symname} -100 145 0 0 0.2 0.2 {}
T {@name} -100 -165 0 0 0.2 0.2 {}
