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
    lu_table_template ("ebpulse_constraint_10x5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5");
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
    lu_table_template ("ebpulse_constraint_6x7") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6, 7");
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
            capacitance : 0.0018677083;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018696667;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018657500;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.0977167969, 0.1085742187, 0.1194316406, 0.5000000000, 1.5000000000");
                    values("0.1794055000, 0.1781737560, 0.1809570312, 0.1990527344, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0831435547, 0.1562871094, 0.1736523437, 0.1910175781, 0.5000000000, 1.5000000000");
                    values("0.2265155505, 0.2391042823, 0.2768704778, 0.2894205729, 0.3183626302, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0018414500;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018431333;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018397667;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.0036970389;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0036874444;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037066333;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_10x5") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.6250000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.2043643259, -0.1587820638, -0.0914721706, 0.0630450564, 0.2214857924", \
                        "-0.2553182458, -0.2110582403, -0.1484995558, -0.0032673767, 0.1454848418", \
                        "-0.2775936430, -0.2335232457, -0.1728771517, -0.0316411696, 0.1132341191", \
                        "-0.2956238110, -0.2522723180, -0.1931320267, -0.0547776009, 0.0872242993", \
                        "-0.3247414487, -0.2817834731, -0.2250006196, -0.0912190495, 0.0460282482", \
                        "-0.3483438436, -0.3054508462, -0.2496833957, -0.1192760947, 0.0146192251", \
                        "-0.3679607268, -0.3254914420, -0.2712251270, -0.1435315507, -0.0125632798", \
                        "-0.3842562785, -0.3420931833, -0.2887824181, -0.1629251194, -0.0343311185", \
                        "-0.4102447882, -0.3688584307, -0.3170256639, -0.1948174009, -0.0692298776", \
                        "-0.4461739791, -0.4050882906, -0.3549149364, -0.2369275223, -0.1162161641");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_3x3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2891973000, 0.4384681000, 0.7276505256", \
                        "0.4147311000, 0.5624688000, 0.8457956479", \
                        "0.5033899469, 0.6474948469, 0.9238548219");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.2605078125, 0.2894531250, 0.3183984375, 0.5000000000, 1.5000000000");
                    values("0.3051125872, 0.4616254259, 0.4824218750, 0.5306640625, 0.8333333333, 2.5000000000");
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
            capacitance : 0.0018676833;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018695556;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018658111;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1847109375, 0.2052343750, 0.2257578125, 0.5000000000, 1.5000000000");
                    values("0.3500893446, 0.3417527273, 0.3420572917, 0.3762630208, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0852968750, 0.1605937500, 0.1784375000, 0.1962812500, 0.5000000000, 1.5000000000");
                    values("0.2391979669, 0.2485206261, 0.2849883349, 0.2973958333, 0.3271354167, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0020000556;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0020020167;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0019980944;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SET_B") {
            capacitance : 0.0036971833;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0036874333;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037069333;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6x7") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.1255161572, -0.0968236913, -0.0812523881, -0.0637330015, -0.0560479301, -0.0543528212, -0.0615572337", \
                        "-0.1733067507, -0.1445132903, -0.1289187647, -0.1114535214, -0.1039268073, -0.1023673198, -0.1097202876", \
                        "-0.2097666959, -0.1813505317, -0.1657462440, -0.1484218121, -0.1413845561, -0.1398551890, -0.1469824498", \
                        "-0.2578502089, -0.2290281495, -0.2136884890, -0.1965655013, -0.1891764632, -0.1877092176, -0.1952640816", \
                        "-0.3138118779, -0.2850297876, -0.2694938323, -0.2526091424, -0.2451616328, -0.2436973850, -0.2515729853", \
                        "-0.3443630026, -0.3156850689, -0.3001401004, -0.2831135764, -0.2758191829, -0.2743959311, -0.2820549905");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_4x6") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1450176000, 0.1171829057, 0.1031018250, 0.0879408000, 0.0813302699, 0.0897197398", \
                        "0.2263214906, 0.1983847859, 0.1842521000, 0.1690830277, 0.1625272027, 0.1709174417", \
                        "0.2727096000, 0.2447510860, 0.2306073672, 0.2153789000, 0.2088119325, 0.2172449649", \
                        "0.3568177000, 0.3290115832, 0.3149449594, 0.2997995000, 0.2929179175, 0.3016613351");
                }
            }
            timing () {
                related_pin : "SET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.3440566406, 0.3822851562, 0.4205136719, 0.5000000000, 1.5000000000");
                    values("0.2762420318, 0.5996153600, 0.6371419271, 0.7008561198, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
}
