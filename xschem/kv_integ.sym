v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
L 7 0 -100 0 -80 {}
T {VDDA} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSSA dir=inout}
L 7 0 80 0 100 {}
T {VSSA} 5 63 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=VC dir=inout}
L 7 60 -60 80 -60 {}
T {VC} 55 -67 0 1 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=ENV dir=in}
L 7 -80 -60 -60 -60 {}
T {ENV} -55 -67 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PRE dir=in}
L 7 -80 -40 -60 -40 {}
T {PRE} -55 -47 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=IB dir=inout}
L 7 60 -40 80 -40 {}
T {IB} 55 -47 0 1 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=EN dir=in}
L 7 -80 -20 -60 -20 {}
T {EN} -55 -27 0 0 0.2 0.2 {}
T {@symname} -55 105 0 0 0.2 0.2 {}
T {@name} -55 -105 0 0 0.2 0.2 {}
