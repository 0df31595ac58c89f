* Tank amplitude detector: peak followers over a common-mode replica, as a current into a resistor to ground
.subckt peak_det vdd vss vco_p vco_n amp nbias

* tank common mode
XRCP vco_p cm vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 50 kohm a side, 0.1 mS across a tank of 240 ohm
XRCN vco_n cm vss sky130_fd_pr__res_high_po w=0.35 l=55 $ same as XRCP

* peak followers onto the hold node
XM1 dp vco_p peak vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, the tank sees mostly Cgd
XM2 dp vco_n peak vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM1
XMB peak nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bleed, a quarter nbias unit
XCH peak vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, 7 mV droop a half cycle, settles within 30 ns

* common-mode replica
* The replica is as wide as one follower, so its source sits about 0.2 V above ground at the ss
* common mode of 0.75 V and its sinks stay saturated. A narrower replica matched the followers'
* peak current density better but moved the output 90 mV per 100 mV of common mode at ss.
XMR vdd cm replica vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM1
XMRB1 replica nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the bleed
XMRB2 replica nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the bleed

* swing current from the hold node into the replica
XR1 peak replica vss sky130_fd_pr__res_high_po w=0.35 l=240 $ 220 kohm, about 2 uA at lock

* follower current, twice, less twice the bleed, into R2
XMD dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vsg keeps the followers saturated
XMM1 amp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMD
XMM2 amp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMD
XMOB1 amp nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the bleed
XMOB2 amp nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the bleed
XR2 amp vss vss sky130_fd_pr__res_high_po w=0.35 l=230 $ 210 kohm, lock amplitude near the ladder's middle

* wires
C1 vco_p vss 3f $ 20 um
C2 vco_n vss 3f $ 20 um
C3 cm vss 2f $ 10 um
C4 peak vss 3f $ 20 um
C5 replica vss 3f $ 20 um
C6 dp vss 3f $ 20 um
C7 amp vss 4f $ 25 um
.ends peak_det
