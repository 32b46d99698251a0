v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias tree} -500 -460 0 0 0.5 0.5 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=iref}
C {opin.sym} 1240 -200 0 0 {name=p2 lab=ichg_a}
C {opin.sym} 1240 -120 0 0 {name=p3 lab=ichg_b}
C {opin.sym} -500 -120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -500 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MCAS_DIODE l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=vcas}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vcas}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {sets vcas, so that MP_A
sits 13 to 18 mV above
its Vdsat with a 0.77 V
timing node} 60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MCASN_SRC l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 -300 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 260 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 260 -270 0 1 {name=l7 lab=vcasn}
C {lab_pin.sym} 260 -300 0 1 {name=l8 lab=vdd}
T {copy of MCAS_DIODE,
10 uA into the vcasn
stack, no path back
to iref} 300 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MP_REF l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 460 -300 0 0 {name=l9 lab=pgate}
C {lab_pin.sym} 500 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 500 -270 0 1 {name=l11 lab=ref_mid}
C {lab_pin.sym} 500 -300 0 1 {name=l12 lab=vdd}
T {mirror unit, W/L 80,
L=1u for matching and
output resistance} 540 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -180 0 0 {name=MPC_REF l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 460 -180 0 0 {name=l13 lab=vcas}
C {lab_pin.sym} 500 -210 0 1 {name=l14 lab=ref_mid}
C {lab_pin.sym} 500 -150 0 1 {name=l15 lab=pgate}
C {lab_pin.sym} 500 -180 0 1 {name=l16 lab=vdd}
T {cascode unit, W/L 80,
diode taken from its
drain for low headroom} 540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -300 0 0 {name=MP_A l=1u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 700 -300 0 0 {name=l17 lab=pgate}
C {lab_pin.sym} 740 -330 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 740 -270 0 1 {name=l19 lab=mid_a}
C {lab_pin.sym} 740 -300 0 1 {name=l20 lab=vdd}
T {5 units of MP_REF,
100 uA, Vdsat 0.15 V
at ss, 105 C} 780 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -180 0 0 {name=MPC_A l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 700 -180 0 0 {name=l21 lab=vcas}
C {lab_pin.sym} 740 -210 0 1 {name=l22 lab=mid_a}
C {lab_pin.sym} 740 -150 0 1 {name=l23 lab=ichg_a}
C {lab_pin.sym} 740 -180 0 1 {name=l24 lab=vdd}
T {5 units of MPC_REF,
shared drains face the
timing node to keep its
junction small} 780 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=MP_B l=1u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=77.5p ad=76p ps=441u pd=430.4u}
C {lab_pin.sym} 940 -300 0 0 {name=l25 lab=pgate}
C {lab_pin.sym} 980 -330 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 980 -270 0 1 {name=l27 lab=mid_b}
C {lab_pin.sym} 980 -300 0 1 {name=l28 lab=vdd}
T {as MP_A} 1020 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -180 0 0 {name=MPC_B l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 940 -180 0 0 {name=l29 lab=vcas}
C {lab_pin.sym} 980 -210 0 1 {name=l30 lab=mid_b}
C {lab_pin.sym} 980 -150 0 1 {name=l31 lab=ichg_b}
C {lab_pin.sym} 980 -180 0 1 {name=l32 lab=vdd}
T {as MPC_A} 1020 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MIREF_C l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} -20 100 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 20 70 0 1 {name=l34 lab=iref}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=diode_mid}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
T {self-cascode of MIREF,
long and wide for a low
threshold, holds MIREF's
drain near 0.2 V} -40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MIREF l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -20 220 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 20 190 0 1 {name=l38 lab=diode_mid}
C {lab_pin.sym} 20 250 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l40 lab=vss}
T {iref diode W=4u L=2u ng=1,
comparator tails are
multiples of it} -40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -20 0 0 {name=MLEG_CC l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 220 -20 0 0 {name=l41 lab=vcasn}
C {lab_pin.sym} 260 -50 0 1 {name=l42 lab=pgate}
C {lab_pin.sym} 260 10 0 1 {name=l43 lab=leg_top}
C {lab_pin.sym} 260 -20 0 1 {name=l44 lab=vss}
T {cascode on vcasn, shields
the leg from VDD, since
pgate sits one PMOS Vsg
below VDD} 300 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=MLEG_C l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 220 100 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 260 70 0 1 {name=l46 lab=leg_top}
C {lab_pin.sym} 260 130 0 1 {name=l47 lab=leg_mid}
C {lab_pin.sym} 260 100 0 1 {name=l48 lab=vss}
T {copy of MIREF_C} 300 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 220 0 0 {name=MLEG l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 220 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 260 190 0 1 {name=l50 lab=leg_mid}
C {lab_pin.sym} 260 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 260 220 0 1 {name=l52 lab=vss}
T {copy of MIREF, 20 uA
into the PMOS reference} 300 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=MCAS_SINK_C l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 460 100 0 0 {name=l53 lab=iref}
C {lab_pin.sym} 500 70 0 1 {name=l54 lab=vcas}
C {lab_pin.sym} 500 130 0 1 {name=l55 lab=sink_mid}
C {lab_pin.sym} 500 100 0 1 {name=l56 lab=vss}
T {half of MIREF_C, keeps
the vcas current steady
over supply} 540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=MCAS_SINK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 460 220 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 500 190 0 1 {name=l58 lab=sink_mid}
C {lab_pin.sym} 500 250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 500 220 0 1 {name=l60 lab=vss}
T {half of MIREF, 10 uA
for vcas} 540 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 100 0 0 {name=MCASN_TOP l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 700 100 0 0 {name=l61 lab=vcasn}
C {lab_pin.sym} 740 70 0 1 {name=l62 lab=vcasn}
C {lab_pin.sym} 740 130 0 1 {name=l63 lab=vcasn_mid}
C {lab_pin.sym} 740 100 0 1 {name=l64 lab=vss}
T {half of MLEG_CC at the
same current density, so
leg_top follows vcasn_mid} 780 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=MCASN_BOT l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 700 220 0 0 {name=l65 lab=vcasn_mid}
C {lab_pin.sym} 740 190 0 1 {name=l66 lab=vcasn_mid}
C {lab_pin.sym} 740 250 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 740 220 0 1 {name=l68 lab=vss}
T {W=3u puts leg_top near
0.45 V, above MLEG_C's
Vdsat and below pgate
by MLEG_CC's Vdsat at
ss, 1.08 V, -40 C} 780 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -240 100 0 0 {name=RVBN w=0.5e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 70 0 0 {name=l69 lab=iref}
C {lab_pin.sym} -240 130 0 0 {name=l70 lab=vbn}
T {about 25 ohm, no DC current.
vbn is the iref diode gate, and
xschem joins two ports only
through a device} -480 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MCAS_DECAP l=5u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22p ad=19p ps=124.4u pd=103.8u}
C {lab_pin.sym} -20 -500 0 0 {name=l71 lab=vcas}
C {lab_pin.sym} 20 -530 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l74 lab=vdd}
T {gate capacitor, about 9 pF from vcas to vdd.
Each timing node swing couples into vcas through
the cascode Cgd, and vcas recovers only in tens
of ns. Without it the ramp slows by several
percent and drifts with supply and temperature} 60 -580 0 0 0.2 0.2 {}
