* Beta-multiplier bias: nbias and pbias gate lines
.subckt bias vdd vss en nbias pbias

* enable inverter
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic only
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic only

* core, 20 uA a branch
XMP1 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two pbias units
XMP2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two pbias units
XMN1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two nbias units
XMN2 pcore ncore src vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
XR1 src vss vss sky130_fd_pr__res_high_po w=2 l=26.6 $ sets 20 uA, same width as the filter R

* nbias output, 80 uA into eight W=2 units
XMP3 nbias pcore vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 4 x core
XMN3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight nbias units

* pbias output, 80 uA from eight W=5 units
XMN4 pbias ncore vss vss sky130_fd_pr__nfet_01v8 W=2.08 L=1 m=8 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 $ 4 x core, 4% wider for its lower Vds
XMP4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ eight pbias units

* start-up
* The kick pulls pcore to vss rather than into ncore. At -40 C and 1.71 V pcore runs
* 0.36 V below ncore, so a device between them shorts the core gates near 0.6 V, where
* MS2 cannot beat the pull-up and the kick never lets go.
XMS1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 to 0.9 uA pull-up
XMS2 kick ncore vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a core branch once running, holds kick under 10 mV
XMS3 pcore kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 25 to 32 uA kick, about a core branch; under 20 pA once running
XMS4 kick enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ no kick while disabled

* power-down
XMD1 ncore enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 nbias enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 pcore en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 pbias en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line decoupling
XCN nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against mirror kickback
XCP vdd pbias sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF against mirror kickback
C1 nbias vss 20f $ wire, 130 um
C2 pbias vss 20f $ wire, 130 um
.ends bias
