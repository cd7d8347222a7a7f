// Written for the SDF tests, each single-valued check of state_reg[0] at its limit of zero
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "top")
  (VENDOR "ebpulse")
  (PROGRAM "ebpulse.sdf")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__dfrtp_1")
    (INSTANCE state_reg\[0\])
    (TIMINGCHECK
      (SETUP (posedge D) (posedge CLK) (0.0000000000:0.0000000000:0.0000000000))
      (HOLD (negedge D) (posedge CLK) (0.0000000000:0.0000000000:0.0000000000))
      (RECOVERY (posedge RESET_B) (posedge CLK) (0.0000000000:0.0000000000:0.0000000000))
      (REMOVAL (posedge RESET_B) (posedge CLK) (0.0000000000:0.0000000000:0.0000000000))
      (WIDTH (negedge RESET_B) (0.0000000000:0.0000000000:0.0000000000))
    )
  )
)
