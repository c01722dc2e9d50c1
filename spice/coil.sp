* Centre-tapped tank coil, 2 nH differential, Q 10 at 3.2 GHz and 27 C
.subckt coil lp ln lc
* SPIRAL HALVES
L1 lp a 0.7n
R1 a lc 1.9 tc1=3.9e-3
L2 lc b 0.7n
R2 b ln 1.9 tc1=3.9e-3
K1 L1 L2 0.43

* OXIDE AND SUBSTRATE AT EACH END
C1 lp sp 40f
R3 sp 0 400
C2 ln sn 40f
R4 sn 0 400
C3 lc sc 20f
R5 sc 0 400
.ends coil
