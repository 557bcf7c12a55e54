.subckt stave_coil a b ct
* coupled halves
* halves of 1 nH at k 0.5 give 3 nH from a to b
L1 a sa 1n
L2 ct sb 1n
K1 L1 L2 0.5
* series loss for q 10 at 1.2 GHz
R1 sa ct 1.13
R2 sb b 1.13
* pi capacitances to substrate
C1 a 0 40f
C2 b 0 40f
C3 ct 0 20f
.ends stave_coil
