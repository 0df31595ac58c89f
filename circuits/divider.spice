* Divide-by-32 chain from the tank
.subckt divider vdd vss vco_p vco_n div16 div nbias
Xcml vdd vss vco_p vco_n half_p half_n nbias div_cml2
Xconv vdd vss half_p half_n half nbias cml2cmos
Xtspc vdd vss half quarter div_tspc2
Xstatic vdd vss quarter div16 div div_static8
.ends divider
