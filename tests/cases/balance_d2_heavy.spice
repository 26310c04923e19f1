* balance_d2_heavy  D2 exceeds D1 by 5 percent, with a coupling on both
.subckt latch D1 D2 S B
C1 D1 B 1.0e-15
C2 D1 D2 0.5e-15
C3 D2 B 1.075e-15
.ends latch
