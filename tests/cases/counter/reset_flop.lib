library ("ebpulse__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("ebpulse_constraint_6") {
        variable_1 : "related_pin_transition";
    }

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0240000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            capacitance : 0.0020675722;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0021474944;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        pin ("RESET_B") {
            capacitance : 0.0036970389;
            direction : "input";
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                /* The high pulse of RESET_B is not constrained on the real cell. Its table is here so that a
                   check that reads the wrong edge gets another figure. */
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.2510332031, 0.2789257813, 0.3068183594, 0.5000000000, 1.5000000000");
                    values("0.1100000000, 0.1200000000, 0.1300000000, 0.1400000000, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.2510332031, 0.2789257813, 0.3068183594, 0.5000000000, 1.5000000000");
                    values("0.2968496654, 0.4451883427, 0.4648763021, 0.5113639323, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
}
