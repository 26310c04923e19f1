* balance_at_limit  D1 exceeds D2 by exactly 2 percent
.subckt latch D1 D2 S B
C1 D1 B 0.70f
C2 D1 S 0.32f
C3 D2 B 0.60f
C4 D2 S 0.40f
.ends latch
