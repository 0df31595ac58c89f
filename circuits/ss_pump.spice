* Gated sampling charge pump: degenerated PMOS pair folded into NMOS sinks, the output steered between vctrl and a dump that follows it
.subckt ss_pump vdd vss hold_p hold_n gate gateb ss_en vctrl nbias pbias

* tails on their own line; long, because a tail mismatch reaches the output whole
XTB1 ptb ptb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ half a tail at half its current
XTB2 ptb nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one nbias unit, 10 uA
XMT1 src_p ptb vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA at 0.3 V overdrive
XMT2 src_n ptb vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA at 0.3 V overdrive

* input pair, DC Gm = 2/(R + 2/gm) with R 49 kohm against 2/gm of about 21 kohm
* Within the gate pulse the gain follows R only weakly (failure note on the pump's degeneration).
* Its drains sit on the folding nodes at 0.15 to 0.22 V, so it stays saturated with a gate near ground.
XM1 f_p hold_p src_p src_p sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small gate on the hold node; lvt keeps the tail saturated at a 0.75 V hold
XM2 f_n hold_n src_n src_n sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small gate on the hold node; lvt keeps the tail saturated at a 0.75 V hold
XRD src_p src_n vss sky130_fd_pr__res_high_po w=2 l=300 $ 50 kohm; same width as the filter R so Gm times R tracks it

* folding sinks, long and wide because their mismatch reaches the output whole
XSB1 vsn vsn vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a quarter of a sink at a quarter of its current
XSB2 vsn ptb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of XTB1, so the folded current is a ratio of matched devices
XS1 f_p vsn vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 uA at about 0.15 V overdrive
XS2 f_n vsn vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 uA at about 0.15 V overdrive

* cascode bias lines: a half-size copy of each cascode device over a triode device, which sets the
* folding nodes and the PMOS mirror 0.15 to 0.25 V from their rails at every corner
XBN1 vbn vbn nbm vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ half of XNC1 at half its current
XBN2 nbm vbn vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=1.5 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ triode, 0.15 to 0.22 V at 10 uA, so XNC1 stays saturated at vctrl 0.35 V
XBN3 vbn pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one pbias unit, 10 uA
XBP1 vbp vbp pbm vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half of XPA4 at half its current
XBP2 pbm vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ triode, about 0.2 V at 10 uA
XBP3 vbp nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one nbias unit, 10 uA

* folding cascodes, 20 uA each at zero input; the hold_p side sinks from the output directly
XNC1 out vbn f_p vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low overdrive, saturated down to vctrl 0.35 V
XNC2 pd vbn f_n vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of XNC1

* hold_n side turned around through a wide-swing PMOS mirror onto the output
XPA4 pd vbp c_4 vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ twice XBP1 at twice its current
XPB4 c_4 pd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ short for speed, the one mirror in the signal path
XPB5 c_5 pd vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of XPB4
XPA5 out vbp c_5 vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ saturated up to vctrl 1.35 V at 1.71 V

* steering pulse, gated by ss_en; steer_b lags steer by one stage on both edges, so the two
* transmission gates overlap and never leave the output node open
XEP ss_enb ss_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XEN ss_enb ss_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XSP1 sp1 gateb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR of gateb and ss_enb, sized for the drawn steer line (about 15 fF)
XSP2 steer ss_enb sp1 vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN1 steer gateb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 steer ss_enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP3 steer_b gate vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND of gate and ss_en, sized for the drawn steer_b line
XSP4 steer_b ss_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3 steer_b gate sn3 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4 sn3 ss_en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gates; the pump's current through them moves the output node away from vctrl,
* and that offset comes onto vctrl as charge at each steering edge
XTN1 out steer vctrl vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the smallest, a third of its drop
XTP1 out steer_b vctrl vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ smallest, because above vctrl 1 V it carries the current and its channel charge would dominate
XTN2 out steer_b dump vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XTP2 out steer dump vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dump follower, NMOS-input and PMOS-input unity-gain stages in parallel over vctrl 0.35 to 1.35 V;
* long devices, because the follower's error reaches the output node as charge at each steering edge
XDTN ntail nbias vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 nf=3 ad=0.87 as=1.16 pd=6.58 ps=8.76 $ three nbias units, 30 uA
XDN1 nmir vctrl ntail vss sky130_fd_pr__nfet_01v8 W=8 L=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 0.1 V overdrive
XDN2 dump dump ntail vss sky130_fd_pr__nfet_01v8 W=8 L=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XDP1 nmir nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt keeps XDN1 saturated at vctrl 1.35 V
XDP2 dump nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDTP ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=1 nf=3 ad=2.175 as=2.9 pd=15.58 ps=20.77 $ three pbias units, 30 uA
XDP3 pmir vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ lvt keeps the tail alive up to 1 V
XDP4 dump dump ptail vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDN3 pmir pmir vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low Vgs keeps XDP3 saturated at vctrl 0.35 V
XDN4 dump pmir vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF holds dump through each steering edge

* wire loads come from the extraction of the drawn cell (layout/sampler.py)
.ends ss_pump
