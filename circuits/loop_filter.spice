* Second-order passive loop filter, after "A 1.35 GHz CMOS Wideband Frequency Synthesizer", Section 3.3
.subckt loop_filter vctrl vss
XR1 vctrl zero vss sky130_fd_pr__res_high_po w=2 l=60.4 $ 10 kohm, zero at 0.27 MHz with C1
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 $ 60 pF in 33 tiles of 1.82 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=50 $ 3 pF, pole at four times the crossover
C3 zero vss 30f $ wire, 200 um across the C1 array
C4 vctrl vss 15f $ wire, 100 um
.ends loop_filter
