v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Timing capacitor} -400 -360 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=node}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=rst}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=rst_b}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=trim3}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 0 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 40 0 0 {name=p7 lab=trim0}
C {iopin.sym} -400 120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vss}
C {code_shown.sym} -400 -300 0 0 {name=SIZES only_toplevel=false value=".param main_side=24.0u unit_side=3.9u"}
T {Square plates. main_side sets C0 and unit_side sets the trim unit Cu,
see the block note for the arithmetic. vdd is not used inside.} -400 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CMAIN model=cap_cmim w=\{main_side\} l=\{main_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {main capacitor C0,
top plate on node} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -160 0 0 0 {name=CWIRE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -160 -30 0 0 {name=l3 lab=node}
C {lab_pin.sym} -160 30 0 0 {name=l4 lab=vss}
T {estimated wire load
of the node inside
the cell} -200 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MRST l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=rst}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=node}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {reset switch, about 37 ohm
at ss, 1.08 V, 105 C, so
100 uA gives V0 near 3.7 mV.
Shared drains on node} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MDUM l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=rst_b}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=node}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=node}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {half-size dummy on rst_b
takes back the channel
charge that MRST releases} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CT0_1 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l100 lab=node}
C {lab_pin.sym} 600 30 0 0 {name=l101 lab=bottom0}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=CT1_1 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l102 lab=node}
C {lab_pin.sym} 760 30 0 0 {name=l103 lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CT1_2 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l104 lab=node}
C {lab_pin.sym} 820 30 0 0 {name=l105 lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=CT2_1 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l106 lab=node}
C {lab_pin.sym} 980 30 0 0 {name=l107 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CT2_2 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l108 lab=node}
C {lab_pin.sym} 1040 30 0 0 {name=l109 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CT2_3 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l110 lab=node}
C {lab_pin.sym} 1100 30 0 0 {name=l111 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=CT2_4 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l112 lab=node}
C {lab_pin.sym} 1160 30 0 0 {name=l113 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=CT3_1 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l114 lab=node}
C {lab_pin.sym} 1320 30 0 0 {name=l115 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=CT3_2 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l116 lab=node}
C {lab_pin.sym} 1380 30 0 0 {name=l117 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=CT3_3 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l118 lab=node}
C {lab_pin.sym} 1440 30 0 0 {name=l119 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CT3_4 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l120 lab=node}
C {lab_pin.sym} 1500 30 0 0 {name=l121 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CT3_5 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l122 lab=node}
C {lab_pin.sym} 1560 30 0 0 {name=l123 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=CT3_6 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l124 lab=node}
C {lab_pin.sym} 1620 30 0 0 {name=l125 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CT3_7 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l126 lab=node}
C {lab_pin.sym} 1680 30 0 0 {name=l127 lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1740 0 0 0 {name=CT3_8 model=cap_cmim w=\{unit_side\} l=\{unit_side\} m=1 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 0 {name=l128 lab=node}
C {lab_pin.sym} 1740 30 0 0 {name=l129 lab=bottom3}
T {trim units, one instance each so that every unit has its own
area and mismatch draw. Bits 0 to 3 own 1, 2, 4 and 8 units} 600 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 140 0 0 {name=l130 lab=trim0}
C {lab_pin.sym} 620 110 0 1 {name=l131 lab=bottom0}
C {lab_pin.sym} 620 170 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 620 140 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 140 0 0 {name=MT1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 740 140 0 0 {name=l134 lab=trim1}
C {lab_pin.sym} 780 110 0 1 {name=l135 lab=bottom1}
C {lab_pin.sym} 780 170 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 780 140 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 140 0 0 {name=MT2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.06p ad=0.76p ps=8.12u pd=5.52u}
C {lab_pin.sym} 960 140 0 0 {name=l138 lab=trim2}
C {lab_pin.sym} 1000 110 0 1 {name=l139 lab=bottom2}
C {lab_pin.sym} 1000 170 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1000 140 0 1 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 140 0 0 {name=MT3 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.82p ad=1.52p ps=13.64u pd=11.04u}
C {lab_pin.sym} 1300 140 0 0 {name=l142 lab=trim3}
C {lab_pin.sym} 1340 110 0 1 {name=l143 lab=bottom3}
C {lab_pin.sym} 1340 170 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1340 140 0 1 {name=l145 lab=vss}
T {bottom-plate switches, 1 um of width per unit, so every unit
sees under 1 kohm (about 20 ps with Cu) at ss, 1.08 V, 105 C.
A high bit connects its units} 600 200 0 0 0.2 0.2 {}
