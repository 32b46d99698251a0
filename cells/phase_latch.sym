v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -140 140 -140 {}
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
L 4 120 140 140 140 {}
L 4 0 -200 0 -180 {}
L 4 0 180 0 200 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=cmp_a dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=cmp_b dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=en dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=pd dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=bias_ready dir=in}
B 5 137.5 -142.5 142.5 -137.5 {name=rst_a dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=rst_a_b dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=rst_b dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=rst_b_b dir=out}
B 5 137.5 17.5 142.5 22.5 {name=arm_a dir=out}
B 5 137.5 57.5 142.5 62.5 {name=arm_b dir=out}
B 5 137.5 97.5 142.5 102.5 {name=clk dir=out}
B 5 137.5 137.5 142.5 142.5 {name=bias_off dir=out}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} -60 150 0 0 0.25 0.25 {}
T {cmp_a} -115 -130 0 0 0.2 0.2 {}
T {cmp_b} -115 -90 0 0 0.2 0.2 {}
T {en} -115 -50 0 0 0.2 0.2 {}
T {pd} -115 -10 0 0 0.2 0.2 {}
T {bias_ready} -115 30 0 0 0.2 0.2 {}
T {rst_a} 115 -150 0 1 0.2 0.2 {}
T {rst_a_b} 115 -110 0 1 0.2 0.2 {}
T {rst_b} 115 -70 0 1 0.2 0.2 {}
T {rst_b_b} 115 -30 0 1 0.2 0.2 {}
T {arm_a} 115 10 0 1 0.2 0.2 {}
T {arm_b} 115 50 0 1 0.2 0.2 {}
T {clk} 115 90 0 1 0.2 0.2 {}
T {bias_off} 115 130 0 1 0.2 0.2 {}
T {vdd} 5 -175 0 0 0.2 0.2 {}
T {vss} 5 160 0 0 0.2 0.2 {}
