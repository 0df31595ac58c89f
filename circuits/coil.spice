* Differential tank coil, pi model kept outside the drawn area
.subckt coil p n sub
L1 p mid 1.2n $ 1.2 nH differential
R1 mid n 2.41 $ Q = 10 at 3.2 GHz
C1 p sub 35f $ substrate, half the spiral each end
C2 n sub 35f $ substrate, half the spiral each end
.ends coil
