library ("ebpulse_qa_tt_025C_1v80") {
    define(driver_model,library,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "ff");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0;
        temperature : 25.01;
        tree_type : "balanced_tree";
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition";
        index_1("0.03, 0.3");
    }
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 1.5");
        index_2("0.001, 0.08");
    }
    lu_table_template ("ramp_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("check_3_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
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
    voltage_map("VPB", 1.80);
    voltage_map("VNB", 0.0);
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
        area : 25.024;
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
        pin ("D") {
            capacitance : 0.0019;
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                rise_constraint ("check_3_3") {
                    values("0.060, 0.170, 0.250", \
                        "-0.015, 0.085, 0.150", \
                        "-0.050, 0.045, 0.105");
                }
                fall_constraint ("check_3_3") {
                    values("0.110, 0.320, 0.630", \
                        "0.005, 0.205, 0.500", \
                        "-0.090, 0.115, 0.410");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("check_3_3") {
                    values("-0.030, -0.135, -0.190", \
                        "0.035, -0.065, -0.115", \
                        "0.060, -0.035, -0.085");
                }
                fall_constraint ("check_3_3") {
                    values("-0.040, -0.240, -0.495", \
                        "0.070, -0.125, -0.390", \
                        "0.150, -0.045, -0.310");
                }
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.0;
            }
        }
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                rise_constraint ("pulse_2") {
                    values("0.2104, 0.5321");
                }
                fall_constraint ("pulse_2") {
                    values("0.1890, 0.5102");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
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
                rise_constraint ("check_3_3") {
                    values("-0.100, 0.000, 0.001", \
                        "0.104, 0.131, 0.150", \
                        "0.200, 0.250, 0.300");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("check_3_3") {
                    values("0.310, 0.360, 0.420", \
                        "0.290, 0.340, 0.400", \
                        "0.260, 0.300, 0.370");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0;
            }
            timing () {
                related_pin : "RESET_B";
                fall_constraint ("pulse_2") {
                    values("0.2700, 0.6100");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_2_2") {
                    values("0.31, 0.52", \
                        "0.37, 0.58");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                cell_fall ("delay_2_2") {
                    values("0.28, 0.47", \
                        "0.33, 0.51");
                }
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
