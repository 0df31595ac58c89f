* 4-bit binary switched-capacitor bank
.subckt vco_bank vdd vss vco_p vco_n band0 band1 band2 band3

* An off switch has its drain and source held at half the supply by the two bias resistors,
* so the tank swing neither forward-biases a junction nor puts more than the supply across
* the gate oxide. An on switch has them pulled to vss.

* fixed part of the tank
XCF vco_p vco_n sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.61 pF, equal range margin at ss and ff

* bit 0, 40 MHz step
XC0P vco_p a0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ 110 fF unit
XC0N vco_n b0 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ 110 fF unit
XS0 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ branch Q about 25
XR0A a0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR0AG a0 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XR0B b0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR0BG b0 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XI0P bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XI0N bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* bit 1
XC1P vco_p a1 sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 2 units
XC1N vco_n b1 sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ 2 units
XS1 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 2 units
XR1A a1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR1AG a1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XR1B b1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR1BG b1 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XI1P bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XI1N bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* bit 2
XC2P vco_p a2 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 4 units
XC2N vco_n b2 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ 4 units
XS2 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 4 units
XR2A a2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR2AG a2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XR2B b2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR2BG b2 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XI2P bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XI2N bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* bit 3
XC3P vco_p a3 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6 $ 8 units
XC3N vco_n b3 sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6 $ 8 units
XS3 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 8 units
XR3A a3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR3AG a3 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XR3B b3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, far above the off-node reactance
XR3BG b3 vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ with the one above, half the supply when off
XI3P bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XI3N bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

* wires
C1 vco_p vss 20f $ wire, 130 um along the bank
C2 vco_n vss 20f $ wire, 130 um along the bank
.ends vco_bank
