library ("test_ff_100C_1v95") {
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    nom_temperature : 100.0;
    nom_voltage : 1.9500000000;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.02;
        leakage_power () {
            value : 30.0;
            when : "D&!CLK";
        }
        cell_leakage_power : 35.370680000;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        cell_leakage_power : 4.0;
    }
}
