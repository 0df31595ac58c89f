* Clocked window comparator on the held sample, phase_ok latched
.subckt phase_comp vdd vss hold_p hold_n ref_clk phase_ok

* evaluation clock 1.9 (ff) to 3.4 ns (ss) after ref_clk rises, after the pump pulse of the middle codes
XMDP dly ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset on the falling edge
XMDN dly ref_clk dlys vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDS dlys vss vss sky130_fd_pr__res_high_po w=1 l=200 $ 72 kohm, an RC delay holds better over corners than a starved device
XCD dly vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 33 fF, about 0.8 RC to the trip point
XMC1P dlyb dly vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1N dlyb dly vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2P evalb dlyb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2N evalb dlyb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3P eval evalb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both tails and the eight precharge gates
XMC3N eval evalb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window current, a matched copy of RREF's current through RWP and RWN
* Each latch compares one follower with the other side's follower shifted up by I*RW, so the
* thresholds follow the held common mode. The current also slews each follower up after the
* hold opens, from the low peak of the tracked tank to the held level.
XMR pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA diode
XRREF pbias vss vss sky130_fd_pr__res_high_po w=0.5 l=59 $ 42 kohm
XCB pbias vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, holds the mirror gate against the latches' kick
XMSP shift_p pbias vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA, saturated down to 0.2 V from vdd
XMSN shift_n pbias vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA, saturated down to 0.2 V from vdd
XRWP shift_p follow_p vss sky130_fd_pr__res_high_po w=0.5 l=21 $ 15 kohm, a window of about 0.28 V at 20 uA
XRWN shift_n follow_n vss sky130_fd_pr__res_high_po w=0.5 l=21 $ 15 kohm, a window of about 0.28 V at 20 uA
XCWP shift_p follow_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 33 fF, holds the shift against the latch's kick
XCWN shift_n follow_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 33 fF, holds the shift against the latch's kick

* followers on the held sides
* Each sits in its own well tied to its source, so its gain stays near one and its gate is
* partly bootstrapped: about 3.6 fF on the hold node at 3.2 GHz, and no current from it.
XFP vss hold_p follow_p follow_p sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and short for a small gate on the hold
XFN vss hold_n follow_n follow_n sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt and short for a small gate on the hold

* upper latch: above_hib falls when hold_p - hold_n exceeds the window
XHT htail eval vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long tail, so the input pair stays saturated at a high common mode
XHI1 hx1 follow_p htail vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.3 for offset
XHI2 hx2 shift_n htail vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.3 for offset
XHN1 above_hib inside_hib hx1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN2 inside_hib above_hib hx2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP1 above_hib inside_hib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHP2 inside_hib above_hib vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHR1 above_hib eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XHR2 inside_hib eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XHR3 hx1 eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XHR4 hx2 eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge

* lower latch: above_lob falls when hold_n - hold_p exceeds the window
XLT ltail eval vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long tail, so the input pair stays saturated at a high common mode
XLI1 lx1 follow_n ltail vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.3 for offset
XLI2 lx2 shift_p ltail vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.3 for offset
XLN1 above_lob inside_lob lx1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 inside_lob above_lob lx2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 above_lob inside_lob vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 inside_lob above_lob vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLR1 above_lob eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XLR2 inside_lob eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XLR3 lx1 eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XLR4 lx2 eval vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge

* set when both latches say inside
XSP1 set inside_hib sp1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pfets trip only on outputs well below mid supply
XSP2 sp1 inside_lob vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 set inside_hib vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 set inside_lob vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset when either says above
* Both outputs of a latch dip together before one recovers, so the pfets are weak and the gate
* trips only on an output well below mid supply.
XRP1 reset above_hib vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP2 reset above_lob vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN1 reset above_hib mr1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN2 mr1 above_lob vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NOR latch, set and reset low through the precharge
XQP1 okq reset mq1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP2 mq1 okqb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN1 okq reset vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 okq okqb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP3 okqb set mq2 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP4 mq2 okq vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN3 okqb set vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN4 okqb okq vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP phase_ok okqb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 um of wire to the logic
XON phase_ok okqb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wires
C1 phase_ok vss 15f $ 100 um
C2 hold_p vss 0.5f $ 5 um to the follower gate
C3 hold_n vss 0.5f $ 5 um to the follower gate
C4 follow_p vss 1f $ 10 um
C5 follow_n vss 1f $ 10 um
C6 shift_p vss 1f $ 10 um
C7 shift_n vss 1f $ 10 um
C8 eval vss 3f $ 20 um to both latches
.ends phase_comp
