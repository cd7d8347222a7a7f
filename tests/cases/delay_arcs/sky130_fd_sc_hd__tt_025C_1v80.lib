library ("ebpulse_delay_arcs_tt_025C_1v80") {
    define(driver_model,library,string);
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
    lu_table_template ("delay_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01, 0.5, 1.5");
        index_2("0.0005, 0.013, 0.09");
    }
    lu_table_template ("delay_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.02, 0.8");
        index_2("0.0017, 0.06");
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
            direction : "input";
        }
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0035;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_3_3") {
                    values("0.3112, 0.3741, 0.8020", \
                        "0.3455, 0.4083, 0.8367", \
                        "0.4021, 0.4652, 0.8941");
                }
                cell_fall ("delay_3_3") {
                    values("0.3420, 0.3991, 0.7113", \
                        "0.3768, 0.4339, 0.7461", \
                        "0.4409, 0.4980, 0.8102");
                }
                rise_transition ("delay_3_3") {
                    values("0.0311, 0.1024, 0.8120", \
                        "0.0318, 0.1031, 0.8127", \
                        "0.0342, 0.1055, 0.8149");
                }
                fall_transition ("delay_3_3") {
                    values("0.0287, 0.0802, 0.4911", \
                        "0.0293, 0.0808, 0.4917", \
                        "0.0316, 0.0830, 0.4938");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                cell_fall ("delay_2_2") {
                    values("0.3301, 0.6102", \
                        "0.4105, 0.6907");
                }
                fall_transition ("delay_2_2") {
                    values("0.0402, 0.3506", \
                        "0.0431, 0.3535");
                }
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 26.272;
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
            direction : "input";
        }
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0036;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_2_2") {
                    values("0.3521, 0.4418", \
                        "0.4133, 0.5027");
                }
                cell_fall ("delay_2_2") {
                    values("0.3802, 0.4459", \
                        "0.4376, 0.5031");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "CLK";
                cell_rise ("delay_2_2") {
                    values("0.3601, 0.4497", \
                        "0.4212, 0.5104");
                }
                timing_sense : "non_unate";
                timing_type : "falling_edge";
            }
            timing () {
                related_pin : "RESET_B";
                cell_rise ("delay_2_2") {
                    values("0.3377, 0.6158", \
                        "0.4182, 0.6963");
                }
                cell_fall ("delay_2_2") {
                    values("0.3390, 0.6171", \
                        "0.4195, 0.6976");
                }
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfrbp_1") {
        area : 30.029;
        cell_footprint : "sky130_fd_sc_hd__dfrbp";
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
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("CLK") {
            capacitance : 0.0018;
            clock : "true";
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0034;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "RESET_B";
                cell_fall ("delay_2_2") {
                    values("0.3482, 0.6243", \
                        "0.4290, 0.7051");
                }
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            timing () {
                related_pin : "RESET_B";
                cell_rise ("delay_2_2") {
                    values("0.4017, 0.6830", \
                        "0.4822, 0.7636");
                }
                rise_transition ("delay_2_2") {
                    values("0.0455, 0.4012", \
                        "0.0487, 0.4046");
                }
                timing_sense : "negative_unate";
                timing_type : "preset";
            }
        }
    }

    cell ("sky130_fd_sc_hd__dlrtp_1") {
        area : 16.266;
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
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("GATE") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0015;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                cell_rise ("delay_2_2") {
                    values("0.2584, 0.5190", \
                        "0.3126, 0.5731");
                }
                cell_fall ("delay_2_2") {
                    values("0.2711, 0.4902", \
                        "0.3398, 0.5569");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "GATE";
                cell_rise ("delay_2_2") {
                    values("0.2911, 0.5473", \
                        "0.3507, 0.6069");
                }
                cell_fall ("delay_2_2") {
                    values("0.3044, 0.5216", \
                        "0.3712, 0.5884");
                }
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
            timing () {
                related_pin : "RESET_B";
                cell_fall ("delay_2_2") {
                    values("0.3155, 0.5327", \
                        "0.3890, 0.6062");
                }
                timing_sense : "positive_unate";
                timing_type : "clear";
            }
        }
    }
}
