* Complementary double cross-coupled core
.subckt vco_core vdd vss vco_p vco_n nbias en

* Both pairs share one tail current, so the swing is set by the tail and the tank, and the
* tank common mode sits where the two pairs balance ("The Basic Building Blocks of 1.8 GHz
* PLL in CMOS Technology", Section 4).

* cross-coupled pairs
XMN1 vco_p vco_n tail vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 2 mA at 0.15 V overdrive, gm for start-up gain 2 at ss
XMN2 vco_n vco_p tail vss sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ 2 mA at 0.15 V overdrive, gm for start-up gain 2 at ss
XMP1 vco_p vco_n vdd vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=0.35 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 $ half the NMOS gm, sets the tank common mode near 1.15 V
XMP2 vco_n vco_p vdd vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=0.35 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 $ half the NMOS gm, sets the tank common mode near 1.15 V

* tail, 40 x the local diode
XMT tail ntail vss vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 4 mA, saturated down to 0.2 V
XMD ntail ntail vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 uA diode
XCT ntail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against tail kickback

* local mirror from nbias
XMF pfeed nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four nbias units, 40 uA
XMS pdiode en pfeed vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch, 10 mV drop
XMPD pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 40 uA diode
XMPM ntail pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 2.5 x, 100 uA into the diode

* enable
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic
XMOP pdiode en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the mirror off
XMON ntail enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the tail off

* wires
C1 vco_p vss 15f $ wire, 100 um
C2 vco_n vss 15f $ wire, 100 um
C3 tail vss 8f $ wire, 50 um
.ends vco_core
