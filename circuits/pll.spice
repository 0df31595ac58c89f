* DIASP top level, instances only
.subckt pll vdd vss refin outp outn ref_clk div div16 ring_div
+ band0 band1 band2 band3 pw0 pw1 pw2 pw3 thr0 thr1 thr2 thr3
+ en preset fll_en ss_en cal sel amp_hi phase_ok fll_act vctrl

xbias vdd vss en nbias pbias bias

* oscillator and its loads
xvco vdd vss vco_p vco_n vctrl band0 band1 band2 band3 nbias en vco
xdiv vdd vss vco_p vco_n div16 div nbias divider
xoutp vdd vss vco_p vco_n outp nbias cml2cmos
xoutn vdd vss vco_n vco_p outn nbias cml2cmos
xpeak vdd vss vco_p vco_n amp nbias peak_det

* sampling loop
xref vdd vss refin samp sampb ref_clk ref_buffer
xsspd vdd vss vco_p vco_n samp sampb hold_p hold_n sspd
xpulse vdd vss ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
xpump vdd vss hold_p hold_n gate gateb ss_en vctrl nbias pbias ss_pump
xphase vdd vss hold_p hold_n ref_clk phase_ok phase_comp

* helper loop, filter and preset
xpfd vdd vss ref_clk div fll_en up upb dn dnb fll_act fll_pfd
xfllcp vdd vss up upb dn dnb fll_en vctrl nbias pbias fll_pump
xfilter vctrl vss loop_filter
xpreset vdd vss preset vctrl vctrl_preset
xcomp vdd vss amp vctrl sel thr0 thr1 thr2 thr3 ref_clk amp_hi level_comp
.ends pll
