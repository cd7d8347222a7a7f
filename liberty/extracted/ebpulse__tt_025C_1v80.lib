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
    lu_table_template ("ebpulse_constraint_9x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2("1, 2, 3");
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
                    values("0.1596361432, 0.1716469677, 0.1761718750, 0.1937890625, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0900341797, 0.1700683594, 0.1889648437, 0.2078613281, 0.5000000000, 1.5000000000");
                    values("0.2373045000, 0.2555804566, 0.3005294309, 0.3149414062, 0.3464355469, 0.8333333333, 2.5000000000");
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
                rise_constraint ("ebpulse_constraint_9x3") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.6250000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.2022871188, -0.0651224438, 0.2640144488", \
                        "-0.2914062766, -0.1655465746, 0.1289444498", \
                        "-0.3203316341, -0.1977762516, 0.0868211517", \
                        "-0.3435534000, -0.2228437781, 0.0550844202", \
                        "-0.3637251182, -0.2451403648, 0.0264604507", \
                        "-0.3807718364, -0.2636146795, 0.0034806441", \
                        "-0.4079312359, -0.2933664183, -0.0335771012", \
                        "-0.4294320867, -0.3164484839, -0.0622727436", \
                        "-0.4465579375, -0.3349791562, -0.0845915765");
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
                    values("0.1948240924, 0.2005244391, 0.2032877604, 0.2236165365, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0896035156, 0.1692070312, 0.1880078125, 0.2068085937, 0.5000000000, 1.5000000000");
                    values("0.2341795000, 0.2534789842, 0.2991882887, 0.3133463542, 0.3446809896, 0.8333333333, 2.5000000000");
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
                    values("0.3458764134, 0.3409417726, 0.3420572917, 0.3762630208, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0861582031, 0.1623164062, 0.1803515625, 0.1983867187, 0.5000000000, 1.5000000000");
                    values("0.2208364000, 0.2397706117, 0.2863385378, 0.3005859375, 0.3306445312, 0.8333333333, 2.5000000000");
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
                    values("-0.1398359000, -0.1145571613, -0.1030284227, -0.0931888000, -0.0952032699, -0.1115927398", \
                        "-0.2233539875, -0.1972454369, -0.1859657717, -0.1753596930, -0.1776779633, -0.1942619551", \
                        "-0.2718151000, -0.2457650063, -0.2340899125, -0.2230391000, -0.2247340767, -0.2414290534", \
                        "-0.3633939000, -0.3377891961, -0.3253094922, -0.3136510000, -0.3136991525, -0.3287473049");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_4x6") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1600176000, 0.1348583586, 0.1259491172, 0.1188783000, 0.1249359787, 0.1441186574", \
                        "0.2404271859, 0.2146831691, 0.2051787708, 0.1979406914, 0.2031356980, 0.2223310430", \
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
                    values("0.2421252005, 0.5333886719, 0.5669596354, 0.6236555990, 0.8333333333, 2.5000000000");
                }
            }
        }
    }
}
