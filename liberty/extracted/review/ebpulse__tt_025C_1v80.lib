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
    lu_table_template ("ebpulse_constraint_11x5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("ebpulse_constraint_11x6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("ebpulse_constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("ebpulse_constraint_4x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    lu_table_template ("ebpulse_constraint_4x6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("ebpulse_constraint_4x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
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

    cell ("sky130_fd_sc_hd__dfrtp_4") {
        area : 28.7776000000;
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
                    index_1("0.0100000000, 0.1097753906, 0.1219726563, 0.1341699219, 0.5000000000, 1.5000000000");
                    values("0.1947087439, 0.2005322596, 0.2032877604, 0.2236165365, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0896035156, 0.1692070312, 0.1880078125, 0.2068085937, 0.5000000000, 1.5000000000");
                    values("0.2341245917, 0.2537396146, 0.2993748702, 0.3133463542, 0.3446809896, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0021474917;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0021505889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021443944;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.0037732250;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0037600833;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037863667;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_11x6") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.6250000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.2073319754, -0.1457292983, -0.0559648120, 0.0455763026, 0.1498688402, 0.3608719688", \
                        "-0.2560403824, -0.1960649592, -0.1106771704, -0.0140574691, 0.0858230001, 0.2882637492", \
                        "-0.2774275095, -0.2181965097, -0.1343923551, -0.0394466618, 0.0585295824, 0.2572169518", \
                        "-0.2952239730, -0.2368336629, -0.1542863848, -0.0605771042, 0.0356266493, 0.2312759154", \
                        "-0.3235949997, -0.2667563198, -0.1859146570, -0.0950057430, -0.0007441822, 0.1904528121", \
                        "-0.3465637693, -0.2905141999, -0.2111692507, -0.1217241913, -0.0292954794, 0.1585840746", \
                        "-0.3669044597, -0.3108062447, -0.2328966742, -0.1442820825, -0.0533638433, 0.1317009012", \
                        "-0.3836403275, -0.3283116168, -0.2510727134, -0.1636599293, -0.0736681368, 0.1091127251", \
                        "-0.4107791985, -0.3563022011, -0.2804574370, -0.1943449101, -0.1061910185, 0.0731041011", \
                        "-0.4321547702, -0.3783300850, -0.3037343490, -0.2182401686, -0.1315808661, 0.0449855850", \
                        "-0.4493084560, -0.3957008129, -0.3220303488, -0.2374979147, -0.1514156421, 0.0226784875");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_3x3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2760723000, 0.4215931000, 0.6986789026", \
                        "0.4022018000, 0.5452813000, 0.8157624642", \
                        "0.4988294000, 0.6363718000, 0.8993405005");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.3638671875, 0.4042968750, 0.4447265625, 0.5000000000, 1.5000000000");
                    values("0.3433931400, 0.6364257518, 0.6738281250, 0.7412109375, 0.8333333333, 2.5000000000");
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

    cell ("sky130_fd_sc_hd__dlrtp_1") {
        area : 16.2656000000;
        cell_footprint : "sky130_fd_sc_hd__dlrtp";
        latch ("IQ","IQ_N") {
            clear : "!RESET_B";
            data_in : "D";
            enable : "GATE";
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
        pin ("D") {
            capacitance : 0.0020444028;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020506611;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020381444;
        }
        pin ("GATE") {
            capacitance : 0.0019908972;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0019952500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019865444;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1054687500, 0.1171875000, 0.1289062500, 0.5000000000, 1.5000000000");
                    values("0.1954908416, 0.1943142759, 0.1953125000, 0.2148437500, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.0022818722;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0022714500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022922944;
            timing () {
                related_pin : "GATE";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_4x8") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0403401487, -0.0227175776, -0.0113788887, 0.0027721226, 0.0168024878, 0.0217691469, 0.0221018284, 0.0134924613", \
                        "-0.1446425851, -0.1277364819, -0.1165453849, -0.1032803130, -0.0899322703, -0.0851848923, -0.0850017598, -0.0929387578", \
                        "-0.2201383283, -0.2042017911, -0.1937998164, -0.1820700136, -0.1705533722, -0.1664924024, -0.1664266280, -0.1747974893", \
                        "-0.4238305508, -0.4104354611, -0.4021194640, -0.3943768998, -0.3877940229, -0.3859857966, -0.3876272564, -0.3968923487");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "removal_falling";
                rise_constraint ("ebpulse_constraint_4x8") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0582988000, 0.0415529110, 0.0298070220, 0.0153935344, 0.0004896000, -0.0050839721, -0.0056575442, 0.0025703115", \
                        "0.1658975793, 0.1484547633, 0.1372619474, 0.1232771039, 0.1085827121, 0.1028547399, 0.1021267677, 0.1102538311", \
                        "0.2482663000, 0.2314397321, 0.2202381643, 0.2060592250, 0.1919902000, 0.1864008199, 0.1858114398, 0.1940076797", \
                        "0.4732629844, 0.4568182441, 0.4459985039, 0.4322058844, 0.4185201844, 0.4139854460, 0.4138257077, 0.4222562311");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.0951328125, 0.1057031250, 0.1162734375, 0.5000000000, 1.5000000000");
                    values("0.1027592904, 0.1664819568, 0.1761718750, 0.1937890625, 0.8333333333, 2.5000000000");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__sdfrtp_1") {
        area : 31.2800000000;
        cell_footprint : "sky130_fd_sc_hd__sdfrtp";
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
            capacitance : 0.0026725250;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0026763556;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0026686944;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.0839355469, 0.0932617188, 0.1025878906, 0.5000000000, 1.5000000000");
                    values("0.1482053951, 0.1527108917, 0.1554361979, 0.1709798177, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1726523437, 0.1918359375, 0.2110195312, 0.5000000000, 1.5000000000");
                    values("0.2738972087, 0.3086773749, 0.3197265625, 0.3516992187, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0018538167;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018535944;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018540389;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.0037277139;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0037140556;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037413722;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_11x5") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1780739752, -0.1136917661, -0.0368793031, 0.1324344684, 0.3041990481", \
                        "-0.2033395998, -0.1395756604, -0.0657176359, 0.0973804712, 0.2635199030", \
                        "-0.2259037508, -0.1630020404, -0.0914010581, 0.0667295396, 0.2278973030", \
                        "-0.2443700532, -0.1819486053, -0.1123411673, 0.0420490008, 0.1995212813", \
                        "-0.2593657866, -0.1974999336, -0.1293113865, 0.0223307679, 0.1765826283", \
                        "-0.2830627321, -0.2220769091, -0.1558784962, -0.0083856662, 0.1415016031", \
                        "-0.3015259835, -0.2411970075, -0.1765644293, -0.0327524853, 0.1137942310", \
                        "-0.3290531849, -0.2698941025, -0.2071154708, -0.0679196288, 0.0741867282", \
                        "-0.3483594060, -0.2899923072, -0.2286966100, -0.0924743103, 0.0463021265", \
                        "-0.3623116155, -0.3045553547, -0.2443410083, -0.1100881959, 0.0262594776", \
                        "-0.3722287642, -0.3149039216, -0.2553207824, -0.1227748965, 0.0119800053");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_4x3") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2572539000, 0.4049037000, 0.6846014338", \
                        "0.3291508781, 0.4756007898, 0.7514312941", \
                        "0.3668112000, 0.5113652000, 0.7840691328", \
                        "0.4316517000, 0.5713229000, 0.8356337216");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.2441425781, 0.2712695313, 0.2983964844, 0.5000000000, 1.5000000000");
                    values("0.2891396634, 0.4331281932, 0.4521158854, 0.4973274740, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("SCD") {
            capacitance : 0.0018359778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018259889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018459667;
        }
        pin ("SCE") {
            capacitance : 0.0039381139;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0039613889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039148389;
        }
    }
}
