* Sub-sampling phase detector: track on samp high, hold from its falling edge
.subckt sspd vdd vss vco_p vco_n samp sampb hold_p hold_n

* main switches, drain on the hold side
XM1 hold_p samp vco_p vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 115 ohm at ss, RC under 3 ps
XM2 hold_n samp vco_n vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 115 ohm at ss, RC under 3 ps

* hold capacitors, the switch junction, pump and comparator inputs make up the rest
XC1 hold_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, about 25 fF in all
XC2 hold_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, about 25 fF in all

* dummy sampler, tracks while the main one holds
XM3 dummy_p sampb vco_p vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of the main switch
XM4 dummy_n sampb vco_n vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ copy of the main switch
XC3 dummy_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3.3 $ hold cap plus the pump and comparator inputs
XC4 dummy_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3.3 $ hold cap plus the pump and comparator inputs

C1 hold_p vss 3f $ wire, 20 um
C2 hold_n vss 3f $ wire, 20 um
C3 vco_p vss 6f $ wire, 40 um
C4 vco_n vss 6f $ wire, 40 um
.ends sspd
