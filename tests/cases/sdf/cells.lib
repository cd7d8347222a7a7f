library ("sdf_case_tt_025C_1v80") {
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
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("pulse_3") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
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
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.150, 0.300, 0.600");
                }
                fall_constraint ("pulse_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.200, 0.350, 0.700");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.25, 1.5");
                    values("0.110, 0.260, 0.520", \
                        "0.040, 0.190, 0.450", \
                        "-0.060, 0.080, 0.330");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.170, 0.310, 0.610", \
                        "0.090, 0.240, 0.530", \
                        "-0.020, 0.130, 0.420");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.050, -0.180, -0.420", \
                        "0.030, -0.110, -0.350", \
                        "0.140, 0.010, -0.240");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.080, -0.230, -0.510", \
                        "0.010, -0.150, -0.430", \
                        "0.120, -0.030, -0.310");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.300, 0.350, 0.800", \
                        "0.420, 0.480, 0.950", \
                        "0.610, 0.690, 1.200");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.200, 0.230, 0.500", \
                        "0.292, 0.328, 0.610", \
                        "0.426, 0.474, 0.780");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.340, 0.380, 0.650", \
                        "0.470, 0.510, 0.790", \
                        "0.660, 0.720, 1.010");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.224, 0.248, 0.410", \
                        "0.322, 0.346, 0.514", \
                        "0.456, 0.492, 0.666");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.160, 0.200, 0.470", \
                        "0.290, 0.330, 0.610", \
                        "0.540, 0.590, 0.880");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.116, 0.140, 0.302", \
                        "0.214, 0.238, 0.406", \
                        "0.384, 0.414, 0.588");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0035;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.200, -0.100, 0.050", \
                        "-0.150, 0.020, 0.120", \
                        "-0.050, 0.090, 0.300");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.250, 0.180, -0.040", \
                        "0.300, 0.200, -0.020", \
                        "0.400, 0.260, -0.030");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.250, 0.400, 0.800");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfbbn_1") {
        area : 32.5312;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clear_preset_var1 : "H";
            clear_preset_var2 : "L";
            clocked_on : "!CLK_N";
            next_state : "D";
            preset : "!SET_B";
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.400, 0.450, 0.900", \
                        "0.520, 0.580, 1.050", \
                        "0.710, 0.790, 1.300");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.260, 0.290, 0.560", \
                        "0.352, 0.388, 0.670", \
                        "0.486, 0.534, 0.840");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.440, 0.480, 0.750", \
                        "0.570, 0.610, 0.890", \
                        "0.760, 0.820, 1.110");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.284, 0.308, 0.470", \
                        "0.382, 0.406, 0.574", \
                        "0.516, 0.552, 0.726");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0035;
            timing () {
                related_pin : "CLK_N";
                timing_type : "recovery_falling";
                rise_constraint ("constraint_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.120, 0.310", \
                        "0.060, 0.250");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "removal_falling";
                rise_constraint ("constraint_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.090, 0.040", \
                        "0.170, 0.110");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.210, 0.330", \
                        "0.180, 0.290");
                }
            }
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0035;
        }
    }

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.030, 0.070, 0.520", \
                        "0.110, 0.160, 0.640", \
                        "0.230, 0.300, 0.810");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.038, 0.062, 0.332", \
                        "0.106, 0.136, 0.424", \
                        "0.198, 0.240, 0.546");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.050, 0.330", \
                        "0.090, 0.130, 0.440", \
                        "0.200, 0.250, 0.580");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.032, 0.050, 0.218", \
                        "0.094, 0.118, 0.304", \
                        "0.180, 0.210, 0.408");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__xor2_1") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
            capacitance : 0.0045;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0043;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.090, 0.140, 0.610", \
                        "0.170, 0.230, 0.730", \
                        "0.310, 0.380, 0.900");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.074, 0.104, 0.386", \
                        "0.142, 0.178, 0.478", \
                        "0.246, 0.288, 0.600");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.070, 0.110, 0.390", \
                        "0.150, 0.190, 0.500", \
                        "0.270, 0.330, 0.660");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.062, 0.086, 0.254", \
                        "0.130, 0.154, 0.340", \
                        "0.222, 0.258, 0.456");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.080, 0.130, 0.600", \
                        "0.160, 0.220, 0.720", \
                        "0.300, 0.370, 0.890");
                }
                rise_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.068, 0.098, 0.380", \
                        "0.136, 0.172, 0.472", \
                        "0.240, 0.282, 0.594");
                }
                cell_fall ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.060, 0.100, 0.380", \
                        "0.140, 0.180, 0.490", \
                        "0.260, 0.320, 0.650");
                }
                fall_transition ("delay_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.056, 0.080, 0.248", \
                        "0.124, 0.148, 0.334", \
                        "0.216, 0.252, 0.450");
                }
            }
        }
    }
}
