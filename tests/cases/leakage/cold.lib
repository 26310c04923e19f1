library ("test_ff_n40C_1v95") {
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    nom_temperature : -40.0;
    nom_voltage : 1.9500000000;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 0.0139762600;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 0.004;
    }
}
