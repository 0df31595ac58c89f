* Oscillator level: coil, core, varactor and bank on one tank
.subckt vco vdd vss vco_p vco_n vctrl band0 band1 band2 band3 nbias en
Xcoil vco_p vco_n vss coil
Xcore vdd vss vco_p vco_n nbias en vco_core
Xvaractor vdd vss vco_p vco_n vctrl vco_varactor
Xbank vdd vss vco_p vco_n band0 band1 band2 band3 vco_bank
.ends vco
