* Ripple of three static toggle flip-flops, 800 MHz down to div16 and div
.subckt div_static8 vdd vss clk div16 div

* flop 1, toggles on the rising edge of clk
XMPC1 cb1 clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted clock
XMNC1 cb1 clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverted clock
XMPM1 s1 clk m1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master gate, open while the clock is low
XMNM1 s1 cb1 m1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master gate
XMP11 mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master inverter
XMN11 mb1 m1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master inverter
XMP21 mf1 mb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMN21 mf1 mb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPK1 mf1 cb1 m1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed while the clock is high
XMNK1 mf1 clk m1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
XMPS1 mb1 cb1 s1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate, open while the clock is high
XMNS1 mb1 clk s1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave gate
XMP31 q1 s1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next clock input
XMN31 q1 s1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next clock input
XMP41 sf1 q1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMN41 sf1 q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPL1 sf1 clk s1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed while the clock is low
XMNL1 sf1 cb1 s1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate

* flop 2, toggles on the rising edge of q1
XMPC2 cb2 q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted clock
XMNC2 cb2 q1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverted clock
XMPM2 s2 q1 m2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master gate, open while the clock is low
XMNM2 s2 cb2 m2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master gate
XMP12 mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master inverter
XMN12 mb2 m2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master inverter
XMP22 mf2 mb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMN22 mf2 mb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPK2 mf2 cb2 m2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed while the clock is high
XMNK2 mf2 q1 m2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
XMPS2 mb2 cb2 s2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate, open while the clock is high
XMNS2 mb2 q1 s2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave gate
XMP32 q2 s2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next clock input
XMN32 q2 s2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next clock input
XMP42 sf2 q2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMN42 sf2 q2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPL2 sf2 q1 s2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed while the clock is low
XMNL2 sf2 cb2 s2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate

* flop 3, toggles on the rising edge of q2
XMPC3 cb3 q2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverted clock
XMNC3 cb3 q2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ local inverted clock
XMPM3 s3 q2 m3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master gate, open while the clock is low
XMNM3 s3 cb3 m3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master gate
XMP13 mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master inverter
XMN13 mb3 m3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ master inverter
XMP23 mf3 mb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMN23 mf3 mb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPK3 mf3 cb3 m3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed while the clock is high
XMNK3 mf3 q2 m3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
XMPS3 mb3 cb3 s3 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slave gate, open while the clock is high
XMNS3 mb3 q2 s3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slave gate
XMP33 q3 s3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the next clock input
XMN33 q3 s3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the next clock input
XMP43 sf3 q3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMN43 sf3 q3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPL3 sf3 q2 s3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate, closed while the clock is low
XMNL3 sf3 cb3 s3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate

* output buffers, a flop input or a NAND input plus 100 um of wire each
XMPBdiv16 div16_b q2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the flop
XMNBdiv16 div16_b q2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the flop
XMPOdiv16 div16 div16_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 fF in about 50 ps
XMNOdiv16 div16 div16_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF in about 50 ps
XMPBdiv div_b q3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the flop
XMNBdiv div_b q3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the flop
XMPOdiv div div_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 fF in about 50 ps
XMNOdiv div div_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 fF in about 50 ps

* wires
C1 q1 vss 1f $ wire, 8 um
C2 q2 vss 1f $ wire, 8 um
C3 q3 vss 1f $ wire, 8 um
.ends div_static8
