VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO kodyn_cpg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kodyn_cpg 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.3 1.47 3.46 1.495 ;
        RECT 3.93 1.47 4.09 1.495 ;
        RECT 3.3 1.495 3.735 1.705 ;
        RECT 3.735 1.495 3.945 1.825 ;
        RECT 3.945 1.495 4.09 1.73 ;
        RECT 3.3 1.705 3.46 1.73 ;
    END
  END CLK
  PIN FB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.12 2.55 5.47 2.81 ;
        RECT 5.175 2.81 5.385 3.085 ;
    END
  END FB
  PIN PN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.29 0.76 5.45 2.34 ;
        RECT 4.27 1.495 5.29 1.705 ;
        RECT 4.27 1.705 4.43 2.34 ;
        RECT 4.655 1.705 4.945 1.785 ;
    END
  END PN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.76 2.18 3.92 3.56 ;
        RECT 4.78 2.18 4.94 3.56 ;
        RECT 1.14 2.23 1.3 3.56 ;
        RECT 2.45 2.23 2.61 3.56 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.14 0.22 1.3 0.76 ;
        RECT 2.45 0.22 2.61 0.76 ;
        RECT 3.76 0.22 3.92 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.34 0.5 0.5 3.15 ;
      RECT 1.65 0.5 1.81 2.34 ;
      RECT 2.96 0.5 3.12 2.34 ;
      RECT 0.68 1.47 0.84 1.495 ;
      RECT 1.99 1.47 2.15 1.495 ;
      RECT 0.68 1.495 1.65 1.705 ;
      RECT 1.99 1.495 2.96 1.705 ;
      RECT 0.68 1.705 0.84 1.73 ;
      RECT 1.99 1.705 2.15 1.73 ;
  END
END kodyn_cpg

END LIBRARY
