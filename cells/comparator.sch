v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Continuous-time comparator} -200 -560 0 0 0.5 0.5 {}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=vin}
C {ipin.sym} -200 -400 0 0 {name=p2 lab=vref}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=vbn}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=arm}
C {opin.sym} -80 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -80 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -80 -360 0 0 {name=p7 lab=vss}
T {First preamplifier} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 80 -120 0 0 {name=R1 w=2e-6 l=14.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -150 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -90 0 0 {name=l2 lab=o1n}
T {1.9 kohm sets a gain near e with the pair's gm} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 -120 0 0 {name=R2 w=2e-6 l=14.39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -150 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 280 -90 0 0 {name=l4 lab=o1p}
T {matched to R1, 2 um wide for load matching} 300 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M1 l=0.25u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
C {lab_pin.sym} 40 0 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 80 -30 0 0 {name=l6 lab=o1n}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=t1}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=vss}
T {12 um2 for offset, wide for weak inversion so that 0.70 V minus Vgs clears the tail} 100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.25u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
C {lab_pin.sym} 240 0 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 280 -30 0 0 {name=l10 lab=o1p}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=t1}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vss}
T {matched to M1} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 120 0 0 {name=M3 l=2u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.92p ad=5.92p ps=34.96u pd=34.96u}
C {lab_pin.sym} 140 120 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 180 90 0 0 {name=l14 lab=t1}
C {lab_pin.sym} 180 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l16 lab=vss}
T {140 uA, seven 4 um fingers of the iref diode so that the ratio holds} 200 140 0 0 0.2 0.2 {}
T {Second preamplifier} 600 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 680 -120 0 0 {name=R3 w=2e-6 l=25.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 680 -90 0 0 {name=l22 lab=o2n}
T {3.4 kohm, gain near e at the lower gm of 50 uA a side} 700 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 -120 0 0 {name=R4 w=2e-6 l=25.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -150 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -90 0 0 {name=l24 lab=o2p}
T {matched to R3} 900 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M4 l=0.4u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 640 0 0 0 {name=l25 lab=o1p}
C {lab_pin.sym} 680 -30 0 0 {name=l26 lab=o2n}
C {lab_pin.sym} 680 30 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 680 0 0 0 {name=l28 lab=vss}
T {4.8 um2, its offset is divided by the first gain, its gate is most of the first load; four 3 um fingers, since three per side cannot be drawn common-centroid} 700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=M5 l=0.4u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 840 0 0 0 {name=l29 lab=o1n}
C {lab_pin.sym} 880 -30 0 0 {name=l30 lab=o2p}
C {lab_pin.sym} 880 30 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 880 0 0 0 {name=l32 lab=vss}
T {matched to M4} 900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 120 0 0 {name=M6 l=2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {lab_pin.sym} 740 120 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 780 90 0 0 {name=l34 lab=t2}
C {lab_pin.sym} 780 150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 780 120 0 0 {name=l36 lab=vss}
T {100 uA, five 4 um fingers} 800 140 0 0 0.2 0.2 {}
T {Differential to single-ended} 1200 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -120 0 0 {name=M9 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 1240 -120 0 0 {name=l41 lab=dsm}
C {lab_pin.sym} 1280 -90 0 0 {name=l42 lab=dsm}
C {lab_pin.sym} 1280 -150 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 -120 0 0 {name=l44 lab=vdd}
T {wide and short for a low Vsg, which keeps the D/S pair saturated and shortens its initial swing} 1300 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -120 0 0 {name=M10 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 1440 -120 0 0 {name=l45 lab=dsm}
C {lab_pin.sym} 1480 -90 0 0 {name=l46 lab=dso}
C {lab_pin.sym} 1480 -150 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1480 -120 0 0 {name=l48 lab=vdd}
T {matched to M9} 1500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M7 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 1240 0 0 0 {name=l49 lab=o2n}
C {lab_pin.sym} 1280 -30 0 0 {name=l50 lab=dsm}
C {lab_pin.sym} 1280 30 0 0 {name=l51 lab=t3}
C {lab_pin.sym} 1280 0 0 0 {name=l52 lab=vss}
T {short channel for its higher Vth, because the gates sit near VDD, wide for a low I_SS/gm} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 1440 0 0 0 {name=l53 lab=o2p}
C {lab_pin.sym} 1480 -30 0 0 {name=l54 lab=dso}
C {lab_pin.sym} 1480 30 0 0 {name=l55 lab=t3}
C {lab_pin.sym} 1480 0 0 0 {name=l56 lab=vss}
T {matched to M7, shared drain on dso} 1500 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 120 0 0 {name=M11 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 1340 120 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 1380 90 0 0 {name=l58 lab=t3}
C {lab_pin.sym} 1380 150 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1380 120 0 0 {name=l60 lab=vss}
T {60 uA, three 4 um fingers, the nearest whole ratio above 50 uA} 1400 140 0 0 0.2 0.2 {}
T {PMOS inverter with switched load} 1800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -120 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1840 -120 0 0 {name=l63 lab=dso}
C {lab_pin.sym} 1880 -90 0 0 {name=l64 lab=pout}
C {lab_pin.sym} 1880 -150 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1880 -120 0 0 {name=l66 lab=vdd}
T {two thirds of M10, it carries 20 uA at D/S balance, twice its load, so the PINV trips just ahead of balance} 1900 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1840 0 0 0 {name=l67 lab=arm}
C {lab_pin.sym} 1880 -30 0 0 {name=l68 lab=pout}
C {lab_pin.sym} 1880 30 0 0 {name=l69 lab=pld}
C {lab_pin.sym} 1880 0 0 0 {name=l70 lab=vss}
T {series switch, the load gate stays on vbn so arming draws no charge from it} 1900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 120 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1840 120 0 0 {name=l71 lab=vbn}
C {lab_pin.sym} 1880 90 0 0 {name=l72 lab=pld}
C {lab_pin.sym} 1880 150 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1880 120 0 0 {name=l74 lab=vss}
T {about 10 uA, half the iref diode, so that M12 overcomes it early and the crowbar after firing stays small} 1900 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 0 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2040 0 0 0 {name=l75 lab=armb}
C {lab_pin.sym} 2080 -30 0 0 {name=l76 lab=pout}
C {lab_pin.sym} 2080 30 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l78 lab=vss}
T {clamp holds pout low while disarmed, small because it only has to win once M12 is off} 2100 40 0 0 0.2 0.2 {}
T {Arm inverter} 1800 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 480 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1840 480 0 0 {name=l81 lab=arm}
C {lab_pin.sym} 1880 510 0 0 {name=l82 lab=armb}
C {lab_pin.sym} 1880 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1880 480 0 0 {name=l84 lab=vdd}
T {drives one clamp gate only} 1900 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1840 600 0 0 {name=l85 lab=arm}
C {lab_pin.sym} 1880 570 0 0 {name=l86 lab=armb}
C {lab_pin.sym} 1880 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1880 600 0 0 {name=l88 lab=vss}
T {half of M17, the clamp gate is its only load} 1900 610 0 0 0.2 0.2 {}
T {Output inverters} 2400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -120 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2440 -120 0 0 {name=l89 lab=pout}
C {lab_pin.sym} 2480 -90 0 0 {name=l90 lab=ob}
C {lab_pin.sym} 2480 -150 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2480 -120 0 0 {name=l92 lab=vdd}
T {skewed low so that a rising pout trips it early, and small for a light PINV load} 2500 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 0 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2440 0 0 0 {name=l93 lab=pout}
C {lab_pin.sym} 2480 -30 0 0 {name=l94 lab=ob}
C {lab_pin.sym} 2480 30 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l96 lab=vss}
T {with M19, threshold near 0.4 VDD} 2500 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -120 0 0 {name=M21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2640 -120 0 0 {name=l97 lab=ob}
C {lab_pin.sym} 2680 -90 0 0 {name=l98 lab=out}
C {lab_pin.sym} 2680 -150 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2680 -120 0 0 {name=l100 lab=vdd}
T {skewed high for a fast rising out into the latch input and its wire} 2700 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 0 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2640 0 0 0 {name=l101 lab=ob}
C {lab_pin.sym} 2680 -30 0 0 {name=l102 lab=out}
C {lab_pin.sym} 2680 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l104 lab=vss}
T {with M21, threshold near 0.6 VDD} 2700 20 0 0 0.2 0.2 {}
