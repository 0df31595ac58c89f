* Complementary double cross-coupled core
.subckt vco_core vdd vss vco_p vco_n nbias en

* Both pairs share one tail current, so the PMOS pair and the resistor above it set the tank
* common mode. A regular pfet at L = 0.25 has a threshold near 1.05 V at ss and -40 C, which with
* the NMOS gate drop left the tail nothing at 1.71 V, so the pair is at L = 0.15 for a lower
* threshold and the resistor takes the common mode back to about 0.82 V at tt. Where the stack
* runs short of headroom the tail current falls, and the drop across the resistor falls with it.
* On the vco bench (schematic) the oscillating common mode is 0.74 to 0.93 V over the three
* corners and 0.66 V at ss, -40 C and 1.71 V, where the core still draws 3.3 mA.

* cross-coupled pairs
XMN1 vco_p vco_n tail vss sky130_fd_pr__nfet_01v8_lvt W=480 L=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4 $ wide for a low gate drop, the tail headroom at ss and -40 C
XMN2 vco_n vco_p tail vss sky130_fd_pr__nfet_01v8_lvt W=480 L=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4 $ wide for a low gate drop, the tail headroom at ss and -40 C
XMP1 vco_p vco_n top top sky130_fd_pr__pfet_01v8 W=155 L=0.15 nf=31 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ short for a low threshold, own nwell on the sources, Vsg near 0.8 V at 2.3 mA
XMP2 vco_n vco_p top top sky130_fd_pr__pfet_01v8 W=155 L=0.15 nf=31 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ short for a low threshold, own nwell on the sources, Vsg near 0.8 V at 2.3 mA

* common-mode drop
XRT vdd top sky130_fd_pr__res_generic_po w=20 l=16 $ 39 ohm, 0.18 V at tt, wide for 4.6 mA
XCP top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds the PMOS sources against the second harmonic

* tail, 40 x the local diode
XMT tail ngate vss vss sky130_fd_pr__nfet_01v8 W=800 L=0.5 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8 $ 4 mA, the extra 5% makes up the swing lost under the resistor
XMD ntail ntail vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 100 uA diode, 40 x down to the tail
XCT ntail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against tail kickback

* tail gate filter
* The slow noise of the bias line and the local mirror, 40 times larger at the tail, pushes the
* tank frequency, so the tail gate sits behind a pole near 5 kHz. That pole would take tens of
* microseconds to charge, so the bypass shorts the resistor from power-down until the timer
* opens it, 0.9 to 1.1 us after en rises.
* XMT's gate takes up about 50 fC through its Cgd when the oscillation starts and the tail moves.
* With the bypass closed it settles through the bypass and the diode's 1/gm, so the pole's
* capacitor is kept small and its resistor large: with 20 pF and 0.8 Mohm the tail current, and
* the tank with it, settled over 30 ns and moved the frequency 2.4 MHz after a start (loop bench,
* tt, doc/failures.rst); with 2 pF beside XMT's own 2.3 pF of Cgs and a wide bypass it settles
* with a time constant under 10 ns at tt and ss (frequency decks run by hand).
* The pole, 8 Mohm on 4.3 pF, sits near 5 kHz. Above it the resistor's noise on the gate is
* sqrt(4kT/R)/(2 pi f C), about 0.5 nV/rtHz at 3 MHz, near XMT's own thermal noise; kT/C,
* about 30 uV rms, lies below the pole where the loop removes it. When the bypass opens, its
* channel charge moves the gate by about 0.4 mV, which settles over 34 us during band search.
XRF ntail ngate vss sky130_fd_pr__res_xhigh_po w=0.35 l=1085 $ 8 Mohm, with XCF and XMT's Cgs a 5 kHz pole
XCF ngate vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, small so the start-up charge settles through the bypass in ns
XMB ntail bypass ngate vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ low threshold for its source near 0.75 V; at W=2 its body-raised threshold left it the larger part of the settling at ss

* bypass timer
XRD en delay vss sky130_fd_pr__res_high_po w=0.35 l=700 $ 0.7 Mohm, 1.4 us with XCD
XCD delay vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
XMR delay enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast reset on power-down
XMBP bypass delay vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic
XMBN bypass delay vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic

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
C4 top vss 8f $ wire, 50 um
C5 ngate vss 15f $ wire, 100 um
C6 bypass vss 3f $ wire, 20 um
C7 delay vss 3f $ wire, 20 um
.ends vco_core
