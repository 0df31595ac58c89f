* Gate pulse generator with a starved delay line, ring mode for width calibration
.subckt pulse_gen vdd vss ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div

* static inverters for cal and pw3
XMCP calb cal vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN calb cal vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMWP pw3b pw3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN pw3b pw3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start delay, lets the hold and the pump mirrors settle before the gate opens: the held sides
* step about 0.3 V in common mode as the switches close, and the pump's mirrored half follows
* within about 0.5 ns, so a gate opened sooner delivered little charge and an offset
XMA1P start1 ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 fF on ref_clk
XMA1N start1 ref_clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCA1 start1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about 0.25 ns a stage
XMA2P start2 start1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2N start2 start1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCA2 start2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about 0.25 ns a stage
XMA3P ma3 start2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4P startb cal ma3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3N startb start2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4N startb cal vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ startb held low in ring mode

* line input: startb inverted in normal mode, the line output in ring mode
XMF1P mf1 lineb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2P ring_fb calb mf1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1N ring_fb lineb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMF2N ring_fb calb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1P mi1 startb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2P line_in ring_fb mi1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1N line_in startb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N line_in ring_fb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starving reference, 20 uA so the ramp is a constant-current one and the widths follow the capacitor ratios
XRREF vdd nref vss sky130_fd_pr__res_high_po w=1 l=150 $ 55 kohm
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
XCREF nref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against kickback from the line

* starved stage: slow fall of the line node sets the width, fast reset
XMSP line line_in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset within 50 ps
XMSN line line_in starve vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 50 mV at 170 uA
XMSA starve nref vss vss sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 50 uA, long codes
XMSB starve pw3b short vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMSC short nref vss vss sky130_fd_pr__nfet_01v8 W=7 L=1 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 70 uA more, pw3 low shortens the ramp about 2.4 times

* line capacitance, PMOS switches since the line ramps down from vdd: pw1 and pw0 add linearly,
* pw2 scales the whole set by 1.6
XMB0P pw0b pw0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB0N pw0b pw0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1P pw1b pw1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1N pw1b pw1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2P pw2b pw2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N pw2b pw2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCL0 line vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ 14 fF base, 22 fF with the node parasitics
XCL1 cap1 vss sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27 $ pw0, 0.17 of the base
XSL1 line pw0b cap1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL2 cap2 vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ pw1, 0.34 of the base
XSL2 line pw1b cap2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL3 cap3 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ pw2, 0.6 of the base
XSL3 line pw2b cap3 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL4 cap4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ pw2 and pw0, 0.6 of the pw0 step
XSL4 line pw2b sw4 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSL5 sw4 pw0b cap4 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL5 cap5 vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ pw2 and pw1, 0.6 of the pw1 step
XSL6 line pw2b sw5 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSL7 sw5 pw1b cap5 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* restoring inverters
XMR1P lineout line vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ trips near 1 V, early on the ramp
XMR1N lineout line vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2P lineb lineout vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2N lineb lineout vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate while startb is low and the line has not tripped, never in ring mode
XMG1P mg1 cal vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2P mg2 lineout mg1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG3P gatepre startb mg2 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ startb next to the output, it opens the pulse
XMG1N gatepre startb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG2N gatepre lineout vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG3N gatepre cal vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMG4P gateb gatepre vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch gates, about 10 fF
XMG4N gateb gatepre vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG5P gate gateb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one stage after gateb on both edges
XMG5N gate gateb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring clock into the divider, low outside ring mode
XMD1P ringn lineout vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2P ringn cal vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N ringn lineout md1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N md1 cal vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3P ring0 ringn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3N ring0 ringn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divide by 16: four TSPC toggle stages, each held low outside ring mode
XT1P1 t1a ring1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P2 t1x ring0 t1a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N1 t1x ring1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT1P3 t1y ring0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N2 t1y t1x t1b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N3 t1b ring0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P4 ring1 t1y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N4 ring1 ring0 t1c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N5 t1c t1y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1R ring1 calb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XT2P1 t2a ring2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P2 t2x ring1 t2a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N1 t2x ring2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2P3 t2y ring1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N2 t2y t2x t2b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N3 t2b ring1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P4 ring2 t2y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N4 ring2 ring1 t2c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N5 t2c t2y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2R ring2 calb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XT3P1 t3a ring3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P2 t3x ring2 t3a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N1 t3x ring3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT3P3 t3y ring2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N2 t3y t3x t3b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N3 t3b ring2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3P4 ring3 t3y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N4 ring3 ring2 t3c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3N5 t3c t3y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3R ring3 calb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

XT4P1 t4a ring4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4P2 t4x ring3 t4a vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N1 t4x ring4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4P3 t4y ring3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N2 t4y t4x t4b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N3 t4b ring3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4P4 ring4 t4y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N4 ring4 ring3 t4c vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4N5 t4c t4y vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4R ring4 calb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer to the logic
XMO1P ring4b ring4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO1N ring4b ring4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO2P ring_div ring4b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 um of wire to the logic
XMO2N ring_div ring4b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

C1 gate vss 3f $ wire, 20 um
C2 gateb vss 3f $ wire, 20 um
C3 ring_div vss 15f $ wire, 100 um
.ends pulse_gen
