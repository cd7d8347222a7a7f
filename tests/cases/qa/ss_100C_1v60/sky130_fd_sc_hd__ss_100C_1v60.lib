library ("ebpulse_qa_ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60;
        process : 1.0;
        temperature : 100.0;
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
    voltage_map("VPWR", 1.60);
    voltage_map("VGND", 0.0);
    voltage_map("VPB", 1.60);
    voltage_map("VNB", 0.0);
    driver_model : "ramp";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.60;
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
                    values("0.0750, 0.2125, 0.3125", \
                        "-0.0188, 0.1063, 0.1875", \
                        "-0.0625, 0.0563, 0.1313");
                }
                fall_constraint ("check_3_3") {
                    values("0.1375, 0.4000, 0.7875", \
                        "0.0063, 0.2563, 0.6250", \
                        "-0.1125, 0.1438, 0.5125");
                }
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.0;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("check_3_3") {
                    values("-0.0375, -0.1688, -0.2375", \
                        "0.0438, -0.0813, -0.1438", \
                        "0.0750, -0.0438, -0.1063");
                }
                fall_constraint ("check_3_3") {
                    values("-0.0500, -0.3000, -0.6188", \
                        "0.0875, -0.1563, -0.4875", \
                        "0.1875, -0.0563, -0.3875");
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
                    values("0.2630, 0.6651");
                }
                fall_constraint ("pulse_2") {
                    values("0.2363, 0.6378");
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
                    values("-0.1250, 0.0000, 0.0013", \
                        "0.1300, 0.1638, 0.1875", \
                        "0.2500, 0.3125, 0.3750");
                }
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0;
            }
            timing () {
                related_pin : "CLK";
                rise_constraint ("check_3_3") {
                    values("0.3875, 0.4500, 0.5250", \
                        "0.3625, 0.4250, 0.5000", \
                        "0.3250, 0.3750, 0.4625");
                }
                timing_type : "removal_rising";
                violation_delay_degrade_pct : 10.0;
            }
            timing () {
                related_pin : "RESET_B";
                fall_constraint ("pulse_2") {
                    values("0.3375, 0.7625");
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
                    values("0.3875, 0.6500", \
                        "0.4625, 0.7250");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                cell_fall ("delay_2_2") {
                    values("0.3500, 0.5875", \
                        "0.4125, 0.6375");
                }
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
