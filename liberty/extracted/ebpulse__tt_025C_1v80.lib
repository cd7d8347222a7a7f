library ("ebpulse__tt_025C_1v80") {
    technology("cmos");
    define(driver_model,library,string);
    define(violation_delay_degrade_pct,timing,string);
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        voltage : 1.8000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("ebpulse_constraint_10x4") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("ebpulse_constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("ebpulse_constraint_4x6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("ebpulse_constraint_6") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("ebpulse_constraint_7") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1.0000000000, 2.0000000000");
        index_2("1.0000000000, 2.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0240000000;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020675722;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0020698722;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020652722;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.0951328125, 0.1057031250, 0.1162734375, 0.5000000000, 1.5000000000");
                    values("0.1598280729, 0.1715680538, 0.1761718750, 0.1937890625, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0900341797, 0.1700683594, 0.1889648437, 0.2078613281, 0.5000000000, 1.5000000000");
                    values("0.2372564302, 0.2556679859, 0.3005703542, 0.3149414062, 0.3464355469, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0021474944;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021505889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021444000;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.0037735361;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0037600500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037870222;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_10x4") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.6250000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.2022868240, -0.0650222448, 0.0976043695, 0.2637154222", \
                        "-0.2517876756, -0.1211833252, 0.0314301084, 0.1874178051", \
                        "-0.2734609115, -0.1454721015, 0.0032793476, 0.1551941257", \
                        "-0.2915431549, -0.1654949455, -0.0202266258, 0.1288910352", \
                        "-0.3203050672, -0.1979066332, -0.0571156946, 0.0866640297", \
                        "-0.3438696592, -0.2230996382, -0.0855375161, 0.0546939493", \
                        "-0.3639010882, -0.2452280676, -0.1106986158, 0.0263267991", \
                        "-0.3806803846, -0.2634729848, -0.1312198451, 0.0034772565", \
                        "-0.4081203862, -0.2933728846, -0.1641321279, -0.0335406692", \
                        "-0.4466708223, -0.3346367136, -0.2101966221, -0.0849606092");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_3x3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2770098000, 0.4212806000, 0.6985222908", \
                        "0.4031686000, 0.5449688000, 0.8155241242", \
                        "0.4997669000, 0.6360593000, 0.8990338778");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.2510332031, 0.2789257813, 0.3068183594, 0.5000000000, 1.5000000000");
                    values("0.2968496654, 0.4451883427, 0.4648763021, 0.5113639323, 0.8333333333, 2.5000000000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__dfstp_2") {
        area : 26.2752000000;
        cell_footprint : "sky130_fd_sc_hd__dfstp";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            preset : "!SET_B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            capacitance : 0.0020585083;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0020608889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020561278;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1847109375, 0.2052343750, 0.2257578125, 0.5000000000, 1.5000000000");
                    values("0.3457831567, 0.3409363998, 0.3420572917, 0.3762630208, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0861582031, 0.1623164062, 0.1803515625, 0.1983867187, 0.5000000000, 1.5000000000");
                    values("0.2206303084, 0.2398649334, 0.2862309613, 0.3005859375, 0.3306445312, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0024720972;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0024749333;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0024692611;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SET_B") {
            capacitance : 0.0035879528;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0035739778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0036019278;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_4x6") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1398359000, -0.1145712731, -0.1033078352, -0.0930623675, -0.0954426380, -0.1116150535", \
                        "-0.2230062324, -0.1974598346, -0.1859877125, -0.1752214903, -0.1776889340, -0.1944036781", \
                        "-0.2720630098, -0.2459550776, -0.2341178257, -0.2232462080, -0.2248327817, -0.2412856690", \
                        "-0.3634331236, -0.3377701339, -0.3252212585, -0.3135796255, -0.3137602406, -0.3287874978");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_4x6") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1600176000, 0.1348583586, 0.1259491172, 0.1188783000, 0.1249359787, 0.1441186574", \
                        "0.2404271859, 0.2148022719, 0.2054273578, 0.1979406914, 0.2032029503, 0.2223310430", \
                        "0.2870846000, 0.2620068938, 0.2519291875, 0.2438164000, 0.2485108438, 0.2669552876", \
                        "0.3761927000, 0.3515646699, 0.3413116398, 0.3319870000, 0.3351051708, 0.3519733415");
                }
            }
            timing () {
                related_pin : "SET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.3061582031, 0.3401757812, 0.3741933594, 0.5000000000, 1.5000000000");
                    values("0.2420724661, 0.5333182591, 0.5669596354, 0.6236555990, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
}
