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
    lu_table_template ("ebpulse_constraint_10x6") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6");
    }
    lu_table_template ("ebpulse_constraint_11x5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("ebpulse_constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("ebpulse_constraint_3x5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4, 5");
    }
    lu_table_template ("ebpulse_constraint_4x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    lu_table_template ("ebpulse_constraint_4x5") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4, 5");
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
    lu_table_template ("ebpulse_constraint_5x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3");
    }
    lu_table_template ("ebpulse_constraint_5x4") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4");
    }
    lu_table_template ("ebpulse_constraint_5x9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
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
    lu_table_template ("ebpulse_constraint_6x9") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("ebpulse_constraint_7") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("ebpulse_constraint_8x8") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3, 4, 5, 6, 7, 8");
        index_2("1, 2, 3, 4, 5, 6, 7, 8");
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

    cell ("sky130_fd_sc_hd__dfbbn_1") {
        area : 32.5312000000;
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
        pin ("CLK_N") {
            capacitance : 0.0018676028;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018695944;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018656111;
            timing () {
                related_pin : "CLK_N";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1166660156, 0.1296289063, 0.1425917969, 0.5000000000, 1.5000000000");
                    values("0.2228970735, 0.2148936785, 0.2160481771, 0.2376529948, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1821269531, 0.2023632812, 0.2225996094, 0.5000000000, 1.5000000000");
                    values("0.3065658833, 0.3263308617, 0.3372721354, 0.3709993490, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0018409083;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018431389;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018386778;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.0018676472;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018698000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018654944;
            timing () {
                related_pin : "CLK_N";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_8x8") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.6250000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0865234625, 0.1288081436, 0.1575828639, 0.1775580654, 0.1929337963, 0.2158954240, 0.2315350809, 0.2498023878", \
                        "-0.0392818750, 0.0026455474, 0.0317921506, 0.0514389649, 0.0672734837, 0.0898749693, 0.1056169771, 0.1240408264", \
                        "-0.0984046435, -0.0562160191, -0.0274073595, -0.0073882813, 0.0081342446, 0.0309508842, 0.0466258692, 0.0648762970", \
                        "-0.1500032131, -0.1076391357, -0.0789419119, -0.0588690541, -0.0431417373, -0.0205074751, -0.0049451867, 0.0132530420", \
                        "-0.1968581453, -0.1547959555, -0.1260967589, -0.1059800127, -0.0903052385, -0.0675661060, -0.0520759350, -0.0338562288", \
                        "-0.2401879688, -0.1978020521, -0.1691760227, -0.1488245080, -0.1336603787, -0.1105272618, -0.0951551018, -0.0769436772", \
                        "-0.3171719868, -0.2748514282, -0.2460910967, -0.2259625157, -0.2106274954, -0.1877005767, -0.1721023866, -0.1539229789", \
                        "-0.4479911987, -0.4056656142, -0.3769626455, -0.3569316581, -0.3415812000, -0.3185293794, -0.3030337926, -0.2847129048");
                }
            }
            timing () {
                related_pin : "CLK_N";
                timing_type : "removal_falling";
                rise_constraint ("ebpulse_constraint_5x9") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0793633000, 0.0372685017, 0.0089301734, -0.0107686133, -0.0254674000, -0.0466756753, -0.0610089505, -0.0700746667, -0.0760153829", \
                        "0.1917958012, 0.1492833351, 0.1211257277, 0.1015454145, 0.0869651012, 0.0655995445, 0.0517339878, 0.0422005530, 0.0364171182", \
                        "0.2917819000, 0.2494119723, 0.2213487734, 0.2016499867, 0.1869512000, 0.1654304247, 0.1514096495, 0.1420314333, 0.1364032171", \
                        "0.4457346977, 0.4036075887, 0.3752475087, 0.3557023796, 0.3411572505, 0.3196427456, 0.3056282407, 0.2964096813, 0.2903161218", \
                        "0.5678723812, 0.5254906112, 0.4974195687, 0.4780284750, 0.4630123812, 0.4416743735, 0.4278363657, 0.4182542612, 0.4124221566");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1502578125, 0.1669531250, 0.1836484375, 0.5000000000, 1.5000000000");
                    values("0.2222327906, 0.2671944111, 0.2782552083, 0.3060807292, 0.8333333333, 2.5000000000");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_setup_rising";
                rise_constraint ("ebpulse_constraint_4x5") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.1220430000, -0.0937039750, -0.0909899500, -0.0968119000, -0.1501343123", \
                        "-0.2002738031, -0.1700897062, -0.1624056094, -0.1639944187, -0.2138744277", \
                        "-0.2596862000, -0.2280927530, -0.2166653359, -0.2130195000, -0.2554083093", \
                        "-0.3869779000, -0.3522716727, -0.3364961148, -0.3254382000, -0.3505988922");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "non_seq_hold_rising";
                rise_constraint ("ebpulse_constraint_3x5") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.1437480000, 0.1164587750, 0.1154195500, 0.1239661000, 0.1861144068", \
                        "0.2899362000, 0.2602884000, 0.2506406000, 0.2493730000, 0.2965234561", \
                        "0.4400208000, 0.4071066988, 0.3926836656, 0.3833932000, 0.4121691276");
                }
            }
        }
        pin ("SET_B") {
            capacitance : 0.0037024250;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0036950111;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037098389;
            timing () {
                related_pin : "CLK_N";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6x9") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.3750000000, 1.5000000000");
                    values("-0.0601613040, -0.0205011462, 0.0071590115, 0.0282986945, 0.0452915200, 0.1028058057, 0.1372640157, 0.1585460517, 0.1824581370", \
                        "-0.1728664536, -0.1332388122, -0.1060119229, -0.0855129202, -0.0690741468, -0.0178872456, 0.0083982418, 0.0241443774, 0.0426800806", \
                        "-0.2228269809, -0.1835588614, -0.1565330132, -0.1364474470, -0.1201930125, -0.0718878015, -0.0491330924, -0.0356866902, -0.0199744991", \
                        "-0.2662580985, -0.2273447158, -0.2004445285, -0.1806727001, -0.1646916923, -0.1183022711, -0.0980494281, -0.0866427865, -0.0730764291", \
                        "-0.4075797450, -0.3693678483, -0.3433710943, -0.3240865466, -0.3088478865, -0.2669479065, -0.2515665548, -0.2442234120, -0.2361852031", \
                        "-0.5193532998, -0.4816121069, -0.4558703469, -0.4369345164, -0.4221812866, -0.3822447315, -0.3689173988, -0.3629386957, -0.3569599926");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "non_seq_setup_rising";
                rise_constraint ("ebpulse_constraint_5x3") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1437480000, 0.2899362000, 0.4401361240", \
                        "0.1164587750, 0.2602884000, 0.4072171494", \
                        "0.1154195500, 0.2506406000, 0.3927919807", \
                        "0.1239661000, 0.2493730000, 0.3835001395", \
                        "0.1862253000, 0.2965247062, 0.4124137698");
                }
            }
            timing () {
                related_pin : "SET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.1662617188, 0.3225234375, 0.3583593750, 0.3941953125, 0.5000000000, 1.5000000000");
                    values("0.2750760620, 0.3970371946, 0.5592262988, 0.5972656250, 0.6569921875, 0.8333333333, 2.5000000000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "non_seq_hold_rising";
                rise_constraint ("ebpulse_constraint_5x4") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.1220430000, -0.2002738031, -0.2596862000, -0.3869874031", \
                        "-0.0937039750, -0.1700897063, -0.2280927530, -0.3520988164", \
                        "-0.0909899500, -0.1624056094, -0.2166653359, -0.3362403680", \
                        "-0.0968119000, -0.1639944187, -0.2130195000, -0.3251243507", \
                        "-0.1499303562, -0.2134978266, -0.2556009563, -0.3505028271");
                }
            }
        }
    }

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
                    index_1("0.0100000000, 0.1158046875, 0.1286718750, 0.1415390625, 0.5000000000, 1.5000000000");
                    values("0.2191146682, 0.2134656594, 0.2144531250, 0.2358984375, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_7") {
                    index_1("0.0100000000, 0.0827128906, 0.1554257812, 0.1726953125, 0.1899648438, 0.5000000000, 1.5000000000");
                    values("0.2229839579, 0.2367558792, 0.2753088635, 0.2878255208, 0.3166080729, 0.8333333333, 2.5000000000");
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
            capacitance : 0.0036970083;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0036874222;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037065944;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_10x6") {
                    index_1("0.0100000000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.2116902992, -0.1691268962, -0.0861825639, 0.0107949076, 0.1113075141, 0.3159216595", \
                        "-0.2619696639, -0.2202855526, -0.1417748136, -0.0489994509, 0.0476698309, 0.2436468031", \
                        "-0.2838441228, -0.2425633745, -0.1657430117, -0.0744748528, 0.0202443128, 0.2128216458", \
                        "-0.3017724355, -0.2610135088, -0.1854818259, -0.0956042871, -0.0023176384, 0.1874761302", \
                        "-0.3303284105, -0.2906045952, -0.2170917003, -0.1292818438, -0.0380475457, 0.1476012417", \
                        "-0.3535738196, -0.3139488021, -0.2415849338, -0.1554721145, -0.0659882983, 0.1165985994", \
                        "-0.3889763269, -0.3502951365, -0.2802439064, -0.1960801628, -0.1089370564, 0.0690194836", \
                        "-0.4148570274, -0.3768899137, -0.3082353126, -0.2256343552, -0.1399075346, 0.0350326696", \
                        "-0.4347116648, -0.3971490131, -0.3295239735, -0.2478793061, -0.1636784074, 0.0088091866", \
                        "-0.4500588016, -0.4129300800, -0.3457436462, -0.2655147878, -0.1821945026, -0.0112126863");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_3x3") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2882598000, 0.4384681000, 0.7277064915", \
                        "0.4140768000, 0.5624688000, 0.8458911320", \
                        "0.5028919000, 0.6473093000, 0.9237044475");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.3612832031, 0.4014257812, 0.4415683594, 0.5000000000, 1.5000000000");
                    values("0.3391249272, 0.6320242074, 0.6690429688, 0.7359472656, 0.8333333333, 2.5000000000");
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
            capacitance : 0.0018642778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018689667;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018595889;
        }
        pin ("GATE") {
            capacitance : 0.0018679306;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0018701889;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018656722;
            timing () {
                related_pin : "GATE";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1149433594, 0.1277148438, 0.1404863281, 0.5000000000, 1.5000000000");
                    values("0.2171392458, 0.2114372148, 0.2128580729, 0.2341438802, 0.8333333333, 2.5000000000");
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
            capacitance : 0.0018116167;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018040944;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018191389;
            timing () {
                related_pin : "GATE";
                timing_type : "recovery_falling";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_4x8") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("-0.0404918742, -0.0234926810, -0.0116736692, 0.0032680132, 0.0194929219, 0.0264291957, 0.0286173052, 0.0245597815", \
                        "-0.1468863482, -0.1304330102, -0.1189699272, -0.1044825374, -0.0892690723, -0.0820973605, -0.0798137403, -0.0839642638", \
                        "-0.2252462868, -0.2096853794, -0.1989921225, -0.1857405517, -0.1716849105, -0.1648565226, -0.1629041979, -0.1670786910", \
                        "-0.4348712055, -0.4219448826, -0.4140278065, -0.4044592590, -0.3936144493, -0.3885828970, -0.3875951503, -0.3926531450");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "removal_falling";
                rise_constraint ("ebpulse_constraint_4x8") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.5000000000");
                    values("0.0601738000, 0.0431100548, 0.0310463097, 0.0152542969, -0.0023229000, -0.0104030299, -0.0128581599, -0.0077684197", \
                        "0.1693418566, 0.1519402073, 0.1401635580, 0.1243439984, 0.1069782187, 0.0989482323, 0.0965432458, 0.1012585195", \
                        "0.2535788000, 0.2364141714, 0.2248745428, 0.2093119937, 0.1919902000, 0.1839444625, 0.1815237250, 0.1860572500", \
                        "0.4822473594, 0.4655128617, 0.4544033640, 0.4393072219, 0.4225045594, 0.4146660488, 0.4124525382, 0.4174005170");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1003007813, 0.1114453125, 0.1225898438, 0.5000000000, 1.5000000000");
                    values("0.1073633424, 0.1758387499, 0.1857421875, 0.2043164063, 0.8333333333, 2.5000000000");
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
            capacitance : 0.0020490722;
            clock : "true";
            direction : "input";
            fall_capacitance : 0.0020541167;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020440278;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.0916875000, 0.1018750000, 0.1120625000, 0.5000000000, 1.5000000000");
                    values("0.1725686607, 0.1685597406, 0.1697916667, 0.1867708333, 0.8333333333, 2.5000000000");
                }
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.1528417969, 0.1698242187, 0.1868066406, 0.5000000000, 1.5000000000");
                    values("0.2504519018, 0.2736498530, 0.2830403646, 0.3113444010, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0018579667;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0018580333;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0018579000;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("RESET_B") {
            capacitance : 0.0036970250;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0036874167;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0037066333;
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                violation_delay_degrade_pct : 10.0000000000;
                rise_constraint ("ebpulse_constraint_11x5") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.1937500000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1796428766, -0.1334958632, -0.0636738470, 0.0964301744, 0.2601853282", \
                        "-0.2057669636, -0.1600309367, -0.0928729604, 0.0616370528, 0.2198386757", \
                        "-0.2284624391, -0.1830388928, -0.1182782180, 0.0317629991, 0.1852416247", \
                        "-0.2460225201, -0.2008297716, -0.1376474668, 0.0094706817, 0.1596570503", \
                        "-0.2602364654, -0.2152117997, -0.1534823621, -0.0092461417, 0.1384161858", \
                        "-0.2819623673, -0.2374029266, -0.1774475007, -0.0369122162, 0.1070290252", \
                        "-0.2983635146, -0.2541862979, -0.1954323087, -0.0578107752, 0.0834023085", \
                        "-0.3223024626, -0.2787169143, -0.2219873153, -0.0879130925, 0.0494046267", \
                        "-0.3378664741, -0.2945011141, -0.2389546432, -0.1071540821, 0.0280399101", \
                        "-0.3482882267, -0.3052960270, -0.2504281119, -0.1201575209, 0.0130143433", \
                        "-0.3548440907, -0.3117942484, -0.2574502324, -0.1282341009, 0.0041051549");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("ebpulse_constraint_4x3") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.2716289000, 0.4217787000, 0.7135437969", \
                        "0.3410196730, 0.4903160086, 0.7790090741", \
                        "0.3743112000, 0.5226152000, 0.8087660182", \
                        "0.4238392000, 0.5694479000, 0.8484074247");
                }
            }
            timing () {
                related_pin : "RESET_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.0000000000;
                fall_constraint ("ebpulse_constraint_6") {
                    index_1("0.0100000000, 0.2605078125, 0.2894531250, 0.3183984375, 0.5000000000, 1.5000000000");
                    values("0.3047638657, 0.4615992678, 0.4824218750, 0.5306640625, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("SCD") {
            capacitance : 0.0017890778;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0017818778;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0017962778;
        }
        pin ("SCE") {
            capacitance : 0.0038698278;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0038942556;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0038454000;
        }
    }
}
