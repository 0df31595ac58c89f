* Helper charge pump, 200 uA each way
.subckt fll_pump vdd vss up upb dn dnb fll_en vctrl nbias pbias

* enable inverter
XMEP enb fll_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb fll_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* local bias, 20 uA a branch
* Own diodes keep the switching kickback off the shared nbias and pbias lines. They stay on
* while fll_en is low, because the source gates take about 50 ns to settle from cold.
XMR1 plocal nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two nbias units
XMR3 plocal plocal pdum vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ up-source diode
XMR5 pdum vss vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the drop of XMU0
XMR4 nlocal pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two pbias units
XMR6 nlocal nlocal ndum vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ down-source diode
XMR2 ndum vdd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the drop of XMD0
XCP vdd plocal sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against switching kickback
XCN nlocal vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against switching kickback

* up and down sources, steered between vctrl and the park node
* Steering keeps the big L=1 sources on, so their channel charge never lands on vctrl.
XMU0 usup enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch, same drop as XMR5
XMU1 usrc plocal usup vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=21 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10.5 x local diode, 200 uA
XMU2 vctrl upb usrc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 mV at 200 uA
XMU3 park up usrc vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMU2
XMD0 dsup fll_en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, same drop as XMR2
XMD1 dsrc nlocal dsup vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 x local diode, 200 uA
XMD2 vctrl dn dsrc vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 mV at 200 uA
XMD3 park dnb dsrc vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMD2

* park node near mid-range vctrl
* Both idle currents meet here and cancel, so the divider only absorbs their mismatch.
XRP1 vdd park vss sky130_fd_pr__res_high_po w=1 l=30 $ 20 kohm
XRP2 park vss vss sky130_fd_pr__res_high_po w=1 l=25.5 $ 17 kohm, 0.85 V
C1 usrc vss 3f $ wire, 20 um
C2 dsrc vss 3f $ wire, 20 um
C3 vctrl vss 8f $ wire, 50 um
.ends fll_pump
