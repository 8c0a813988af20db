v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDA dir=inout}
L 7 0 -90 0 -70 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSSA dir=inout}
L 7 0 70 0 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IN dir=in}
L 7 -100 -50 -80 -50 {}
T {IN} -75 -55 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VPA dir=inout}
L 7 80 -50 100 -50 {}
T {VPA} 75 -55 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=PG dir=inout}
L 7 80 -30 100 -30 {}
T {PG} 75 -35 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=NG dir=inout}
L 7 80 -10 100 -10 {}
T {NG} 75 -15 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=IB dir=inout}
L 7 80 10 100 10 {}
T {IB} 75 5 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=EN dir=in}
L 7 -100 -30 -80 -30 {}
T {EN} -75 -35 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=FNA dir=in}
L 7 -100 -10 -80 -10 {}
T {FNA} -75 -15 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=FNB dir=in}
L 7 -100 10 -80 10 {}
T {FNB} -75 5 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=FPA dir=in}
L 7 -100 30 -80 30 {}
T {FPA} -75 25 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=FPB dir=in}
L 7 -100 50 -80 50 {}
T {FPB} -75 45 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=MI dir=inout}
L 7 80 30 100 30 {}
T {MI} 75 25 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=MIK dir=in}
L 7 80 50 100 50 {}
T {MIK} 75 45 0 1 0.2 0.2 {}
T {@symname} -75 75 0 0 0.2 0.2 {}
T {@name} -75 -95 0 0 0.2 0.2 {}
