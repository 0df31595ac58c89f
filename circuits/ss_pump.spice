* Gated sampling charge pump: degenerated transconductor steered onto vctrl during the gate pulse
.subckt ss_pump vdd vss hold_p hold_n gate gateb ss_en vctrl nbias pbias

* enable
XMEP ss_enb ss_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMEN ss_enb ss_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMES tail ss_enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA at 10 mV

* transconductor, Gm set by the res_high_po degeneration so gm times the filter R holds over corners
XMT1 src_p pbias tail vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two pbias units, 20 uA
XMT2 src_n pbias tail vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two pbias units, 20 uA
XM1 dio_p hold_p src_p src_p sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well, 5 fF on the hold node
XM2 dio_n hold_n src_n src_n sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ own well, 5 fF on the hold node
XRD src_p src_n vss sky130_fd_pr__res_high_po w=1 l=135 $ 48 kohm, Gm about 34 uA/V

* mirrors, L=0.5 so they settle within the pulse delay
XMD1 dio_p dio_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA at 0.14 V overdrive
XMD2 dio_n dio_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 20 uA at 0.14 V overdrive
XMC pdio dio_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of the hold_p branch
XMPD pdio pdio vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 0.15 V overdrive

* output pair, saturated over vctrl 0.35 to 1.35 V
XMNO drain_n dio_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sinks the hold_n branch
XMPO drain_p pdio vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ sources the hold_p branch

* steering: onto vctrl during the gate, onto the buffered copy of vctrl otherwise
XSN1 drain_n gate vctrl vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 mV at 20 uA
XSN2 drain_n gateb dump vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1 drain_p gateb vctrl vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 mV at 20 uA
XSP2 drain_p gate dump vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off: mirrors shut so the steered current is zero
XMK1 dio_p ss_enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK2 dio_n ss_enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK3 pdio ss_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump buffer, NMOS and PMOS followers in parallel to cover vctrl 0.35 to 1.35 V
XBTN ntail nbias nen vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one nbias unit, 10 uA
XBEN nen ss_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN1 nmir vctrl ntail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 dump dump ntail vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2 dump nmir vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBTP ptail pbias pen vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one pbias unit, 10 uA
XBEP pen ss_enb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP3 pmir vctrl ptail vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP4 dump dump ptail vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN3 pmir pmir vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN4 dump pmir vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF holds dump through each steering edge

C1 vctrl vss 5f $ wire, 30 um
C2 gate vss 3f $ wire, 20 um
C3 gateb vss 3f $ wire, 20 um
.ends ss_pump
