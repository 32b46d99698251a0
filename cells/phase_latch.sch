v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Phase latch} -100 -900 0 0 0.6 0.6 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=cmp_a}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=cmp_b}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -580 0 0 {name=p13 lab=pd}
C {ipin.sym} -400 -540 0 0 {name=p14 lab=bias_ready}
C {opin.sym} 1500 -700 0 0 {name=p4 lab=rst_a}
C {opin.sym} 1500 -660 0 0 {name=p5 lab=rst_a_b}
C {opin.sym} 1500 -620 0 0 {name=p6 lab=rst_b}
C {opin.sym} 1500 -580 0 0 {name=p7 lab=rst_b_b}
C {opin.sym} 1500 -540 0 0 {name=p8 lab=arm_a}
C {opin.sym} 1500 -500 0 0 {name=p9 lab=arm_b}
C {opin.sym} 1500 -460 0 0 {name=p10 lab=clk}
C {opin.sym} 1500 -420 0 0 {name=p15 lab=bias_off}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p12 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 -200 0 0 {name=xreset_in VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -220 0 0 {name=l1 lab=cmp_a}
C {lab_pin.sym} -60 -180 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 60 -200 0 0 {name=l3 lab=reset_n}
T {nand2_1: the comparator bench loads cmp_a with one nand2_1 input.
B is tied high so that this gate matches xset_in pin for pin.} -120 -290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 200 0 0 {name=xset_in VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l4 lab=cmp_b}
C {lab_pin.sym} -60 220 0 0 {name=l5 lab=run}
C {lab_pin.sym} 60 200 0 0 {name=l6 lab=set_n}
T {nand2_1: one nand2_1 input on cmp_b, as on cmp_a.
run low blocks the set, so the latch stays in phase B.} -120 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 -200 0 0 {name=xlatch_qb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -220 0 0 {name=l7 lab=q_held}
C {lab_pin.sym} 240 -180 0 0 {name=l8 lab=reset_n}
C {lab_pin.sym} 360 -200 0 0 {name=l9 lab=qb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 200 0 0 {name=xlatch_q VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 180 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 240 220 0 0 {name=l11 lab=set_n}
C {lab_pin.sym} 360 200 0 0 {name=l12 lab=q}
T {nand2_2 pair: each output carries a nand2_2 input of the other
half, a pre-driver, the arm gate and the clk buffer (about 16 fF).
nand2_1 here gave a release 10 ps slower. Feedback enters
pin A, next to the output, so the second gate of a flip
switches through the faster input.} 180 -330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 -500 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -520 0 0 {name=l43 lab=q}
C {lab_pin.sym} -60 -480 0 0 {name=l44 lab=force_n}
C {lab_pin.sym} 60 -500 0 0 {name=l45 lab=q_held_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 160 -500 0 0 {name=xhold_inv VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 120 -500 0 0 {name=l46 lab=q_held_n}
C {lab_pin.sym} 200 -500 0 0 {name=l47 lab=q_held}
T {Forced reset: force_n low breaks the q feedback, so qb rises
and the latch falls to phase B. The gates sit in the set
feedback alone, off both release paths and the clk path.
nand2_2 gives q the load of the latch input it replaces.} -120 -620 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 -500 0 0 {name=xgate_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -520 0 0 {name=l37 lab=reset_n}
C {lab_pin.sym} 240 -480 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 360 -500 0 0 {name=l39 lab=reset_gate}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 500 0 0 {name=xgate_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 480 0 0 {name=l40 lab=set_n}
C {lab_pin.sym} 240 520 0 0 {name=l41 lab=run}
C {lab_pin.sym} 360 500 0 0 {name=l42 lab=set_gate}
T {and2_1: set_gate is low while b sets the latch or run is low.
xgate_a has B tied high to match. Smallest cell, because
it only moves the reset edge, which has slack.} 180 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 600 -400 0 0 {name=xpre_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -420 0 0 {name=l13 lab=q}
C {lab_pin.sym} 540 -380 0 0 {name=l14 lab=reset_gate}
C {lab_pin.sym} 660 -400 0 0 {name=l16 lab=rst_a_pre}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 600 400 0 0 {name=xpre_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 380 0 0 {name=l17 lab=qb}
C {lab_pin.sym} 540 420 0 0 {name=l18 lab=set_gate}
C {lab_pin.sym} 660 400 0 0 {name=l20 lab=rst_b_pre}
T {nand2_2 copies of the latch gates: rst_a_pre equals qb, and
rst_b_pre equals q or not run (run ORed with q). The copies keep
the driver off q and qb and release a capacitor one gate after
the first latch output moves. Both stay high while both
comparators assert. nand2_2 drives the buf_8 input (8.6 fF)
with a sharp edge (nand2_1 was 28 ps slower). nand3_1 with
en as third input gave a release 73 ps slower.} 480 -600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 -400 0 0 {name=xdrive_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -400 0 0 {name=l21 lab=rst_a_pre}
C {lab_pin.sym} 940 -400 0 0 {name=l22 lab=rst_a}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 400 0 0 {name=xdrive_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 400 0 0 {name=l23 lab=rst_b_pre}
C {lab_pin.sym} 940 400 0 0 {name=l24 lab=rst_b}
T {buf_8: reset switch gate (about 60 fF) plus the inv_4,
fan-out near 3 in each of its two stages.} 820 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 -400 0 0 {name=xdummy_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -400 0 0 {name=l25 lab=rst_a}
C {lab_pin.sym} 1240 -400 0 0 {name=l26 lab=rst_a_b}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 400 0 0 {name=xdummy_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 400 0 0 {name=l27 lab=rst_b}
C {lab_pin.sym} 1240 400 0 0 {name=l28 lab=rst_b_b}
T {inv_4: half-size dummy gate (about 30 fF). Taken from rst so
that the dummy turns on just after the switch has turned off.} 1100 -480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 -150 0 0 {name=xarm_a VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -170 0 0 {name=l29 lab=q}
C {lab_pin.sym} 840 -130 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 960 -150 0 0 {name=l30 lab=arm_a}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 150 0 0 {name=xarm_b VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 130 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 840 170 0 0 {name=l49 lab=bias_on}
C {lab_pin.sym} 960 150 0 0 {name=l32 lab=arm_b}
T {and2_1: comparator arm input, a few fF and off the loop path.
Taken from q and qb, so a comparator is disarmed only after
the latch has flipped. arm_b waits for bias_on, because an
armed comparator with no bias leaves cmp_b undefined.
xarm_a has B tied high so that q and qb see equal loads.} 820 -110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 -700 0 0 {name=xclk VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -700 0 0 {name=l33 lab=q}
C {lab_pin.sym} 940 -700 0 0 {name=l34 lab=clk}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 700 0 0 {name=xclk_balance VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 700 0 0 {name=l35 lab=qb}
C {lab_pin.sym} 940 700 0 0 {name=l36 lab=clk_balance}
T {buf_1: clk drives the buf_8 input of the clock tree (8.6 fF).
Smallest buffer, to keep the load on q light. xclk_balance gives qb the same load as q,
so both halves of the period see equal gate delays.} 820 -800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -1100 0 0 {name=xpd_n VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 -1100 0 0 {name=l50 lab=pd}
C {lab_pin.sym} -260 -1100 0 0 {name=l51 lab=pd_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 -1100 0 0 {name=xbias_on VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -1120 0 0 {name=l52 lab=pd_n}
C {lab_pin.sym} -60 -1080 0 0 {name=l53 lab=bias_ready}
C {lab_pin.sym} 60 -1100 0 0 {name=l54 lab=bias_on}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 -1100 0 0 {name=xrun VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 -1120 0 0 {name=l55 lab=en}
C {lab_pin.sym} 240 -1080 0 0 {name=l56 lab=bias_on}
C {lab_pin.sym} 360 -1100 0 0 {name=l57 lab=run}
T {Running condition
run takes the place of en, so pd too acts only in phase B.} -340 -1200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 -1100 0 0 {name=xbias_off VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 -1120 0 0 {name=l58 lab=arm_a}
C {lab_pin.sym} 540 -1080 0 0 {name=l59 lab=pd_n}
C {lab_pin.sym} 660 -1100 0 0 {name=l60 lab=bias_off}
T {nor2_1: bias_off is pd in phase B. It waits for arm_a to fall,
so the bias stays on until comparator a is disarmed.} 480 -1200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 -1400 0 0 {name=xtimer_drive VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -340 -1400 0 0 {name=l61 lab=pd_n}
C {lab_pin.sym} -260 -1400 0 0 {name=l62 lab=timer_drive}
C {sg13g2_pr/rppd.sym} -100 -1400 0 0 {name=RTIMER w=0.5e-6 l=100e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -1430 0 0 {name=l63 lab=timer_drive}
C {lab_pin.sym} -100 -1370 0 0 {name=l64 lab=timer}
T {rppd, about 52 kohm. From the slow cold to the fast hot
corner rppd moves 1.2 times and rhigh 2.3 times, which is
more than the 20 to 45 ns timeout window allows.} -220 -1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1400 0 0 {name=MTIMER_CAP l=2u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.95p ad=5.7p ps=47.12u pd=31.52u}
C {lab_pin.sym} 80 -1400 0 0 {name=l65 lab=timer}
C {lab_pin.sym} 120 -1430 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 120 -1400 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 -1370 0 1 {name=l68 lab=vdd}
T {MOS capacitor to vdd, about 0.8 pF while inverted. PMOS
because its gate leaks far less than an NMOS, and its Vgs
is zero in power-down.} 160 -1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1400 0 0 {name=MTIMER_CLEAR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 380 -1400 0 0 {name=l69 lab=pd_n}
C {lab_pin.sym} 420 -1430 0 1 {name=l70 lab=timer}
C {lab_pin.sym} 420 -1370 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 -1400 0 1 {name=l72 lab=vss}
T {Clears timer within about 2 ns of pd falling, so a
short pd pulse leaves no charge behind.} 460 -1480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 -1400 0 0 {name=xforce VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -1420 0 0 {name=l73 lab=timer}
C {lab_pin.sym} 740 -1380 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 860 -1400 0 0 {name=l75 lab=force_n}
T {nand2_1: force_n falls once timer passes its threshold
and rises straight from pd, whatever charge timer holds.} 700 -1480 0 0 0.2 0.2 {}
