VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
SITE unitcase
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.500 BY 2.800 ;
END unitcase
MACRO sky130_fd_sc_hd__dfrtp_1
  CLASS CORE ;
  FOREIGN sky130_fd_sc_hd__dfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.500 BY 2.800 ;
  SYMMETRY X Y R90 ;
  SITE unitcase ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.000 0.400 1.600 ;
    END
  END CLK
END sky130_fd_sc_hd__dfrtp_1
MACRO sky130_fd_sc_hd__dfstp_2
  CLASS CORE ;
  FOREIGN sky130_fd_sc_hd__dfstp_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 2.800 ;
  SITE unitcase ;
END sky130_fd_sc_hd__dfstp_2
END LIBRARY
