// Written for the SDF tests, with the IOPATH of _2_ gives its fall delay without parentheses
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "top")
  (VENDOR "ebpulse")
  (PROGRAM "ebpulse.sdf")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_1")
    (INSTANCE _2_)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (0.1646666667:0.1646666667:0.1646666667) 0.0584353741:0.0584353741:0.0584353741)
      )
    )
  )
)
