* Tank peak detector: source followers onto a hold capacitor
.subckt peak_det vdd vss vco_p vco_n amp nbias

* followers, low-Vt so amp stays above the comparator's input floor
XM1 vdd vco_p amp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the tank sees mostly Cgd
XM2 vdd vco_n amp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM1

* discharge and hold
XM3 amp nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five nbias units, 50 uA
XCH amp vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, 10 mV droop a tank cycle
C1 vco_p vss 3f $ wire, 20 um
C2 vco_n vss 3f $ wire, 20 um
.ends peak_det
