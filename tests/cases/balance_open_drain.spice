* balance_open_drain  D2 carries no capacitance
.subckt latch D1 D2 S B
C1 D1 B 0.7f
C2 S B 0.7f
.ends latch
