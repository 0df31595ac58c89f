* Complementary double cross-coupled core
.subckt vco_core vdd vss vco_p vco_n nbias en

* Both pairs share one tail current, so the PMOS pair sets the tank common mode. We use a
* regular pfet at L = 0.25, whose threshold falls with temperature about as fast as the supply
* does from ff (cold, high) to ss (hot, low), so the common mode holds 0.78 to 0.87 V while
* oscillating. At rest it sits near 0.7 V with the tail in triode, and the swing lifts it by
* about 0.12 V, which also brings the tail into saturation.

* cross-coupled pairs
XMN1 vco_p vco_n tail vss sky130_fd_pr__nfet_01v8_lvt W=480 L=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4 $ wide for a low gate drop that leaves the tail 0.3 V, start-up gain 2.4 at ss
XMN2 vco_n vco_p tail vss sky130_fd_pr__nfet_01v8_lvt W=480 L=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4 $ wide for a low gate drop that leaves the tail 0.3 V, start-up gain 2.4 at ss
XMP1 vco_p vco_n vdd vdd sky130_fd_pr__pfet_01v8 W=155 L=0.25 nf=31 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ Vsg near 1 V at 1.9 mA, sets the tank common mode
XMP2 vco_n vco_p vdd vdd sky130_fd_pr__pfet_01v8 W=155 L=0.25 nf=31 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ Vsg near 1 V at 1.9 mA, sets the tank common mode

* tail, 38 x the local diode
XMT tail ntail vss vss sky130_fd_pr__nfet_01v8 W=760 L=0.5 nf=76 ad=110.2 as=113.1 pd=782 ps=802.6 $ 3.8 mA, saturated down to 0.18 V at ss
XMD ntail ntail vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 uA diode, 38 x down to the tail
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
