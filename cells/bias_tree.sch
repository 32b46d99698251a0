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
C {lab_pin.sym} 460 -300 0 0 {name=l9 lab=pref}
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
C {lab_pin.sym} 500 -150 0 1 {name=l15 lab=pref}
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
C {lab_pin.sym} 260 -50 0 1 {name=l42 lab=pref}
C {lab_pin.sym} 260 10 0 1 {name=l43 lab=leg_top}
C {lab_pin.sym} 260 -20 0 1 {name=l44 lab=vss}
T {cascode on vcasn, shields
the leg from VDD, since
pref sits one PMOS Vsg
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
Vdsat and below pref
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
C {ipin.sym} -500 -40 0 0 {name=p7 lab=bias_off}
C {opin.sym} 1240 -40 0 0 {name=p8 lab=bias_ready}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RFILT w=2e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l301 lab=pref}
C {lab_pin.sym} 1200 -270 0 0 {name=l302 lab=pgate}
T {1.5 kohm. With the diode's 1/gm and the 19 pF
on pgate a corner near 1.9 MHz, fast enough that the
current follows a 2 us supply ramp within 1% ten
cycles after it ends} 1240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -300 0 0 {name=MFILT_CAP l=5u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=63.8p ad=60.8p ps=352.76u pd=332.16u}
C {lab_pin.sym} 1420 -300 0 0 {name=l303 lab=pgate}
C {lab_pin.sym} 1460 -330 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 1460 -270 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1460 -300 0 1 {name=l306 lab=vdd}
T {14 pF of gate, a sixth of the area of cap_cmim.
Its plate is vdd, so that the mirror's Vsg
ignores supply noise above the corner} 1500 -330 0 0 0.2 0.2 {}
T {power-down} -500 360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 420 0 0 {name=XOFF_INV VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 420 0 0 {name=l307 lab=bias_off}
C {lab_pin.sym} -360 420 0 1 {name=l308 lab=bias_on}
T {drives the pull-ups, light load} -460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 420 0 0 {name=MPD_IREF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -180 420 0 0 {name=l309 lab=bias_off}
C {lab_pin.sym} -140 390 0 1 {name=l310 lab=iref}
C {lab_pin.sym} -140 450 0 1 {name=l311 lab=vss}
C {lab_pin.sym} -140 420 0 1 {name=l312 lab=vss}
T {sinks the bench source with under
10 mV. Short, so it leaks only nA} -100 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 420 0 0 {name=MPD_VCASN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 100 420 0 0 {name=l313 lab=bias_off}
C {lab_pin.sym} 140 390 0 1 {name=l314 lab=vcasn}
C {lab_pin.sym} 140 450 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 140 420 0 1 {name=l316 lab=vss}
T {minimum size, no DC current} 180 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 420 0 0 {name=MPU_VCAS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 420 0 0 {name=l317 lab=bias_on}
C {lab_pin.sym} 380 390 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 380 450 0 1 {name=l319 lab=vcas}
C {lab_pin.sym} 380 420 0 1 {name=l320 lab=vdd}
T {long, so that its leakage
leaves vcas alone} 420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=MPU_PREF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 420 0 0 {name=l321 lab=bias_on}
C {lab_pin.sym} 620 390 0 1 {name=l322 lab=vdd}
C {lab_pin.sym} 620 450 0 1 {name=l323 lab=pref}
C {lab_pin.sym} 620 420 0 1 {name=l324 lab=vdd}
T {minimum size, 4 nA of leakage.
pgate follows through RFILT} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=MRDY_PD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 420 0 0 {name=l501 lab=bias_off}
C {lab_pin.sym} 900 390 0 1 {name=l502 lab=sense_low}
C {lab_pin.sym} 900 450 0 1 {name=l503 lab=vss}
C {lab_pin.sym} 900 420 0 1 {name=l504 lab=vss}
T {minimum size, keeps the
window input low} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 420 0 0 {name=MRST_SET l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1100 420 0 0 {name=l505 lab=bias_on}
C {lab_pin.sym} 1140 390 0 1 {name=l506 lab=vdd}
C {lab_pin.sym} 1140 450 0 1 {name=l507 lab=restart}
C {lab_pin.sym} 1140 420 0 1 {name=l508 lab=vdd}
T {sets restart within 2 ns,
so a short pd restarts too} 1180 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 420 0 0 {name=MWARM_OFF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1340 420 0 0 {name=l509 lab=bias_off}
C {lab_pin.sym} 1380 390 0 1 {name=l510 lab=warm}
C {lab_pin.sym} 1380 450 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 1380 420 0 1 {name=l512 lab=vss}
T {clears warm within 2 ns} 1420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=MHOLD_OFF l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1580 420 0 0 {name=l513 lab=bias_off}
C {lab_pin.sym} 1620 390 0 1 {name=l514 lab=hold}
C {lab_pin.sym} 1620 450 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 1620 420 0 1 {name=l516 lab=vss}
T {clears hold within 2 ns} 1660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 420 0 0 {name=MSETTLE_OFF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1820 420 0 0 {name=l517 lab=bias_off}
C {lab_pin.sym} 1860 390 0 1 {name=l518 lab=settle}
C {lab_pin.sym} 1860 450 0 1 {name=l519 lab=vss}
C {lab_pin.sym} 1860 420 0 1 {name=l520 lab=vss}
T {clears settle within 2 ns} 1900 390 0 0 0.2 0.2 {}
T {restart: the fast start runs from bias_off falling or power-up until the hold timer ends} -500 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 660 0 0 {name=MRST_CAP l=5u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.48p ad=6.48p ps=37.44u pd=37.44u}
C {lab_pin.sym} -180 660 0 0 {name=l521 lab=restart}
C {lab_pin.sym} -140 630 0 1 {name=l522 lab=vdd}
C {lab_pin.sym} -140 690 0 1 {name=l523 lab=vdd}
C {lab_pin.sym} -140 660 0 1 {name=l524 lab=vdd}
T {1.2 pF to vdd, so restart
starts high at power-up} -100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 660 0 0 {name=MRST_LEAK l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 100 660 0 0 {name=l525 lab=bias_on}
C {lab_pin.sym} 140 630 0 1 {name=l526 lab=restart}
C {lab_pin.sym} 140 690 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 140 660 0 1 {name=l528 lab=vss}
T {about 0.4 uA, so restart
falls about 1 us later.
Off in power-down} 180 630 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 440 660 0 0 {name=XRESTART_INV VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 660 0 0 {name=l529 lab=restart}
C {lab_pin.sym} 480 660 0 1 {name=l530 lab=restart_n}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 700 660 0 0 {name=XFAST VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 620 0 0 {name=l531 lab=hold_done}
C {lab_pin.sym} 640 660 0 0 {name=l532 lab=bias_off}
C {lab_pin.sym} 640 700 0 0 {name=l533 lab=restart_n}
C {lab_pin.sym} 760 660 0 1 {name=l534 lab=fast}
T {fast start} 640 710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 660 0 0 {name=XFAST_INV VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 660 0 0 {name=l535 lab=fast}
C {lab_pin.sym} 1000 660 0 1 {name=l536 lab=fast_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MFS_IREF_OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1180 660 0 0 {name=l537 lab=fast_n}
C {lab_pin.sym} 1220 630 0 1 {name=l538 lab=iref_fast}
C {lab_pin.sym} 1220 690 0 1 {name=l539 lab=iref_clamp}
C {lab_pin.sym} 1220 660 0 1 {name=l540 lab=vss}
T {minimum size} 1260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 660 0 0 {name=MFS_IREF_CLAMP l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 660 0 0 {name=l541 lab=iref_clamp}
C {lab_pin.sym} 1460 630 0 1 {name=l542 lab=iref_clamp}
C {lab_pin.sym} 1460 690 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 1460 660 0 1 {name=l544 lab=vss}
T {holds iref_fast a little above
vss, so the open join leaks
less of iref at ff, 105 C} 1500 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 660 0 0 {name=MFS_IREF_JOIN_N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1740 660 0 0 {name=l545 lab=fast}
C {lab_pin.sym} 1780 630 0 1 {name=l546 lab=iref}
C {lab_pin.sym} 1780 690 0 1 {name=l547 lab=iref_fast}
C {lab_pin.sym} 1780 660 0 1 {name=l548 lab=vss}
T {joins the helper gates to iref,
which lets go of their charge as
it opens. Wide, so iref_fast
follows iref at ss, -40 C} 1820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 660 0 0 {name=MFS_IREF_JOIN_P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 2060 660 0 0 {name=l549 lab=fast_n}
C {lab_pin.sym} 2100 630 0 1 {name=l550 lab=iref}
C {lab_pin.sym} 2100 690 0 1 {name=l551 lab=iref_fast}
C {lab_pin.sym} 2100 660 0 1 {name=l552 lab=iref}
T {own well, as wide} 2140 630 0 0 0.2 0.2 {}
T {vcas helper: a branch of its own, joined to vcas while the fast start runs} -500 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 900 0 0 {name=MFS_CAS_SINK_C l=2u w=38.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.18p ad=7.296p ps=59.72u pd=39.92u}
C {lab_pin.sym} -180 900 0 0 {name=l553 lab=iref_fast}
C {lab_pin.sym} -140 870 0 1 {name=l554 lab=cas_aux}
C {lab_pin.sym} -140 930 0 1 {name=l555 lab=cas_sink_mid}
C {lab_pin.sym} -140 900 0 1 {name=l556 lab=vss}
T {four MCAS_SINK_C in W/L at half
length, W 4% under, for a ratio
of 4.0 at the three corners} -100 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MFS_CAS_SINK l=2u w=7.68u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.611p ad=1.459p ps=16.72u pd=8.44u}
C {lab_pin.sym} 180 900 0 0 {name=l557 lab=iref_fast}
C {lab_pin.sym} 220 870 0 1 {name=l558 lab=cas_sink_mid}
C {lab_pin.sym} 220 930 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l560 lab=vss}
T {four MCAS_SINK, as trimmed} 260 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MFS_CAS_DIODE l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 480 900 0 0 {name=l561 lab=cas_aux}
C {lab_pin.sym} 520 870 0 1 {name=l562 lab=vdd}
C {lab_pin.sym} 520 930 0 1 {name=l563 lab=cas_aux}
C {lab_pin.sym} 520 900 0 1 {name=l564 lab=vdd}
T {four MCAS_DIODE, same density,
so cas_aux sits at vcas} 560 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 900 0 0 {name=MFS_CAS_JOIN_N l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 840 900 0 0 {name=l565 lab=fast}
C {lab_pin.sym} 880 870 0 1 {name=l566 lab=vcas}
C {lab_pin.sym} 880 930 0 1 {name=l567 lab=cas_aux}
C {lab_pin.sym} 880 900 0 1 {name=l568 lab=vss}
T {the branch balances itself, so
vcas barely moves when the join
opens. L=0.25u, so that it
leaks little when open} 920 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MFS_CAS_JOIN_P l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1180 900 0 0 {name=l569 lab=fast_n}
C {lab_pin.sym} 1220 870 0 1 {name=l570 lab=vcas}
C {lab_pin.sym} 1220 930 0 1 {name=l571 lab=cas_aux}
C {lab_pin.sym} 1220 900 0 1 {name=l572 lab=vcas}
T {own well, as long} 1260 870 0 0 0.2 0.2 {}
T {reference helper: two units of diode and leg on aux_ref, joined to pref, and the filter bypass} -500 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 1140 0 0 {name=MFS_REF l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.9p ad=30.4p ps=182.8u pd=172.2u}
C {lab_pin.sym} -180 1140 0 0 {name=l573 lab=aux_ref}
C {lab_pin.sym} -140 1110 0 1 {name=l574 lab=vdd}
C {lab_pin.sym} -140 1170 0 1 {name=l575 lab=aux_mid}
C {lab_pin.sym} -140 1140 0 1 {name=l576 lab=vdd}
T {two MP_REF} -100 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1140 0 0 {name=MFS_REF_C l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 100 1140 0 0 {name=l577 lab=vcas}
C {lab_pin.sym} 140 1110 0 1 {name=l578 lab=aux_mid}
C {lab_pin.sym} 140 1170 0 1 {name=l579 lab=aux_ref}
C {lab_pin.sym} 140 1140 0 1 {name=l580 lab=vdd}
T {two MPC_REF} 180 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=MFS_LEG_CC l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 380 1140 0 0 {name=l581 lab=vcasn}
C {lab_pin.sym} 420 1110 0 1 {name=l582 lab=aux_ref}
C {lab_pin.sym} 420 1170 0 1 {name=l583 lab=aux_leg_top}
C {lab_pin.sym} 420 1140 0 1 {name=l584 lab=vss}
T {on vcasn, so aux_ref waits
for the leg cascode as pref does} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1140 0 0 {name=MFS_LEG_C l=2u w=41.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=7.828p ps=63.92u pd=42.72u}
C {lab_pin.sym} 740 1140 0 0 {name=l585 lab=iref_fast}
C {lab_pin.sym} 780 1110 0 1 {name=l586 lab=aux_leg_top}
C {lab_pin.sym} 780 1170 0 1 {name=l587 lab=aux_leg_mid}
C {lab_pin.sym} 780 1140 0 1 {name=l588 lab=vss}
T {two MLEG_C in W/L at half
length, W 3% over, for a
ratio of 2.0} 820 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1140 0 0 {name=MFS_LEG l=2u w=8.24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.802p ad=1.566p ps=17.84u pd=9u}
C {lab_pin.sym} 1060 1140 0 0 {name=l589 lab=iref_fast}
C {lab_pin.sym} 1100 1110 0 1 {name=l590 lab=aux_leg_mid}
C {lab_pin.sym} 1100 1170 0 1 {name=l591 lab=vss}
C {lab_pin.sym} 1100 1140 0 1 {name=l592 lab=vss}
T {two MLEG, as trimmed} 1140 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1140 0 0 {name=MFS_REF_JOIN l=0.25u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1360 1140 0 0 {name=l593 lab=fast_n}
C {lab_pin.sym} 1400 1110 0 1 {name=l594 lab=pref}
C {lab_pin.sym} 1400 1170 0 1 {name=l595 lab=aux_ref}
C {lab_pin.sym} 1400 1140 0 1 {name=l596 lab=pref}
T {own well on pref, so it conducts
at ss, -40 C. L=0.25u, so that
the open join leaks little into
pref at ff, 105 C} 1440 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1140 0 0 {name=MFS_BYPASS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 1720 1140 0 0 {name=l597 lab=fast_n}
C {lab_pin.sym} 1760 1110 0 1 {name=l598 lab=pref}
C {lab_pin.sym} 1760 1170 0 1 {name=l599 lab=pgate}
C {lab_pin.sym} 1760 1140 0 1 {name=l600 lab=pref}
T {shorts RFILT. Own well on pref} 1800 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1140 0 0 {name=MFS_BYPASS_DUMMY l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 2020 1140 0 0 {name=l601 lab=fast}
C {lab_pin.sym} 2060 1110 0 1 {name=l602 lab=pgate}
C {lab_pin.sym} 2060 1170 0 1 {name=l603 lab=pgate}
C {lab_pin.sym} 2060 1140 0 1 {name=l604 lab=pgate}
T {takes back the charge that
MFS_BYPASS leaves on pgate} 2100 1110 0 0 0.2 0.2 {}
T {window comparator: ok while the charging mirror carries 83 to 120% of what iref sets} -500 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 1380 0 0 {name=MRDY_P l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} -180 1380 0 0 {name=l605 lab=pref}
C {lab_pin.sym} -140 1350 0 1 {name=l606 lab=vdd}
C {lab_pin.sym} -140 1410 0 1 {name=l607 lab=low_mid}
C {lab_pin.sym} -140 1380 0 1 {name=l608 lab=vdd}
T {half of MP_REF, 10 uA.
On pref, so it reads
the mirror through the bypass} -100 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1380 0 0 {name=MRDY_PC l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 140 1380 0 0 {name=l609 lab=vcas}
C {lab_pin.sym} 180 1350 0 1 {name=l610 lab=low_mid}
C {lab_pin.sym} 180 1410 0 1 {name=l611 lab=sense_low}
C {lab_pin.sym} 180 1380 0 1 {name=l612 lab=vdd}
T {half of MPC_REF, so ok also
needs the cascode headroom} 220 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1380 0 0 {name=MRDY_NC l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {lab_pin.sym} 440 1380 0 0 {name=l613 lab=iref}
C {lab_pin.sym} 480 1350 0 1 {name=l614 lab=sense_low}
C {lab_pin.sym} 480 1410 0 1 {name=l615 lab=low_low}
C {lab_pin.sym} 480 1380 0 1 {name=l616 lab=vss}
T {0.45 of MIREF_C in W/L} 520 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1380 0 0 {name=MRDY_N l=2u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 700 1380 0 0 {name=l617 lab=iref}
C {lab_pin.sym} 740 1350 0 1 {name=l618 lab=low_low}
C {lab_pin.sym} 740 1410 0 1 {name=l619 lab=vss}
C {lab_pin.sym} 740 1380 0 1 {name=l620 lab=vss}
T {0.45 of MIREF. Narrow, so it
sinks 8.3 uA: ok below 83%} 780 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 1380 0 0 {name=MRDH_P l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 1000 1380 0 0 {name=l621 lab=pref}
C {lab_pin.sym} 1040 1350 0 1 {name=l622 lab=vdd}
C {lab_pin.sym} 1040 1410 0 1 {name=l623 lab=high_mid}
C {lab_pin.sym} 1040 1380 0 1 {name=l624 lab=vdd}
T {as MRDY_P} 1080 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1380 0 0 {name=MRDH_PC l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1260 1380 0 0 {name=l625 lab=vcas}
C {lab_pin.sym} 1300 1350 0 1 {name=l626 lab=high_mid}
C {lab_pin.sym} 1300 1410 0 1 {name=l627 lab=sense_high}
C {lab_pin.sym} 1300 1380 0 1 {name=l628 lab=vdd}
T {as MRDY_PC} 1340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1380 0 0 {name=MRDH_NC l=2u w=13.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.488p ad=4.488p ps=27.08u pd=27.08u}
C {lab_pin.sym} 1520 1380 0 0 {name=l629 lab=iref}
C {lab_pin.sym} 1560 1350 0 1 {name=l630 lab=sense_high}
C {lab_pin.sym} 1560 1410 0 1 {name=l631 lab=high_low}
C {lab_pin.sym} 1560 1380 0 1 {name=l632 lab=vss}
T {0.66 of MIREF_C in W/L} 1600 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1380 0 0 {name=MRDH_N l=2u w=2.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.8976p ad=0.8976p ps=5.96u pd=5.96u}
C {lab_pin.sym} 1780 1380 0 0 {name=l633 lab=iref}
C {lab_pin.sym} 1820 1350 0 1 {name=l634 lab=high_low}
C {lab_pin.sym} 1820 1410 0 1 {name=l635 lab=vss}
C {lab_pin.sym} 1820 1380 0 1 {name=l636 lab=vss}
T {0.66 of MIREF, 12 uA:
ok above 120% of the final} 1860 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 1620 0 0 {name=MRDH_LEAK l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -180 1620 0 0 {name=l637 lab=vss}
C {lab_pin.sym} -140 1590 0 1 {name=l638 lab=vdd}
C {lab_pin.sym} -140 1650 0 1 {name=l639 lab=sense_high}
C {lab_pin.sym} -140 1620 0 1 {name=l640 lab=vdd}
T {0.3 uA, holds sense_high
high while iref is absent,
so ok is low at power-up} -100 1590 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 1620 0 0 {name=XLOW_INV VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 1620 0 0 {name=l641 lab=sense_low}
C {lab_pin.sym} 240 1620 0 1 {name=l642 lab=low_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 460 1620 0 0 {name=XOK VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 400 1600 0 0 {name=l643 lab=low_n}
C {lab_pin.sym} 400 1640 0 0 {name=l644 lab=sense_high}
C {lab_pin.sym} 520 1620 0 1 {name=l645 lab=ok}
T {ok} 400 1670 0 0 0.2 0.2 {}
T {timers: warm from bias_off falling, hold from ok and warm, settle from the end of the fast start} -500 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -440 1880 0 0 {name=RWARM w=0.5e-6 l=330e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -440 1850 0 0 {name=l646 lab=bias_on}
C {lab_pin.sym} -440 1910 0 0 {name=l647 lab=warm}
T {172 kohm} -400 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1880 0 0 {name=MWARM_CAP l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} -180 1880 0 0 {name=l648 lab=warm}
C {lab_pin.sym} -140 1850 0 1 {name=l649 lab=vss}
C {lab_pin.sym} -140 1910 0 1 {name=l650 lab=vss}
C {lab_pin.sym} -140 1880 0 1 {name=l651 lab=vss}
T {about 200 ns at typical, so the
hold never starts before iref
has recovered from a short pd} -100 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 1880 0 0 {name=XHOLD_DRIVE VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 1860 0 0 {name=l652 lab=ok}
C {lab_pin.sym} 140 1900 0 0 {name=l653 lab=warm}
C {lab_pin.sym} 260 1880 0 1 {name=l654 lab=hold_drive}
C {sg13g2_pr/rppd.sym} 440 1880 0 0 {name=RHOLD w=0.5e-6 l=400e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1850 0 0 {name=l655 lab=hold_drive}
C {lab_pin.sym} 440 1910 0 0 {name=l656 lab=hold}
T {208 kohm} 480 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1880 0 0 {name=MHOLD_CAP l=5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 700 1880 0 0 {name=l657 lab=hold}
C {lab_pin.sym} 740 1850 0 1 {name=l658 lab=vss}
C {lab_pin.sym} 740 1910 0 1 {name=l659 lab=vss}
C {lab_pin.sym} 740 1880 0 1 {name=l660 lab=vss}
T {about 130 ns of fast start
after ok at typical, for the
helpers to settle the chain} 780 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1040 1880 0 0 {name=XHOLD_DONE VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 1880 0 0 {name=l661 lab=hold}
C {lab_pin.sym} 1080 1880 0 1 {name=l662 lab=hold_done}
C {sg13g2_pr/rppd.sym} 1240 1880 0 0 {name=RSETTLE w=0.5e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 1850 0 0 {name=l663 lab=hold_done}
C {lab_pin.sym} 1240 1910 0 0 {name=l664 lab=settle}
T {94 kohm} 1280 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1880 0 0 {name=MSETTLE_CAP l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 1480 1880 0 0 {name=l665 lab=settle}
C {lab_pin.sym} 1520 1850 0 1 {name=l666 lab=vss}
C {lab_pin.sym} 1520 1910 0 1 {name=l667 lab=vss}
C {lab_pin.sym} 1520 1880 0 1 {name=l668 lab=vss}
T {about 115 ns after the release
at typical, for the filter and
vcas to settle within 1%} 1560 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1840 1880 0 0 {name=XREADY VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1800 1880 0 0 {name=l669 lab=settle}
C {lab_pin.sym} 1880 1880 0 1 {name=l670 lab=bias_ready}
T {drives the phase latch} 1780 1930 0 0 0.2 0.2 {}
