HD_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}


def pin(name, direction, function=None):
    attributes = {"direction": direction}
    if function is not None:
        attributes["function"] = function
    return {"name": name, "attributes": attributes, "timing": []}


# the sequential groups of two shipped cells, as the conventions hold them

DFBBN = {
    "name": "sky130_fd_sc_hd__dfbbn_1",
    "sequential": {
        "group": "ff",
        "names": ["IQ", "IQ_N"],
        "attributes": {
            "clear": "!RESET_B",
            "clear_preset_var1": "H",
            "clear_preset_var2": "L",
            "clocked_on": "!CLK_N",
            "next_state": "D",
            "preset": "!SET_B",
        },
    },
    "pins": [
        pin("CLK_N", "input"),
        pin("D", "input"),
        pin("Q", "output", "IQ"),
        pin("Q_N", "output", "IQ_N"),
        pin("RESET_B", "input"),
        pin("SET_B", "input"),
    ],
}

DLRTP = {
    "name": "sky130_fd_sc_hd__dlrtp_1",
    "sequential": {
        "group": "latch",
        "names": ["IQ", "IQ_N"],
        "attributes": {"clear": "!RESET_B", "data_in": "D", "enable": "GATE"},
    },
    "pins": [pin("D", "input"), pin("GATE", "input"), pin("Q", "output", "IQ"), pin("RESET_B", "input")],
}
