library ("mapping_garbled_tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536 3.7536;
        pin ("A") {
            direction : : "input";
            capacitance 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
