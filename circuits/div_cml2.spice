* CML master-slave divide-by-2 clocked by the tank
.subckt div_cml2 vdd vss in_p in_n out_p out_n nbias

* local bias, 40 uA diode
XMB0 pdiode nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two nbias units, 20 uA
XMP0 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
XMP1 tdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 40 uA, 1:2
XMN0 tdiode tdiode vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 uA diode, tails are 15 of it
XCT tdiode vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF holds the tail gates against clock kickback

* tail current, swing and regeneration sized after A 1.35 GHz CMOS Wideband Frequency Synthesizer, Section 3.4:
* 0.6 mA a latch into 1.5 kohm gives 0.9 V swing at most, latch pair gm*R near 3 so it regenerates within half a 3.6 GHz cycle

* master, transparent while in_n is high
XMT1 tail1 tdiode vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 0.6 mA tail
XMC1 track1 in_n tail1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ steers 0.6 mA on the tank swing
XMC2 hold1 in_p tail1 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ steers 0.6 mA on the tank swing
XMD1 m_n out_n track1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fed back inverted, 0.3 V overdrive in at 0.6 V swing
XMD2 m_p out_p track1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fed back inverted
XML1 m_n m_p hold1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm*R about 3
XML2 m_p m_n hold1 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm*R about 3
XRM1 vdd m_p vss sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm load
XRM2 vdd m_n vss sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm load

* slave, transparent while in_p is high, so out toggles on the rising crossing of in_p - in_n
XMT2 tail2 tdiode vss vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 0.6 mA tail
XMC3 track2 in_p tail2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ steers 0.6 mA on the tank swing
XMC4 hold2 in_n tail2 vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ steers 0.6 mA on the tank swing
XMD3 out_n m_p track2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 V overdrive at 0.6 V swing
XMD4 out_p m_n track2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 V overdrive at 0.6 V swing
XML3 out_n out_p hold2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm*R about 3
XML4 out_p out_n hold2 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm*R about 3
XRS1 vdd out_p vss sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm load
XRS2 vdd out_n vss sky130_fd_pr__res_high_po w=2 l=8 $ 1.5 kohm load

* wires
C1 m_p vss 2f $ wire, 12 um
C2 m_n vss 2f $ wire, 12 um
C3 out_p vss 4f $ wire, 25 um
C4 out_n vss 4f $ wire, 25 um
.ends div_cml2
