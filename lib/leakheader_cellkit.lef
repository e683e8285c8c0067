# leakheader_cellkit: library LEF written by cellkit.views.lef from the generated
# layouts (do not edit; regenerate with python -m cellkit.views)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE LhcSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END LhcSite

MACRO lhc_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN lhc_fill_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.48 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VSS
END lhc_fill_1

MACRO lhc_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN lhc_fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.96 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END lhc_fill_2

MACRO lhc_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN lhc_fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 1.87 0.87 2.03 ;
      RECT 0.3 2.65 0.87 2.81 ;
      RECT 1.05 1.87 1.62 2.03 ;
      RECT 1.05 2.65 1.62 2.81 ;
  END
END lhc_fill_4

MACRO lhc_fill_1_vddl
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN lhc_fill_1_vddl 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.48 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 0.48 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      POLYGON 0.4 2.62 0.4 2.65 0.375 2.65 0.375 4.555 0.48 4.555 0.48 2.62 ;
  END
END lhc_fill_1_vddl

MACRO lhc_fill_2_vddl
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN lhc_fill_2_vddl 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.96 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 0.96 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      POLYGON 0.88 2.62 0.88 2.65 0.855 2.65 0.855 4.555 0.96 4.555 0.96 2.62 ;
  END
END lhc_fill_2_vddl

MACRO lhc_fill_4_vddl
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN lhc_fill_4_vddl 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 1.92 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      RECT 0.3 1.87 0.87 2.03 ;
      RECT 0.3 2.65 0.87 2.81 ;
      RECT 1.05 1.87 1.62 2.03 ;
      RECT 1.05 2.65 1.62 2.81 ;
      POLYGON 1.84 2.62 1.84 2.65 1.815 2.65 1.815 4.555 1.92 4.555 1.92 2.62 ;
  END
END lhc_fill_4_vddl

MACRO lhc_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_inv_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.38 0.615 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 0.5 1.125 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 1.92 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      RECT 0.405 3.46 0.615 4.555 ;
      RECT 0.43 0.24 0.59 1.2 ;
      POLYGON 1.84 2.62 1.84 2.65 1.815 2.65 1.815 4.555 1.92 4.555 1.92 2.62 ;
  END
END lhc_inv_1

MACRO lhc_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_inv_2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.38 0.615 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 0.5 1.125 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 2.4 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 2.4 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      RECT 0.405 3.46 0.615 4.555 ;
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 1.425 1.87 1.995 2.03 ;
      RECT 1.425 2.65 1.995 2.81 ;
      RECT 1.425 3.46 1.635 4.555 ;
      RECT 1.45 0.24 1.61 1.2 ;
      POLYGON 2.32 2.62 2.32 2.65 2.295 2.65 2.295 4.555 2.4 4.555 2.4 2.62 ;
  END
END lhc_inv_2

MACRO lhc_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_inv_4 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.38 0.615 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 0.5 1.125 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 3.36 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 3.36 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.36 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      RECT 0.405 3.46 0.615 4.555 ;
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 1.425 3.46 1.635 4.555 ;
      RECT 1.45 0.24 1.61 1.2 ;
      POLYGON 1.935 0.5 1.935 2.235 1.125 2.235 1.125 2.445 1.935 2.445 1.935 4.54 2.145 4.54 2.145 0.5 ;
      RECT 2.415 1.87 2.985 2.03 ;
      RECT 2.415 2.65 2.985 2.81 ;
      RECT 2.445 3.46 2.655 4.555 ;
      RECT 2.47 0.24 2.63 1.2 ;
      POLYGON 3.28 2.62 3.28 2.65 3.255 2.65 3.255 4.555 3.36 4.555 3.36 2.62 ;
  END
END lhc_inv_4

MACRO lhc_inv_1_vdd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_inv_1_vdd 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.38 0.615 3.28 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 0.5 1.125 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 0.43 3.46 0.59 4.8 ;
  END
END lhc_inv_1_vdd

END LIBRARY
