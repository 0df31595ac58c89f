* Reference receiver and sampling clock drivers
.subckt ref_buffer vdd vss refin samp sampb ref_clk

* input stage
XMP1 ref1b refin vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 fF on the pad
XMN1 ref1b refin vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 ref2 ref1b vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ fan-out 3
XMN2 ref2 ref1b vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* samp driver, about 150 fF of switch gates
XMP3 samp ref2 vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 20 ps edges
XMN3 samp ref2 vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 20 ps falling edge sets the aperture

* sampb driver, one stage after samp so the dummy opens after the main switch closes
XMP4 ref3b ref2 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMN4 ref3b ref2 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMP5 sampb ref3b vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ same load as samp
XMN5 sampb ref3b vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* ref_clk driver, pulse generator, comparator, PFD and logic
XMP6 ref_clk ref3b vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 80 fF of loads and wire
XMN6 ref_clk ref3b vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

C1 ref2 vss 3f $ wire, 20 um
C2 ref3b vss 3f $ wire, 20 um
C3 samp vss 8f $ wire, 50 um
C4 sampb vss 8f $ wire, 50 um
C5 ref_clk vss 30f $ wire, 200 um
.ends ref_buffer
