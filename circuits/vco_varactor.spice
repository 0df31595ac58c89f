* pfet_01v8 varactor in three staggered-bias sections
.subckt vco_varactor vdd vss vco_p vco_n vctrl

* The nwell (body) sits on vctrl and every gate rests at its tap, with source and drain on
* vss so no channel can invert. Each section moves from accumulation to depletion as vctrl
* passes its tap, so the capacitance falls and the frequency rises with vctrl.

* tap ladder, 300 uA. The varactors rectify the tank swing into the taps, so a softer ladder
* lets the taps, and the frequency, drift for over 100 ns after start-up.
XRL4 vdd tap3 vss sky130_fd_pr__res_high_po w=1 l=3.05 $ 0.41 V
XRL3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1 l=4.2 $ 0.52 V
XRL2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=3.83 $ 0.49 V
XRL1 tap1 vss vss sky130_fd_pr__res_high_po w=1 l=2.67 $ 0.38 V
XCT3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the tap against 2f
XCT2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the tap against 2f
XCT1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the tap against 2f

* section 1, tap 0.35 V
XC1P vco_p g1p sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 3 x the varactor
XC1N vco_n g1n sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 3 x the varactor
XR1P tap1 g1p vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm, 30 times the gate reactance, short enough for the ramp
XR1N tap1 g1n vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm, 30 times the gate reactance, short enough for the ramp
XV1P vss g1p vss vctrl sky130_fd_pr__pfet_01v8 W=84 L=0.5 nf=14 ad=12.18 as=13.92 pd=88.06 ps=100.6 $ 340 fF accumulated
XV1N vss g1n vss vctrl sky130_fd_pr__pfet_01v8 W=84 L=0.5 nf=14 ad=12.18 as=13.92 pd=88.06 ps=100.6 $ 340 fF accumulated

* section 2, tap 0.85 V
XC2P vco_p g2p sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 $ 3 x the varactor
XC2N vco_n g2n sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 $ 3 x the varactor
XR2P tap2 g2p vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm, 30 times the gate reactance, short enough for the ramp
XR2N tap2 g2n vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm, 30 times the gate reactance, short enough for the ramp
XV2P vss g2p vss vctrl sky130_fd_pr__pfet_01v8 W=66 L=0.5 nf=11 ad=10.44 as=10.44 pd=75.48 ps=75.48 $ 260 fF accumulated, less than the outer sections where their slopes overlap
XV2N vss g2n vss vctrl sky130_fd_pr__pfet_01v8 W=66 L=0.5 nf=11 ad=10.44 as=10.44 pd=75.48 ps=75.48 $ 260 fF accumulated, less than the outer sections where their slopes overlap

* section 3, tap 1.4 V
XC3P vco_p g3p sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 3 x the varactor
XC3N vco_n g3n sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 3 x the varactor
XR3P tap3 g3p vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm, 30 times the gate reactance, short enough for the ramp
XR3N tap3 g3n vss sky130_fd_pr__res_high_po w=1 l=14 $ 5 kohm, 30 times the gate reactance, short enough for the ramp
XV3P vss g3p vss vctrl sky130_fd_pr__pfet_01v8 W=84 L=0.5 nf=14 ad=12.18 as=13.92 pd=88.06 ps=100.6 $ 340 fF accumulated
XV3N vss g3n vss vctrl sky130_fd_pr__pfet_01v8 W=84 L=0.5 nf=14 ad=12.18 as=13.92 pd=88.06 ps=100.6 $ 340 fF accumulated

* wires
C1 vctrl vss 10f $ wire, 60 um
.ends vco_varactor
