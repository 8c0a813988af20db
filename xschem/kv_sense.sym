v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDDA dir=inout}
L 7 0 -120 0 -100 {}
T {VDDA} 5 -98 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSSA dir=inout}
L 7 0 100 0 120 {}
T {VSSA} 5 83 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=PG dir=in}
L 7 -80 -80 -60 -80 {}
T {PG} -55 -87 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=NG dir=in}
L 7 -80 -60 -60 -60 {}
T {NG} -55 -67 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VPA dir=in}
L 7 -80 -40 -60 -40 {}
T {VPA} -55 -47 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=ISNS dir=out}
L 7 60 -80 80 -80 {}
T {ISNS} 55 -87 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=IB dir=inout}
L 7 60 -60 80 -60 {}
T {IB} 55 -67 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
L 7 -80 -20 -60 -20 {}
T {EN} -55 -27 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=DP dir=inout}
L 7 60 -40 80 -40 {}
T {DP} 55 -47 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=DPI dir=inout}
L 7 60 -20 80 -20 {}
T {DPI} 55 -27 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=DN dir=inout}
L 7 60 0 80 0 {}
T {DN} 55 -7 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=DNI dir=inout}
L 7 60 20 80 20 {}
T {DNI} 55 13 0 1 0.2 0.2 {}
T {@symname} -55 125 0 0 0.2 0.2 {}
T {@name} -55 -125 0 0 0.2 0.2 {}
