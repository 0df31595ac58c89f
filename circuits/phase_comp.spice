* Clocked window comparator on the held sample, phase_ok latched
.subckt phase_comp vdd vss hold_p hold_n ref_clk phase_ok

* evaluation clock about 3 ns after ref_clk rises, once the pump pulse is over
XMDP dly ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset on the falling edge
XMDN dly ref_clk dlys vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDS dlys vss vss sky130_fd_pr__res_high_po w=1 l=250 $ 90 kohm, an RC delay holds better over corners than a starved device
XCD dly vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 33 fF, about 0.8 RC to the trip point
XMC1P dlyb dly vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1N dlyb dly vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC2P evalb dlyb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ both comparator tails and resets
XMC2N evalb dlyb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window references, refp - refn is a third of a 1 V differential amplitude
XR1 vdd refp vss sky130_fd_pr__res_high_po w=0.5 l=188 $ 136 kohm, 8 uA
XR2 refp refn vss sky130_fd_pr__res_high_po w=0.5 l=57 $ 41 kohm, the window
XR3 refn vss vss sky130_fd_pr__res_high_po w=0.5 l=67 $ 48 kohm
XCRP refp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against kickback
XCRN refn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against kickback

* upper comparator: above_hi when hold_p - hold_n exceeds the window
XAT atail evalb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAI1 ax1 hold_p atail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 fF on the hold node
XAI2 ax1 refn atail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAI3 ax2 hold_n atail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 fF on the hold node
XAI4 ax2 refp atail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAL1 inside_hi above_hi ax1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAL2 above_hi inside_hi ax2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAL3 inside_hi above_hi vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAL4 above_hi inside_hi vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAR1 inside_hi evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAR2 above_hi evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAR3 ax1 evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAR4 ax2 evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower comparator: above_lo when hold_n - hold_p exceeds the window
XBT btail evalb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI1 bx1 hold_n btail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 fF on the hold node
XBI2 bx1 refn btail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBI3 bx2 hold_p btail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 fF on the hold node
XBI4 bx2 refp btail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL1 inside_lo above_lo bx1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL2 above_lo inside_lo bx2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBL3 inside_lo above_lo vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBL4 above_lo inside_lo vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBR1 inside_lo evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBR2 above_lo evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBR3 bx1 evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBR4 bx2 evalb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set when both say inside, reset when either says above
XSP1 setb inside_hi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP2 setb inside_lo vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 setb inside_hi ms1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN2 ms1 inside_lo vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP1 mr1 above_hi vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 resetb above_lo mr1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1 resetb above_hi vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN2 resetb above_lo vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NAND latch
XQP1 okq setb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP2 okq okqb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN1 okq setb mq1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 mq1 okqb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP3 okqb resetb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP4 okqb okq vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN3 okqb resetb mq2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN4 mq2 okq vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP phase_ok okqb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 um of wire to the logic
XON phase_ok okqb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

C1 phase_ok vss 15f $ wire, 100 um
.ends phase_comp
