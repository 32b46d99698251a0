v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 0 100 0 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -2.5 102.5 2.5 {name=node dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rst dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rst_b dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim3 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=trim2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=trim1 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=trim0 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {node} 75 -7 0 1 0.2 0.2 {}
T {rst} -75 -67 0 0 0.2 0.2 {}
T {rst_b} -75 -47 0 0 0.2 0.2 {}
T {trim3} -75 -7 0 0 0.2 0.2 {}
T {trim2} -75 13 0 0 0.2 0.2 {}
T {trim1} -75 33 0 0 0.2 0.2 {}
T {trim0} -75 53 0 0 0.2 0.2 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
T {vss} 5 60 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
