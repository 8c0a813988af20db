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
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDDA dir=inout}
L 7 -40 -100 -40 -80 {}
T {VDDA} -37 -77 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=VSSA dir=inout}
L 7 -40 80 -40 100 {}
T {VSSA} -37 62 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CLK dir=in}
L 7 -80 -60 -60 -60 {}
T {CLK} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=EN dir=in}
L 7 -80 -40 -60 -40 {}
T {EN} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IB dir=inout}
L 7 -80 -20 -60 -20 {}
T {IB} -55 -26 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=LOST dir=out}
L 7 60 -60 80 -60 {}
T {LOST} 55 -66 0 1 0.15 0.15 {}
T {@symname} -60 105 0 0 0.2 0.2 {}
T {@name} -60 -125 0 0 0.2 0.2 {}
