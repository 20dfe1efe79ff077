VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ru_landing_rule_width
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ru_landing_rule_width 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1 1.305 1.7 ;
    END
  END A
  OBS
    LAYER Metal2 DESIGNRULEWIDTH 0.2 ;
      RECT 0.6 1.86 1.8 2.06 ;
  END
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
END ru_landing_rule_width

END LIBRARY
