v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 100 0 120 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iref dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ichg_a dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ichg_b dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=bias_off dir=in}
B 5 97.5 57.5 102.5 62.5 {name=bias_ready dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {iref} -75 -27 0 0 0.2 0.2 {}
T {vbn} -75 13 0 0 0.2 0.2 {}
T {ichg_a} 75 -27 0 1 0.2 0.2 {}
T {ichg_b} 75 13 0 1 0.2 0.2 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {bias_off} -75 53 0 0 0.2 0.2 {}
T {bias_ready} 75 53 0 1 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} -40 105 0 0 0.2 0.2 {}
