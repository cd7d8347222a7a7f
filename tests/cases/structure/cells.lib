library ("ebpulse_structure_tt_025C_1v80") {
    define(violation_delay_degrade_pct,timing,string);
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
        voltage : 1.80;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("check_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 1.5");
        index_2("0.0005, 0.17");
    }
    lu_table_template ("ramp_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("ramp_2_3") {
        index_1("0.01, 1.5");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.005, 0.01", \
            "0.0, 0.75, 1.5");
    }
    voltage_map("VPWR", 1.80);
    voltage_map("VGND", 0.0);
    driver_model : "ramp";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0017;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.21, 0.64");
                }
                fall_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.19, 0.61");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0018;
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.12, 0.15, 0.31", \
                        "0.08, 0.11, 0.27");
                }
                fall_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.18, 0.24, 0.45", \
                        "0.14, 0.2, 0.41");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04, -0.07, -0.19", \
                        "0.01, -0.02, -0.14");
                }
                fall_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.06, -0.1, -0.27", \
                        "-0.01, -0.05, -0.22");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.35, 1.05", \
                        "0.525, 1.225");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.38, 1.14", \
                        "0.57, 1.33");
                }
                rise_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.05, 0.15", \
                        "0.075, 0.175");
                }
                fall_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.04, 0.12", \
                        "0.06, 0.14");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.3, 0.9", \
                        "0.45, 1.05");
                }
                fall_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.04, 0.12", \
                        "0.06, 0.14");
                }
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0035;
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 12.5;
                rise_constraint ("check_2_3") {
                    index_1("0.02, 0.9");
                    index_2("0.02, 0.45, 0.9");
                    values("-0.17, -0.08, 0.11", \
                        "0.06, 0.13, 0.29");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.05, 1.2");
                    index_2("0.05, 0.6, 1.2");
                    values("0.31, 0.35, 0.49", \
                        "0.42, 0.46, 0.6");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                fall_constraint ("pulse_2") {
                    index_1("0.03, 1.1");
                    values("0.27, 0.66");
                }
                rise_constraint ("pulse_2") {
                    index_1("0.03, 1.1");
                    values("0.24, 0.58");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfbbn_1") {
        area : 32.5;
        cell_footprint : "sky130_fd_sc_hd__dfbbn";
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clear_preset_var1 : "H";
            clear_preset_var2 : "L";
            clocked_on : "!CLK_N";
            next_state : "D";
            preset : "!SET_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK_N") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "CLK_N";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                fall_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.22, 0.66");
                }
                rise_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.2, 0.62");
                }
            }
        }
        pin ("D") {
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "CLK_N";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.14, 0.17, 0.33", \
                        "0.1, 0.13, 0.29");
                }
                fall_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.21, 0.26, 0.47", \
                        "0.17, 0.22, 0.43");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.05, -0.08, -0.2", \
                        "0.0, -0.03, -0.15");
                }
                fall_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.08, -0.12, -0.29", \
                        "-0.03, -0.07, -0.24");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.4, 1.2", \
                        "0.6, 1.4");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.42, 1.26", \
                        "0.63, 1.47");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.33, 0.99", \
                        "0.495, 1.155");
                }
                fall_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.05, 0.15", \
                        "0.075, 0.175");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.29, 0.87", \
                        "0.435, 1.015");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.36, 1.08", \
                        "0.54, 1.26");
                }
                rise_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.06, 0.18", \
                        "0.09, 0.21");
                }
                fall_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.05, 0.15", \
                        "0.075, 0.175");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            timing () {
                related_pin : "CLK_N";
                timing_sense : "non_unate";
                timing_type : "falling_edge";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.45, 1.35", \
                        "0.675, 1.575");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.43, 1.29", \
                        "0.645, 1.505");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "negative_unate";
                timing_type : "preset";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.37, 1.11", \
                        "0.555, 1.295");
                }
                rise_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.07, 0.21", \
                        "0.105, 0.245");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.41, 1.23", \
                        "0.615, 1.435");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.34, 1.02", \
                        "0.51, 1.19");
                }
            }
        }
        pin ("RESET_B") {
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "CLK_N";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.16, -0.07, 0.12", \
                        "0.07, 0.14, 0.3");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "removal_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.3, 0.34, 0.48", \
                        "0.41, 0.45, 0.59");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                fall_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.28, 0.67");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_setup_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.09, 0.12, 0.25", \
                        "0.13, 0.16, 0.29");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_hold_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.05, 0.08, 0.21", \
                        "0.09, 0.12, 0.25");
                }
            }
        }
        pin ("SET_B") {
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "CLK_N";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.15, -0.06, 0.13", \
                        "0.08, 0.15, 0.31");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "removal_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.29, 0.33, 0.47", \
                        "0.4, 0.44, 0.58");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "non_seq_setup_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1, 0.13, 0.26", \
                        "0.14, 0.17, 0.3");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                fall_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.29, 0.68");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "non_seq_hold_rising";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.06, 0.09, 0.22", \
                        "0.1, 0.13, 0.26");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dlrtp_1") {
        area : 18.75;
        cell_footprint : "sky130_fd_sc_hd__dlrtp";
        latch ("IQ","IQ_N") {
            clear : "!RESET_B";
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("D") {
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.11, 0.14, 0.3", \
                        "0.07, 0.1, 0.26");
                }
                fall_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.16, 0.21, 0.4", \
                        "0.12, 0.17, 0.36");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.03, -0.06, -0.18", \
                        "0.02, -0.01, -0.13");
                }
                fall_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.07, -0.11, -0.26", \
                        "-0.02, -0.06, -0.21");
                }
            }
        }
        pin ("GATE") {
            clock : "true";
            direction : "input";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.23, 0.65");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.32, 0.96", \
                        "0.48, 1.12");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.34, 1.02", \
                        "0.51, 1.19");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.36, 1.08", \
                        "0.54, 1.26");
                }
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.39, 1.17", \
                        "0.585, 1.365");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.31, 0.93", \
                        "0.465, 1.085");
                }
                fall_transition ("delay_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.17");
                    values("0.04, 0.12", \
                        "0.06, 0.14");
                }
            }
        }
        pin ("RESET_B") {
            clock : "false";
            direction : "input";
            timing () {
                related_pin : "GATE";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.12, -0.04, 0.14", \
                        "0.09, 0.16, 0.32");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "removal_falling";
                violation_delay_degrade_pct : 10.0;
                rise_constraint ("check_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.27, 0.31, 0.45", \
                        "0.38, 0.42, 0.56");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
                fall_constraint ("pulse_2") {
                    index_1("0.01, 1.5");
                    values("0.26, 0.63");
                }
            }
        }
    }
}
