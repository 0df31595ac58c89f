* Differential CML or tank input to a full-swing CMOS clock
.subckt cml2cmos vdd vss in_p in_n out nbias

* AC coupling
XCA in_p ga sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 80 fF, 0.8 of the swing reaches the gate
XCB in_n gb sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 80 fF, 0.8 of the swing reaches the gate

* self-biased input inverters
* The first stage is 6/3 because a 4/2 stage left too little swing at ss -40 C 1.71 V, and the
* DC-coupled stages after it piled up duty error until the output stuck low.
XMPA na ga vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ trip point near mid-supply, gain at ss -40 C 1.71 V
XMNA na ga vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trip point near mid-supply, gain at ss -40 C 1.71 V
XMPB nb gb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy side, same load on in_n as on in_p
XMNB nb gb vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy side, same load on in_n as on in_p
XRA na ga vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm, high-pass corner far below 1.6 GHz with the coupling cap
XRB nb gb vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm, high-pass corner far below 1.6 GHz with the coupling cap

* drivers, four inversions put out in phase with in_p
XMP2 n2 na vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ light load keeps the first stage fast
XMN2 n2 na vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ light load keeps the first stage fast
XMP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ taper 2.7
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ taper 2.7
XMP4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=0.15 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 $ 215 fF from 20 to 80% in about 60 ps at ss -40 C 1.71 V
XMN4 out n3 vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 215 fF from 80 to 20% in 60 ps at ss

* wires
C1 ga vss 1f $ wire, 6 um
C2 gb vss 1f $ wire, 6 um
C3 na vss 1f $ wire, 6 um
C4 n2 vss 1f $ wire, 6 um
C5 n3 vss 2f $ wire, 12 um
.ends cml2cmos
