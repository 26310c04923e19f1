* NOR2 threshold gate whose series pfet stack never reaches the output
.subckt gate_nor2 VIN STBY OUT VDD VSS
XMN1 OUT VIN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 m=1
XMN2 OUT VIN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 m=1
XMNSTBY OUT STBY VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 m=1
XMPSTBY1 P1 STBY VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 m=1
XMP1_1 P2 VIN P1 VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 m=1
XMP2_1 P3 VIN P2 VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 m=1
.ends
