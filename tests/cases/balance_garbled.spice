* balance_garbled  a capacitor with no readable value
.subckt latch D1 D2 S B
C1 D1 B 0.7 femto
C2 D2 B 0.7f
.ends latch
