* Phase-domain sampling loop for small-signal analysis; nodes named phi carry radians as volts

* detector and pump: i = Kpd * (phi_ref - phi_out) into vctrl, Kpd in A/rad at the loop's fref
.subckt sampling_detector phi_ref phi_out vctrl params: kpd=2u
Gpump 0 vctrl phi_ref phi_out {kpd}
.ends sampling_detector

* oscillator: d(phi_out)/dt = 2*pi*Kvco*(vctrl - vlock), and the varactor's capacitance on vctrl
* The phase integrates on 1 F. The 1 Tohm beside it only gives the operating point a DC path, and
* its pole at 1.6e-13 Hz leaves the loop untouched.
.subckt phase_oscillator vctrl phi_out params: kvco=100meg vlock=0.85 cvar=1p
Vlock lock 0 {vlock}
Gtune 0 phi_out vctrl lock {2 * 3.141592653589793 * kvco}
Cphase phi_out 0 1
Rphase phi_out 0 1e12
Cvar vctrl 0 {cvar}
.ends phase_oscillator
