* Clocked comparator of amp or vctrl against a 4-bit ladder threshold
.subckt level_comp vdd vss amp vctrl sel thr0 thr1 thr2 thr3 clk amp_hi

* control inverters
XMPS selb sel vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic only
XMNS selb sel vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic only
XMPT0 thr0b thr0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic only
XMNT0 thr0b thr0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic only
XMPT1 thr1b thr1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic only
XMNT1 thr1b thr1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic only
XMPT2 thr2b thr2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic only
XMNT2 thr2b thr2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic only
XMPT3 thr3b thr3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic only
XMNT3 thr3b thr3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic only

* input select
XMNIA amp selb vin vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sel = 0
XMPIA amp sel vin vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sel = 0
XMNIV vctrl sel vin vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sel = 1, only gate and junction load on vctrl
XMPIV vctrl selb vin vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sel = 1, only gate and junction load on vctrl

* threshold ladder, 0.35 to 1.4 V in 70 mV steps at 1.8 V
* The ends are 5 and 5.7 units long, so the taps sit at 5 + k of 25.7 units.
XRB vss tap0 vss sky130_fd_pr__res_high_po w=1 l=40 $ 5 units below tap 0
XR1 tap0 tap1 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR5 tap4 tap5 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR6 tap5 tap6 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR11 tap10 tap11 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR12 tap11 tap12 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR13 tap12 tap13 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR14 tap13 tap14 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XR15 tap14 tap15 vss sky130_fd_pr__res_high_po w=1 l=8 $ one unit, 70 mV
XRT tap15 vdd vss sky130_fd_pr__res_high_po w=1 l=45.712 $ 5.7 units above tap 15

* 16:1 tap tree, thr0 at the taps
XMNB0L0 tap0 thr0b m0_0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L0 tap0 thr0 m0_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H0 tap1 thr0 m0_0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H0 tap1 thr0b m0_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB0L1 tap2 thr0b m0_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L1 tap2 thr0 m0_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H1 tap3 thr0 m0_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H1 tap3 thr0b m0_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB0L2 tap4 thr0b m0_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L2 tap4 thr0 m0_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H2 tap5 thr0 m0_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H2 tap5 thr0b m0_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB0L3 tap6 thr0b m0_3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L3 tap6 thr0 m0_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H3 tap7 thr0 m0_3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H3 tap7 thr0b m0_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB0L4 tap8 thr0b m0_4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L4 tap8 thr0 m0_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H4 tap9 thr0 m0_4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H4 tap9 thr0b m0_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB0L5 tap10 thr0b m0_5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L5 tap10 thr0 m0_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H5 tap11 thr0 m0_5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H5 tap11 thr0b m0_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB0L6 tap12 thr0b m0_6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L6 tap12 thr0 m0_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H6 tap13 thr0 m0_6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H6 tap13 thr0b m0_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB0L7 tap14 thr0b m0_7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMPB0L7 tap14 thr0 m0_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 0
XMNB0H7 tap15 thr0 m0_7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMPB0H7 tap15 thr0b m0_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr0 = 1
XMNB1L0 m0_0 thr1b m1_0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMPB1L0 m0_0 thr1 m1_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMNB1H0 m0_1 thr1 m1_0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMPB1H0 m0_1 thr1b m1_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMNB1L1 m0_2 thr1b m1_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMPB1L1 m0_2 thr1 m1_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMNB1H1 m0_3 thr1 m1_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMPB1H1 m0_3 thr1b m1_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMNB1L2 m0_4 thr1b m1_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMPB1L2 m0_4 thr1 m1_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMNB1H2 m0_5 thr1 m1_2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMPB1H2 m0_5 thr1b m1_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMNB1L3 m0_6 thr1b m1_3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMPB1L3 m0_6 thr1 m1_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 0
XMNB1H3 m0_7 thr1 m1_3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMPB1H3 m0_7 thr1b m1_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr1 = 1
XMNB2L0 m1_0 thr2b m2_0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 0
XMPB2L0 m1_0 thr2 m2_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 0
XMNB2H0 m1_1 thr2 m2_0 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 1
XMPB2H0 m1_1 thr2b m2_0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 1
XMNB2L1 m1_2 thr2b m2_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 0
XMPB2L1 m1_2 thr2 m2_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 0
XMNB2H1 m1_3 thr2 m2_1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 1
XMPB2H1 m1_3 thr2b m2_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr2 = 1
XMNB3L0 m2_0 thr3b vth vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 0
XMPB3L0 m2_0 thr3 vth vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 0
XMNB3H0 m2_1 thr3 vth vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 1
XMPB3H0 m2_1 thr3b vth vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 1

* input sample and hold
* Both inputs are held on matched nodes while the latches fire. Without the hold, the tail's kick
* recovered fast on vin and slowly on the ladder's vth, which gave 37 mV of offset at ff.
XMNSI vin clkb vin_s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks while clk is low
XMPSI vin clk vin_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tracks while clk is low
XMNST vth clkb vth_s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the vin switch
XMPST vth clk vth_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the vin switch

* tail clocks, two and three inversions after clk, so the tails fire after the hold
XMPKD clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the nfet tail and the next inverter
XMNKD clkd clkb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nfet tail and the next inverter
XMPKE clkdb clkd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the W=8 pfet tail
XMNKE clkdb clkd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the W=8 pfet tail

* StrongARM latches, both evaluate while clk is high
* The nfet-input latch decides thresholds from tap 8 up and the pfet-input latch those below,
* so vin from 0.35 to 1.4 V always meets a pair with headroom.
XMPK clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock inverter
XMNK clkb clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock inverter
XMNTL tail clkd vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
XMNI1 dip vin_s tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, L=0.3 for offset
XMNI2 din vth_s tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, L=0.3 for offset
XMNL1 outn outp dip vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
XMNL2 outp outn din vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
XMPL1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
XMPL2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch
XMPRoutp outp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is low
XMPRoutn outn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is low
XMPRdip dip clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is low
XMPRdin din clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset while clk is low
XMPTL ptail clkdb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail switch, pfet twice the nfet
XMPI1 pdp vin_s ptail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, shortest lvt pfet
XMPI2 pdn vth_s ptail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, shortest lvt pfet
XMPM1 poutn poutp pdp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch
XMPM2 poutp poutn pdn vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch
XMNM1 poutn poutp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMNM2 poutp poutn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMNRpoutp poutp clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
XMNRpoutn poutn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
XMNRpdp pdp clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
XMNRpdn pdn clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset while clk is low
XMPPA sn poutp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls when vin wins, like outn
XMNPA sn poutp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ falls when vin wins, like outn
XMPPB sp poutn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falls when vth wins, like outp
XMNPB sp poutn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ falls when vth wins, like outp

* latch select by thr3
XMNXA outn thr3 setb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 1
XMPXA outn thr3b setb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 1
XMNXB sn thr3b setb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 0
XMPXB sn thr3 setb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 0
XMNXC outp thr3 rstb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 1
XMPXC outp thr3b rstb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 1
XMNXD sp thr3b rstb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 0
XMPXD sp thr3 rstb vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thr3 = 0

* output latch, holds through the reset phase
XMPQ1a q setb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set when vin wins
XMPQ1b q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set when vin wins
XMNQ1a q setb q_s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set when vin wins
XMNQ1b q_s qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set when vin wins
XMPQ2a qb rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset when vth wins
XMPQ2b qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset when vth wins
XMNQ2a qb rstb qb_s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset when vth wins
XMNQ2b qb_s q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset when vth wins
XMPO amp_hi qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output buffer
XMNO amp_hi qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output buffer
C1 vin vss 4f $ wire, 25 um
C2 vth vss 4f $ wire, 25 um
C3 vin_s vss 2f $ wire, 10 um
C4 vth_s vss 2f $ wire, 10 um
.ends level_comp
