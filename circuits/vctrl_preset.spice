* vctrl preset to 0.85 V
.subckt vctrl_preset vdd vss preset vctrl

* preset inverter
XMIP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN presetb preset vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divider, powered only while preset is high
XMH top presetb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.4 kohm, taken off the top resistor
XRT top tap vss sky130_fd_pr__res_high_po w=2 l=55 $ 9.1 kohm
XRB tap vss vss sky130_fd_pr__res_high_po w=2 l=51.2 $ 8.5 kohm, 0.85 V at 0.1 mA

* switch to vctrl
XMSN vctrl preset tap vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.4 kohm at 0.85 V, L=0.5 for leakage when off
XMSP vctrl presetb tap vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ helps while vctrl is high
C1 tap vss 5f $ wire, 30 um
C2 vctrl vss 15f $ wire, 100 um
.ends vctrl_preset
