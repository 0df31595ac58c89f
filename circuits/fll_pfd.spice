* Helper PFD: nine-NAND three-state core after "The Basic Building Blocks of 1.8 GHz PLL in CMOS Technology", Section 3
.subckt fll_pfd vdd vss ref_clk div fll_en up upb dn dnb fll_act

* replica clock gate
* The latch follows fll_en while ref_clk is low and holds it while ref_clk is high, so the replica
* starts and stops only between reference pulses and never passes a cut edge. The sequencer changes
* fll_en just after a rising ref_clk, so the first edge compared is the next one, a period later.
XMPGC refg_b ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock, minimum load on ref_clk
XMNGC refg_b ref_clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch clock, minimum load on ref_clk
XMPGIa gate_i_p fll_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch input, static data
XMPGIb gate_n ref_clk gate_i_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch input, open while ref_clk is low
XMNGIb gate_n refg_b gate_i_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch input, open while ref_clk is low
XMNGIa gate_i_n fll_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch input, static data
XMPGO rep_en gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch output, static loads only
XMNGO rep_en gate_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch output, static loads only
XMPGKa gate_k_p rep_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, static data
XMPGKb gate_n refg_b gate_k_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, holds while ref_clk is high
XMNGKb gate_n ref_clk gate_k_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, holds while ref_clk is high
XMNGKa gate_k_n rep_en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, static data

* divider latency replica
* Unloaded static stages like the divider's flops, so the replica tracks the divider over corners.
* The first stage is a NAND with the gate, so the line and the reference side of the core rest while
* the helper is off.
XMPR1 rep1 ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMPR1e rep1 rep_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the line while gated, minimum drain load
XMNR1 rep1 ref_clk rep1_s vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage, stacked at twice the width
XMNR1e rep1_s rep_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage, stacked at twice the width
XMPR2 rep2 rep1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR2 rep2 rep1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR3 rep3 rep2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica stage, double load on the one before
XMNR3 rep3 rep2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage, double load on the one before
XMPR4 rep4 rep3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR4 rep4 rep3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR5 rep5 rep4 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica stage, double load on the one before
XMNR5 rep5 rep4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage, double load on the one before
XMPR6 rep6 rep5 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR6 rep6 rep5 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR7 rep7 rep6 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR7 rep7 rep6 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR8 rep8 rep7 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR8 rep8 rep7 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR9 rep9 rep8 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR9 rep9 rep8 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR10 rep10 rep9 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR10 rep10 rep9 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR11 rep11 rep10 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR11 rep11 rep10 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR12 rep12 rep11 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR12 rep12 rep11 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR13 rep13 rep12 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR13 rep13 rep12 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR14 rep14 rep13 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR14 rep14 rep13 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR15 rep15 rep14 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR15 rep15 rep14 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR16 rep16 rep15 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR16 rep16 rep15 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR17 rep17 rep16 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR17 rep17 rep16 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR18 rep18 rep17 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR18 rep18 rep17 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR19 rep19 rep18 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR19 rep19 rep18 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR20 rep20 rep19 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR20 rep20 rep19 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR21 rep21 rep20 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR21 rep21 rep20 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR22 rep22 rep21 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR22 rep22 rep21 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR23 rep23 rep22 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR23 rep23 rep22 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR24 rep24 rep23 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR24 rep24 rep23 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR25 rep25 rep24 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR25 rep25 rep24 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR26 rep26 rep25 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR26 rep26 rep25 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage
XMPR27 refn rep26 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica stage
XMNR27 refn rep26 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica stage

* enable inverter
XMPEN enb fll_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic only
XMNEN enb fll_en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic only

* div input
XMPDI divn div vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same stage as the replica's first
XMNDI divn div vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same stage as the replica's first

* nine-NAND core
* While gated both latches are held clear, since a div edge with the reference side at rest would
* otherwise leave dn set and fire a long pulse when fll_en rises.
XMPU1a ru refn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMPU1b ru upq_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMNU1a ru refn ru_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMNU1b ru_s upq_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMPU2a lu ru vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPU2b lu lub vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMNU2a lu ru lu_s vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMNU2b lu_s lub vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMPU3a lub lu vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPU3b lub rstd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPU3c lub rep_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the latch while gated, minimum drain load
XMNU3a lub lu lub_s vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMNU3b lub_s rstd lub_e vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMNU3c lub_e rep_en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch, static gate, wide so it adds little to the stack
XMPU4a upq_b ru vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, stacked nfets 1.5 x
XMPU4b upq_b lu vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, stacked nfets 1.5 x
XMPU4c upq_b rstd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, stacked nfets 1.5 x
XMNU4a upq_b ru upq_b_s1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output, stacked nfets 1.5 x
XMNU4b upq_b_s1 lu upq_b_s2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output, stacked nfets 1.5 x
XMNU4c upq_b_s2 rstd vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output, stacked nfets 1.5 x
XMPD1a rd divn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMPD1b rd dnq_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMND1a rd divn rd_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMND1b rd_s dnq_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input NAND
XMPD2a ld rd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPD2b ld ldb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMND2a ld rd ld_s vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMND2b ld_s ldb vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMPD3a ldb ld vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPD3b ldb rstd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPD3c ldb rep_en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the latch while gated, minimum drain load
XMND3a ldb ld ldb_s vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMND3b ldb_s rstd ldb_e vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMND3c ldb_e rep_en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ latch, static gate, wide so it adds little to the stack
XMPD4a dnq_b rd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, stacked nfets 1.5 x
XMPD4b dnq_b ld vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, stacked nfets 1.5 x
XMPD4c dnq_b rstd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, stacked nfets 1.5 x
XMND4a dnq_b rd dnq_b_s1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output, stacked nfets 1.5 x
XMND4b dnq_b_s1 ld dnq_b_s2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output, stacked nfets 1.5 x
XMND4c dnq_b_s2 rstd vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output, stacked nfets 1.5 x
XMPRSa rstd lu vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, four stacked nfets
XMPRSb rstd ru vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, four stacked nfets
XMPRSc rstd rd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, four stacked nfets
XMPRSd rstd ld vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset, four stacked nfets
XMNRSa rstd lu rstd_s1 vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reset, four stacked nfets
XMNRSb rstd_s1 ru rstd_s2 vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reset, four stacked nfets
XMNRSc rstd_s2 rd rstd_s3 vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reset, four stacked nfets
XMNRSd rstd_s3 ld vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reset, four stacked nfets

* dead-zone filters
* xu is high from the leading edge of UP until DN, taken from dnq_b through five inverters, so it lasts the
* skew plus about the delay of the filter's own gates, and the reset delay drops out. A pump pulse
* passes once the ramp started by xu crosses the detector threshold. The ramp is charged through a
* res_high_po resistor, which is slower when hot and at ss, and by constant-gm units, which are faster
* there, so the two spreads cancel. The units stay on and flow into the hold device between pulses,
* because a switched unit starts late and loses its tracking. The down side has the shorter resistor,
* because its zone is otherwise about 20 ps wider.
* The output NANDs also take fll_en. At ss and 125 C a long skew pulse pulls the ramp over its hold
* device, and dn pulsed every cycle with fll_en low, which pumped charge off vctrl through the helper's
* steering switches.
XMPUL0 dlate0_u dnq_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNUL0 dlate0_u dnq_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPUL1 dlate1_u dlate0_u vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNUL1 dlate1_u dlate0_u vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPUL2 dlate2_u dlate1_u vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNUL2 dlate2_u dlate1_u vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPUL3 dlate3_u dlate2_u vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNUL3 dlate3_u dlate2_u vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPUL4 dlate_u dlate3_u vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNUL4 dlate_u dlate3_u vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPUXa xu_p upq_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR, series pfets
XMPUXb xu dlate_u xu_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR, series pfets
XMNUXa xu upq_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR
XMNUXb xu dlate_u vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR
XMPUV xub xu vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the ramp switches
XMNUV xub xu vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ramp switches
XMPUS sw_u xub vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resistor path switch
XRU sw_u ramp_u vss sky130_fd_pr__res_high_po w=1 l=12 $ resistor path, slower when hot and at ss
XMPUR ramp_u pref vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ current path, seven pbias units, faster when hot and at ss
XMCU vdd ramp_u vdd vdd sky130_fd_pr__pfet_01v8 W=4.75 L=1 ad=1.378 as=1.378 pd=10.08 ps=10.08 $ ramp capacitor, inverted over the whole ramp
XMNUH ramp_u xub vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp low between pulses
XMNUE ramp_u enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp low while fll_en is low
XMPUD det_u ramp_u vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp detector, light load on the ramp
XMNUD det_u ramp_u vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ramp detector, light load on the ramp
XMPUF hit_u det_u vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp detector buffer
XMNUF hit_u det_u vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp detector buffer
XMPUGa ugb hit_u vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, skew pulse and ramp both high
XMPUGb ugb xu vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND
XMNUGa ugb hit_u ugb_s vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ NAND, wider with the enable device below, so the stack swallows the same runt pulses
XMNUGb ugb_s xu ugb_e vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ NAND
XMPUGc ugb fll_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, no pulse while fll_en is low
XMNUGc ugb_e fll_en vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NAND, static gate, wide so it adds little to the stack
XMPU1 ug1 ugb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMNU1 ug1 ugb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XMPU2 ug2 ug1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper
XMNU2 ug2 ug1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMPU3 up ug2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pump switches and their inverter
XMNU3 up ug2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pump switches and their inverter
XMPDL0 ulate0_d upq_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNDL0 ulate0_d upq_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPDL1 ulate1_d ulate0_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNDL1 ulate1_d ulate0_d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPDL2 ulate2_d ulate1_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNDL2 ulate2_d ulate1_d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPDL3 ulate3_d ulate2_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNDL3 ulate3_d ulate2_d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPDL4 ulate_d ulate3_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delays the opposite edge, matching the filter's own gates
XMNDL4 ulate_d ulate3_d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delays the opposite edge, matching the filter's own gates
XMPDXa xd_p dnq_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR, series pfets
XMPDXb xd ulate_d xd_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR, series pfets
XMNDXa xd dnq_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR
XMNDXb xd ulate_d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR
XMPDV xdb xd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the ramp switches
XMNDV xdb xd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ramp switches
XMPDS sw_d xdb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resistor path switch
XRD sw_d ramp_d vss sky130_fd_pr__res_high_po w=1 l=6.5 $ resistor path, slower when hot and at ss
XMPDR ramp_d pref vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ current path, seven pbias units, faster when hot and at ss
XMCD vdd ramp_d vdd vdd sky130_fd_pr__pfet_01v8 W=4.75 L=1 ad=1.378 as=1.378 pd=10.08 ps=10.08 $ ramp capacitor, inverted over the whole ramp
XMNDH ramp_d xdb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp low between pulses
XMNDE ramp_d enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the ramp low while fll_en is low
XMPDD det_d ramp_d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp detector, light load on the ramp
XMNDD det_d ramp_d vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ramp detector, light load on the ramp
XMPDF hit_d det_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp detector buffer
XMNDF hit_d det_d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ramp detector buffer
XMPDGa dgb hit_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, skew pulse and ramp both high
XMPDGb dgb xd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND
XMNDGa dgb hit_d dgb_s vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ NAND, wider with the enable device below, so the stack swallows the same runt pulses
XMNDGb dgb_s xd dgb_e vss sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ NAND
XMPDGc dgb fll_en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND, no pulse while fll_en is low
XMNDGc dgb_e fll_en vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NAND, static gate, wide so it adds little to the stack
XMPD1 dg1 dgb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMND1 dg1 dgb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XMPD2 dg2 dg1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper
XMND2 dg2 dg1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMPD3 dn dg2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the pump switches and their inverter
XMND3 dn dg2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pump switches and their inverter
XMPUB upb up vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives a W=4 pump switch
XMNUB upb up vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a W=4 pump switch
XMPDB dnb dn vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives a W=2 pump switch
XMNDB dnb dn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a W=2 pump switch

* activity flag, set by any pump pulse and cleared while fll_en is low
XMPFa fire_b_s up vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fires on a runt pulse too
XMPFb fire_b dn fire_b_s vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fires on a runt pulse too
XMNFa fire_b up vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fires on a runt pulse too
XMNFb fire_b dn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fires on a runt pulse too
XMPA1a act fire_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPA1b act act_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMNA1a act fire_b act_s vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMNA1b act_s act_b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMPA2a act_b act vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMPA2b act_b fll_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch
XMNA2a act_b act act_b_s vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMNA2b act_b_s fll_en vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XMPAO fll_act act_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flag buffer
XMNAO fll_act act_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ flag buffer

* local constant-gm reference, about 18 uA a branch at tt
* Always on, because a restart after fll_en would take about 100 ns.
XMPB1 ncore pref vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pbias unit
XMPB2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pbias unit
XMNB1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nbias unit
XMNB2 pref ncore src vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
* An n-diffusion resistor sets the current, because its +1.4e-3/K and 10% corner spread offset part of
* the mobility drift of a constant-gm current. With the poly resistor the up ramp took 84 ps at
* ff 125 C and 272 ps at ss -40 C, and the dead zone followed it.
XR1 src vss vss sky130_fd_pr__res_generic_nd w=1 l=52.6 $ 6.3 kohm, sets the dead zone through the ramp current
XMPB3 kick vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.7 uA pull-up
XMNB3 kick ncore vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a branch once running, beats the pull-up
* The kick pulls pref to vss rather than into ncore. At ss -40 C and 1.71 V a device between
* pref and ncore held both near 0.6 V, where XMNB3 could not beat the pull-up and the kick never let go.
XMNB4 pref kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 35 to 45 uA kick, about two branches; under 20 pA once running
C1 pref vss 6f $ wire, 40 um
C2 divn vss 2f $ wire, 15 um
C3 refn vss 2f $ wire, 15 um
C4 ramp_u vss 2f $ wire, 12 um
C5 ramp_d vss 2f $ wire, 12 um
C6 xu vss 2f $ wire, 12 um
C7 xd vss 2f $ wire, 12 um
.ends fll_pfd
