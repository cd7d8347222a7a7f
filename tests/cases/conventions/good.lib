library ("ebpulse_case_tt_025C_1v80") {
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
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("ramp_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("check_2_3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("ramp_2_3") {
        index_1("0.02, 0.9");
        index_2("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values("0.0, 0.01, 0.02", \
            "0.0, 0.45, 0.9");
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
    slew_derate_from_library : 0.8;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 90.0;

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 0.0123;
            when : "RESET_B&CLK";
        }
        area : 21.5;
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
            capacitance : 0.0021;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.0020;
            clock : "false";
            direction : "input";
            max_transition : 1.25;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0017;
            clock : "true";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "CLK";
                rise_power ("scalar") {
                    values("0.031");
                }
            }
            timing () {
                related_output_pin : "Q";
                related_pin : "CLK";
                rise_constraint ("pulse_2") {
                    index_1("0.02, 0.9");
                    values("0.21, 0.64");
                }
                fall_constraint ("pulse_2") {
                    values("0.19, 0.61");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 12.5;
            }
        }
        pin ("RESET_B") {
            capacitance : 0.0033;
            rise_capacitance : 0.0034;
            fall_capacitance : 0.0032;
            clock : "false";
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                rise_constraint ("check_2_3") {
                    index_1("0.02, 0.9");
                    index_2("0.02, 0.45, 0.9");
                    values("-0.17, -0.08, 0.11", \
                        "0.06, 0.13, 0.29");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 12.5;
            }
            timing () {
                related_output_pin : "Q";
                related_pin : "RESET_B";
                fall_constraint ("pulse_2") {
                    index_1("0.02, 0.9");
                    values("0.27, 0.66");
                }
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 12.5;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.15;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_2_2") {
                    index_1("0.02, 0.9");
                    index_2("0.001, 0.08");
                    values("0.31, 0.52", \
                        "0.37, 0.58");
                }
                rise_transition ("delay_2_2") {
                    index_1("0.02, 0.9");
                    index_2("0.001, 0.08");
                    values("0.035, 0.41", \
                        "0.044, 0.42");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                fall_transition ("scalar") {
                    values("0.0");
                }
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
