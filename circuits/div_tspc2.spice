* TSPC divide-by-2, toggles on the rising clock edge
.subckt div_tspc2 vdd vss clk out

* precharge stage, d is fed back from qb
XMP1 x1 qb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x the nfet
XMP2 x clk x1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x the nfet
XMN1 x qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls x within a 1.8 GHz half period at ss

* evaluate stage
XMP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharges y in a half period
XMN2 y x y1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-down
XMN3 y1 clk vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-down

* output stage
XMP4 qb y vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the feedback and the buffer
XMN4 qb clk q1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-down
XMN5 q1 y vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pull-down

* buffer
XMP5 out qb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the first static flop's clock
XMN6 out qb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the first static flop's clock

* wires
C1 qb vss 1f $ wire, 8 um
C2 out vss 2f $ wire, 12 um
.ends div_tspc2
