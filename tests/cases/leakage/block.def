VERSION 5.8 ;
DESIGN digital ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - flop_a sky130_fd_sc_hd__dfrtp_1 + PLACED ( 0 0 ) N ;
    - flop_b sky130_fd_sc_hd__dfrtp_1 + PLACED ( 2000 0 ) N ;
    - gate_a sky130_fd_sc_hd__inv_1 + PLACED ( 4000 0 ) N ;
    - gate_b sky130_fd_sc_hd__inv_1 + PLACED ( 5000 0 ) N ;
    - gate_c sky130_fd_sc_hd__inv_1 + PLACED ( 6000 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 7000 0 ) N ;
END COMPONENTS
END DESIGN
