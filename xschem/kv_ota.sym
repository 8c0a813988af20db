v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDA dir=inout}
L 7 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSSA dir=inout}
L 7 0 40 0 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
L 7 -100 -20 -80 -20 {}
T {INP} -75 -25 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 7 -100 0 -80 0 {}
T {INN} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
L 7 80 -20 100 -20 {}
T {OUT} 75 -25 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB dir=inout}
L 7 80 0 100 0 {}
T {IB} 75 -5 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
L 7 -100 20 -80 20 {}
T {EN} -75 15 0 0 0.2 0.2 {}
T {@symname} -75 45 0 0 0.2 0.2 {}
T {@name} -75 -65 0 0 0.2 0.2 {}
