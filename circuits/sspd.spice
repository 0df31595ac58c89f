* Sub-sampling phase detector: track on samp high, hold from its falling edge
.subckt sspd vdd vss vco_p vco_n samp sampb hold_p hold_n

* The switch gates are boosted to 1.17 to 1.26 vdd while tracking, so narrower switches track
* with less resistance. Each booster precharges its capacitor to vdd while its switches hold,
* then the buffered samp edge lifts the bottom plate and the top shares its charge with the
* switch gates. As the buffered edge falls it empties the gates through XNF, 50 to 100 mV/ps
* through the threshold from ss to ff. Devices whose gate oxide would see more than vdd are
* thick-oxide, and their n-well follows the higher of vdd and the capacitor top. The switches
* see at most 1.89 V from gate to tank side, and XNF keeps its gate at vdd. The switches'
* pedestal pulls both held sides down about 0.4 V, and the lift devices, driven just after the
* gates fall, bring them back up.

* main switches, drain on the hold side
XM1 hold_p boost vco_p vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 70 ohm at ss, 2.9 ps of tracking lag on about 40 fF
XM2 hold_n boost vco_n vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 70 ohm at ss, 2.9 ps of tracking lag on about 40 fF

* main booster
XCB boost_top sampd sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ 110 fF against about 70 fF of gates, junctions and drawn wiring
XPP boost_top sampd vdd boost_well sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ precharge within 1 ns
XPS boost sampb boost_top boost_well sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ shares the charge within 200 ps
XPW1 boost_well boost_top vdd boost_well sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ well to vdd while the top is low
XPW2 boost_well vdd boost_top boost_well sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ well to the top while it is boosted
XNF boost vdd sampd vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ off while sampd is high, empties the gates into it as it falls

* local buffer, so the booster and the falling gates load samp with one inverter
XIP1 samp_n samp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ fast rise into the driver
XIN1 samp_n samp vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XIP2 sampd samp_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ track start, not timed
XIN2 sampd samp_n vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=33.16 ps=41.45 $ sinks the capacitor and the gates within 20 ps

XIP3 lift sampd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lift drive, just after the gates fall
XIN3 lift sampd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold: switch channel, overlap and junction about 26 fF, pump and comparator inputs 8, lift 2, and
* about 9 fF of drawn wiring (layout/sampler.py), which the benches take from the extraction
XL1 hold_p lift hold_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the hold against the switch's pedestal once the switch is open, 2 fF while tracking
XL2 hold_n lift hold_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the hold against the switch's pedestal once the switch is open, 2 fF while tracking

* dummy sampler and its booster, tracking while the main one holds so the tank load stays constant
XM3 dummy_p dboost vco_p vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copy of the main switch
XM4 dummy_n dboost vco_n vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copy of the main switch
XC3 dummy_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF for the pump and comparator inputs
XC4 dummy_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF for the pump and comparator inputs
XDCB dboost_top sampbd sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ copy of the main booster
XDPP dboost_top sampbd vdd dboost_well sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDPS dboost samp dboost_top dboost_well sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XDPW1 dboost_well dboost_top vdd dboost_well sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPW2 dboost_well vdd dboost_top dboost_well sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNF dboost vdd sampbd vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDIP1 sampb_n sampb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XDIN1 sampb_n sampb vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDIP2 sampbd sampb_n vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDIN2 sampbd sampb_n vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=33.16 ps=41.45

XDIP3 dlift sampbd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDIN3 dlift sampbd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL1 dummy_p dlift dummy_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL2 dummy_n dlift dummy_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sspd
