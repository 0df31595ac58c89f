* noise_rc: resistor divider, whose noise file noise_rc.raw the noise tests write with ngspice -b noise_rc.cir
V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 3k
C1 out 0 1p
.options sparse
.control
set filetype=ascii
noise v(out) V1 dec 1 1k 1g 1
setplot previous
write noise_rc.raw
.endc
.end
