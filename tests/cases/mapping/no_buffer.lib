library ("mapping_no_buffer_tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        voltage : 1.80;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.07;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("scalar") {
                    values("0.065");
                }
                cell_fall ("scalar") {
                    values("0.040");
                }
                rise_transition ("scalar") {
                    values("0.070");
                }
                fall_transition ("scalar") {
                    values("0.035");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.06;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("scalar") {
                    values("0.075");
                }
                cell_fall ("scalar") {
                    values("0.055");
                }
                rise_transition ("scalar") {
                    values("0.085");
                }
                fall_transition ("scalar") {
                    values("0.050");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("scalar") {
                    values("0.070");
                }
                cell_fall ("scalar") {
                    values("0.060");
                }
                rise_transition ("scalar") {
                    values("0.080");
                }
                fall_transition ("scalar") {
                    values("0.055");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
            max_capacitance : 0.06;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("scalar") {
                    values("0.110");
                }
                cell_fall ("scalar") {
                    values("0.038");
                }
                rise_transition ("scalar") {
                    values("0.140");
                }
                fall_transition ("scalar") {
                    values("0.030");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("scalar") {
                    values("0.095");
                }
                cell_fall ("scalar") {
                    values("0.045");
                }
                rise_transition ("scalar") {
                    values("0.130");
                }
                fall_transition ("scalar") {
                    values("0.038");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0037;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("scalar") {
                    values("0.340");
                }
                cell_fall ("scalar") {
                    values("0.380");
                }
                rise_transition ("scalar") {
                    values("0.060");
                }
                fall_transition ("scalar") {
                    values("0.045");
                }
            }
        }
    }
}
