* Second-order passive loop filter, after "A 1.35 GHz CMOS Wideband Frequency Synthesizer", Section 3.3
.subckt loop_filter vctrl vss

* vctrl also carries 0.9 to 2.03 pF from the varactor wells and the blocks beside it (varactor bench,
* every corner and vctrl 0.35 to 1.35 V), so C2 here is only the part that does not move. C1 is larger
* than the 60 pF of the first cut because no C2 holds the peaking at the gain and RC spread with that
* capacitance swinging on vctrl.
XR1 vctrl zero vss sky130_fd_pr__res_high_po w=2 l=60.4 $ 10 kohm, sets the loop gain through gm times R
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=39 $ 70.9 pF in 39 tiles of 1.82 pF, zero at 0.22 MHz
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF, 3.05 to 4.3 pF with the rest of vctrl, pole at 4.0 to 5.2 MHz at tt
C3 zero vss 35f $ wire, 230 um across the C1 array
C4 vctrl vss 15f $ wire, 100 um
.ends loop_filter
