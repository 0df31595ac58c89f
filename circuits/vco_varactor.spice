* pfet_01v8 varactor in three staggered-bias sections
.subckt vco_varactor vdd vss vco_p vco_n vctrl

* The nwell (body) sits on vctrl and every gate rests at its tap, with source and drain on
* vss so no channel can invert. Each section moves from accumulation to depletion as vctrl
* passes its tap, so the capacitance falls and the frequency rises with vctrl.

* tap ladder, 18 uA
XRL4 vdd tap3 vss sky130_fd_pr__res_high_po w=1 l=84 $ 0.55 V
XRL3 tap3 tap2 vss sky130_fd_pr__res_high_po w=1 l=61 $ 0.4 V
XRL2 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=61 $ 0.4 V
XRL1 tap1 vss vss sky130_fd_pr__res_high_po w=1 l=69 $ 0.45 V
XCT3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the tap against 2f
XCT2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the tap against 2f
XCT1 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds the tap against 2f

* section 1, tap 0.45 V
XC1P vco_p g1p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 3 x the varactor
XC1N vco_n g1n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 3 x the varactor
XR1P tap1 g1p vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm, far above the gate reactance
XR1N tap1 g1n vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm, far above the gate reactance
XV1P vss g1p vss vctrl sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 400 fF accumulated
XV1N vss g1n vss vctrl sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 400 fF accumulated

* section 2, tap 0.85 V
XC2P vco_p g2p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 3 x the varactor
XC2N vco_n g2n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 3 x the varactor
XR2P tap2 g2p vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm, far above the gate reactance
XR2N tap2 g2n vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm, far above the gate reactance
XV2P vss g2p vss vctrl sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 400 fF accumulated
XV2N vss g2n vss vctrl sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 400 fF accumulated

* section 3, tap 1.25 V
XC3P vco_p g3p sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 3 x the varactor
XC3N vco_n g3n sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 3 x the varactor
XR3P tap3 g3p vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm, far above the gate reactance
XR3N tap3 g3n vss sky130_fd_pr__res_high_po w=0.5 l=30 $ 20 kohm, far above the gate reactance
XV3P vss g3p vss vctrl sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 400 fF accumulated
XV3N vss g3n vss vctrl sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ 400 fF accumulated

* wires
C1 vctrl vss 10f $ wire, 60 um
.ends vco_varactor
