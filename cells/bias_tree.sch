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
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RFILT w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l301 lab=pref}
C {lab_pin.sym} 1200 -270 0 0 {name=l302 lab=pgate}
T {3 kohm. With the diode's 1/gm and the 19 pF
on pgate it sets a 1.4 MHz corner, and a tail
of 0.11 us once the fast start lets go} 1240 -360 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=MPD_READY l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 420 0 0 {name=l325 lab=bias_off}
C {lab_pin.sym} 900 390 0 1 {name=l326 lab=ready_sense}
C {lab_pin.sym} 900 450 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 900 420 0 1 {name=l328 lab=vss}
T {minimum size} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 420 0 0 {name=MFS_IREF_OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1100 420 0 0 {name=l329 lab=fast_n}
C {lab_pin.sym} 1140 390 0 1 {name=l330 lab=iref_fast}
C {lab_pin.sym} 1140 450 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1140 420 0 1 {name=l332 lab=vss}
T {minimum size} 1180 390 0 0 0.2 0.2 {}
T {fast start, from bias_off falling until the comparator sees 90% of the current} -500 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 660 0 0 {name=MFS_IREF_JOIN_N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -180 660 0 0 {name=l333 lab=fast}
C {lab_pin.sym} -140 630 0 1 {name=l334 lab=iref}
C {lab_pin.sym} -140 690 0 1 {name=l335 lab=iref_fast}
C {lab_pin.sym} -140 660 0 1 {name=l336 lab=vss}
T {joins the helper gates to iref.
They leave iref when it opens, so
their channel charge stays off iref} -100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 660 0 0 {name=MFS_IREF_JOIN_P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 100 660 0 0 {name=l337 lab=fast_n}
C {lab_pin.sym} 140 630 0 1 {name=l338 lab=iref}
C {lab_pin.sym} 140 690 0 1 {name=l339 lab=iref_fast}
C {lab_pin.sym} 140 660 0 1 {name=l340 lab=iref}
T {own well, so it conducts
at ss, -40 C as well} 180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 660 0 0 {name=MFS_CAS_SW l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 340 660 0 0 {name=l341 lab=fast_n}
C {lab_pin.sym} 380 630 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 380 690 0 1 {name=l343 lab=vcas_aux_src}
C {lab_pin.sym} 380 660 0 1 {name=l344 lab=vdd}
T {wide, so the helper diode
loses little of its Vsg} 420 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=MFS_CAS_DIODE l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 580 660 0 0 {name=l345 lab=vcas}
C {lab_pin.sym} 620 630 0 1 {name=l346 lab=vcas_aux_src}
C {lab_pin.sym} 620 690 0 1 {name=l347 lab=vcas}
C {lab_pin.sym} 620 660 0 1 {name=l348 lab=vdd}
T {four MCAS_DIODE, same density} 660 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 660 0 0 {name=MFS_CAS_JOIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1340 660 0 0 {name=l349 lab=fast}
C {lab_pin.sym} 1380 630 0 1 {name=l350 lab=vcas}
C {lab_pin.sym} 1380 690 0 1 {name=l351 lab=cas_sink_top}
C {lab_pin.sym} 1380 660 0 1 {name=l352 lab=vss}
T {keeps the helper's leakage off
vcas, which sets the headroom} 1420 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 660 0 0 {name=MFS_CAS_SINK_C l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 860 660 0 0 {name=l353 lab=iref_fast}
C {lab_pin.sym} 900 630 0 1 {name=l354 lab=cas_sink_top}
C {lab_pin.sym} 900 690 0 1 {name=l355 lab=cas_sink_mid}
C {lab_pin.sym} 900 660 0 1 {name=l356 lab=vss}
T {four MCAS_SINK_C in W/L, at half
the length to spare iref} 940 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 660 0 0 {name=MFS_CAS_SINK l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1100 660 0 0 {name=l357 lab=iref_fast}
C {lab_pin.sym} 1140 630 0 1 {name=l358 lab=cas_sink_mid}
C {lab_pin.sym} 1140 690 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 1140 660 0 1 {name=l360 lab=vss}
T {four MCAS_SINK, 40 uA, so vcas
slews five times faster} 1180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 900 0 0 {name=MFS_GATE_JOIN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -180 900 0 0 {name=l361 lab=fast_n}
C {lab_pin.sym} -140 870 0 1 {name=l362 lab=pref}
C {lab_pin.sym} -140 930 0 1 {name=l363 lab=aux_gate}
C {lab_pin.sym} -140 900 0 1 {name=l364 lab=aux_gate}
T {own well, so it conducts
at ss, -40 C as well} -100 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 900 0 0 {name=MFS_GATE_OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 100 900 0 0 {name=l365 lab=fast}
C {lab_pin.sym} 140 870 0 1 {name=l366 lab=vdd}
C {lab_pin.sym} 140 930 0 1 {name=l367 lab=aux_gate}
C {lab_pin.sym} 140 900 0 1 {name=l368 lab=vdd}
T {minimum size} 180 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 900 0 0 {name=MFS_REF l=1u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.9p ad=30.4p ps=182.76u pd=172.16u}
C {lab_pin.sym} 340 900 0 0 {name=l369 lab=aux_gate}
C {lab_pin.sym} 380 870 0 1 {name=l370 lab=vdd}
C {lab_pin.sym} 380 930 0 1 {name=l371 lab=aux_mid}
C {lab_pin.sym} 380 900 0 1 {name=l372 lab=vdd}
T {two MP_REF beside the
reference diode} 420 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MFS_REF_C l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 580 900 0 0 {name=l373 lab=vcas}
C {lab_pin.sym} 620 870 0 1 {name=l374 lab=aux_mid}
C {lab_pin.sym} 620 930 0 1 {name=l375 lab=pref}
C {lab_pin.sym} 620 900 0 1 {name=l376 lab=vdd}
T {two MPC_REF} 660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 900 0 0 {name=MFS_LEG_CC l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 860 900 0 0 {name=l377 lab=vcasn}
C {lab_pin.sym} 900 870 0 1 {name=l378 lab=pref}
C {lab_pin.sym} 900 930 0 1 {name=l379 lab=aux_leg_top}
C {lab_pin.sym} 900 900 0 1 {name=l380 lab=vss}
T {on vcasn, so pref waits
for its cascodes} 940 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 900 0 0 {name=MFS_LEG_C l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.6p ad=7.6p ps=62.12u pd=41.52u}
C {lab_pin.sym} 1100 900 0 0 {name=l381 lab=iref_fast}
C {lab_pin.sym} 1140 870 0 1 {name=l382 lab=aux_leg_top}
C {lab_pin.sym} 1140 930 0 1 {name=l383 lab=aux_leg_mid}
C {lab_pin.sym} 1140 900 0 1 {name=l384 lab=vss}
T {two MLEG_C in W/L, at half
the length to spare iref} 1180 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 900 0 0 {name=MFS_LEG l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1340 900 0 0 {name=l385 lab=iref_fast}
C {lab_pin.sym} 1380 870 0 1 {name=l386 lab=aux_leg_mid}
C {lab_pin.sym} 1380 930 0 1 {name=l387 lab=vss}
C {lab_pin.sym} 1380 900 0 1 {name=l388 lab=vss}
T {two MLEG, 40 uA into pref} 1420 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 1140 0 0 {name=MFS_BYPASS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} -180 1140 0 0 {name=l389 lab=fast_n}
C {lab_pin.sym} -140 1110 0 1 {name=l390 lab=pref}
C {lab_pin.sym} -140 1170 0 1 {name=l391 lab=pgate}
C {lab_pin.sym} -140 1140 0 1 {name=l392 lab=pref}
T {shorts RFILT. Own well on pref,
so it conducts at ss, -40 C} -100 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1140 0 0 {name=MFS_BYPASS_DUMMY l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 100 1140 0 0 {name=l393 lab=fast}
C {lab_pin.sym} 140 1110 0 1 {name=l394 lab=pgate}
C {lab_pin.sym} 140 1170 0 1 {name=l395 lab=pgate}
C {lab_pin.sym} 140 1140 0 1 {name=l396 lab=pgate}
T {takes back the charge that MFS_BYPASS
leaves on pgate, most of which goes
to the larger node} 180 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1140 0 0 {name=MRDY_JOIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 1140 0 0 {name=l397 lab=fast_n}
C {lab_pin.sym} 380 1110 0 1 {name=l398 lab=pgate}
C {lab_pin.sym} 380 1170 0 1 {name=l399 lab=rep_gate}
C {lab_pin.sym} 380 1140 0 1 {name=l400 lab=rep_gate}
T {minimum size, own well} 420 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1140 0 0 {name=MRDY_OFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1140 0 0 {name=l401 lab=fast}
C {lab_pin.sym} 620 1110 0 1 {name=l402 lab=vdd}
C {lab_pin.sym} 620 1170 0 1 {name=l403 lab=rep_gate}
C {lab_pin.sym} 620 1140 0 1 {name=l404 lab=vdd}
T {minimum size} 660 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1140 0 0 {name=MRDY_P l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 860 1140 0 0 {name=l405 lab=rep_gate}
C {lab_pin.sym} 900 1110 0 1 {name=l406 lab=vdd}
C {lab_pin.sym} 900 1170 0 1 {name=l407 lab=ready_mid}
C {lab_pin.sym} 900 1140 0 1 {name=l408 lab=vdd}
T {half of MP_REF, 10 uA
at the final current} 940 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1140 0 0 {name=MRDY_PC l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 1100 1140 0 0 {name=l409 lab=vcas}
C {lab_pin.sym} 1140 1110 0 1 {name=l410 lab=ready_mid}
C {lab_pin.sym} 1140 1170 0 1 {name=l411 lab=ready_sense}
C {lab_pin.sym} 1140 1140 0 1 {name=l412 lab=vdd}
T {half of MPC_REF} 1180 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1380 0 0 {name=MRDY_NC l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=18.68u pd=18.68u}
C {lab_pin.sym} -180 1380 0 0 {name=l413 lab=iref_fast}
C {lab_pin.sym} -140 1350 0 1 {name=l414 lab=ready_sense}
C {lab_pin.sym} -140 1410 0 1 {name=l415 lab=ready_low}
C {lab_pin.sym} -140 1380 0 1 {name=l416 lab=vss}
T {MIREF_C's W/L at a quarter
of its area} -100 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1380 0 0 {name=MRDY_N l=2u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {lab_pin.sym} 100 1380 0 0 {name=l417 lab=iref_fast}
C {lab_pin.sym} 140 1350 0 1 {name=l418 lab=ready_low}
C {lab_pin.sym} 140 1410 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 140 1380 0 1 {name=l420 lab=vss}
T {0.45 of MIREF, 9 uA, so the
comparator trips at 90%} 180 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1380 0 0 {name=MRDY_KEEP_A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 1380 0 0 {name=l421 lab=ready_n}
C {lab_pin.sym} 380 1350 0 1 {name=l422 lab=vdd}
C {lab_pin.sym} 380 1410 0 1 {name=l423 lab=keep_mid}
C {lab_pin.sym} 380 1380 0 1 {name=l424 lab=vdd}
T {minimum size} 420 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1380 0 0 {name=MRDY_KEEP_B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1380 0 0 {name=l425 lab=bias_off}
C {lab_pin.sym} 620 1350 0 1 {name=l426 lab=keep_mid}
C {lab_pin.sym} 620 1410 0 1 {name=l427 lab=ready_sense}
C {lab_pin.sym} 620 1380 0 1 {name=l428 lab=vdd}
T {holds ready_sense high once
both comparator sides are off} 660 1350 0 0 0.2 0.2 {}
T {ready latch} -500 1560 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -120 1620 0 0 {name=XREADY_SET VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -160 1620 0 0 {name=l429 lab=ready_sense}
C {lab_pin.sym} -80 1620 0 1 {name=l430 lab=ready_set}
T {squares the comparator} -180 1660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 160 1620 0 0 {name=XLATCH_Q VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 100 1600 0 0 {name=l431 lab=bias_off}
C {lab_pin.sym} 100 1640 0 0 {name=l432 lab=ready_n}
C {lab_pin.sym} 220 1620 0 1 {name=l433 lab=ready}
T {bias_off resets and wins} 100 1660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 420 1620 0 0 {name=XLATCH_QN VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 1600 0 0 {name=l434 lab=ready_set}
C {lab_pin.sym} 360 1640 0 0 {name=l435 lab=ready}
C {lab_pin.sym} 480 1620 0 1 {name=l436 lab=ready_n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 680 1620 0 0 {name=XFAST VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 620 1600 0 0 {name=l437 lab=ready}
C {lab_pin.sym} 620 1640 0 0 {name=l438 lab=bias_off}
C {lab_pin.sym} 740 1620 0 1 {name=l439 lab=fast}
T {fast start} 620 1660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 1620 0 0 {name=XFAST_INV VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 1620 0 0 {name=l440 lab=fast}
C {lab_pin.sym} 960 1620 0 1 {name=l441 lab=fast_n}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1160 1620 0 0 {name=XREADY_OUT VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1120 1620 0 0 {name=l442 lab=ready}
C {lab_pin.sym} 1200 1620 0 1 {name=l443 lab=bias_ready}
T {drives the phase latch} 1100 1660 0 0 0.2 0.2 {}
