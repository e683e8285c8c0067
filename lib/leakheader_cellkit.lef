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

MACRO lhc_aoi21_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_aoi21_1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 1.38 0.985 3.28 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.285 1.38 1.495 3.28 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.325 1.38 2.535 3.28 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.935 2.235 2.145 4.54 ;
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
      RECT 0.405 0.5 0.615 1.2 ;
      RECT 0.405 3.46 0.615 4.54 ;
      RECT 0.94 3.46 1.1 4.8 ;
      RECT 1.425 3.46 1.635 4.54 ;
      RECT 1.45 0.24 1.61 1.2 ;
      RECT 1.935 0.5 2.145 2.235 ;
    LAYER Metal2 ;
      RECT 0.365 0.955 2.185 1.155 ;
      RECT 0.365 3.505 1.675 3.705 ;
  END
END lhc_aoi21_1

MACRO lhc_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_buf_2 0 0 ;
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
        RECT 1.935 0.5 2.145 4.54 ;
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
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 0.43 3.46 0.59 4.8 ;
      POLYGON 0.915 0.5 0.915 4.54 1.125 4.54 1.125 2.445 1.425 2.445 1.425 3.28 1.635 3.28 1.635 1.38 1.425 1.38 1.425 2.235 1.125 2.235 1.125 0.5 ;
      RECT 1.45 0.24 1.61 1.2 ;
      RECT 1.45 3.46 1.61 4.8 ;
      RECT 2.415 1.87 2.985 2.03 ;
      RECT 2.415 2.65 2.985 2.81 ;
      RECT 2.47 0.24 2.63 1.2 ;
      RECT 2.47 3.46 2.63 4.8 ;
  END
END lhc_buf_2

MACRO lhc_buf_2_vddl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_buf_2_vddl 0 0 ;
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
        RECT 1.935 0.5 2.145 4.54 ;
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
      POLYGON 0.915 0.5 0.915 4.54 1.125 4.54 1.125 2.445 1.425 2.445 1.425 3.28 1.635 3.28 1.635 1.38 1.425 1.38 1.425 2.235 1.125 2.235 1.125 0.5 ;
      RECT 1.425 3.46 1.635 4.555 ;
      RECT 1.45 0.24 1.61 1.2 ;
      RECT 2.415 1.87 2.985 2.03 ;
      RECT 2.415 2.65 2.985 2.81 ;
      RECT 2.445 3.46 2.655 4.555 ;
      RECT 2.47 0.24 2.63 1.2 ;
      POLYGON 3.28 2.62 3.28 2.65 3.255 2.65 3.255 4.555 3.36 4.555 3.36 2.62 ;
  END
END lhc_buf_2_vddl

MACRO lhc_dfrn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_dfrn_1 0 0 ;
  SIZE 16.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.14 1.01 3.7 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 0.5 2.425 1.435 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.78 1.14 6.99 3.7 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.025 0.5 14.235 4.54 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.325 0.5 15.535 4.54 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 16.32 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 16.32 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.405 0.5 0.615 4.54 ;
      RECT 1.08 0.24 1.24 0.96 ;
      RECT 1.08 3.88 1.24 4.8 ;
      RECT 1.31 1.14 1.52 3.7 ;
      RECT 1.705 0.5 1.915 4.54 ;
      RECT 2.24 3.88 2.4 4.8 ;
      RECT 2.61 1.14 2.82 3.7 ;
      RECT 3.005 0.5 3.215 2.785 ;
      RECT 3.4 1.14 3.61 3.7 ;
      RECT 3.795 2.495 4.005 4.54 ;
      RECT 4.19 1.14 4.4 3.7 ;
      RECT 4.585 1.145 4.795 4.54 ;
      RECT 4.61 0.24 4.77 0.96 ;
      RECT 5.105 1.87 5.675 2.03 ;
      RECT 5.105 2.65 5.675 2.81 ;
      RECT 5.76 0.24 5.92 0.96 ;
      RECT 5.76 3.88 5.92 4.8 ;
      RECT 5.99 1.14 6.2 3.7 ;
      RECT 6.385 3.395 6.595 4.54 ;
      RECT 7.175 0.5 7.385 3.685 ;
      RECT 7.2 3.88 7.36 4.8 ;
      RECT 7.57 1.87 8.14 2.03 ;
      RECT 7.57 2.65 8.14 2.81 ;
      RECT 8.325 0.5 8.535 1.435 ;
      RECT 8.325 2.945 8.535 4.54 ;
      RECT 8.72 1.14 8.93 3.7 ;
      RECT 9.115 0.5 9.325 3.235 ;
      RECT 9.51 1.14 9.72 3.7 ;
      RECT 9.79 3.88 9.95 4.8 ;
      RECT 10.02 1.14 10.23 3.7 ;
      RECT 10.3 0.24 10.46 0.96 ;
      RECT 10.53 1.14 10.74 3.7 ;
      RECT 10.925 0.5 11.135 1.435 ;
      RECT 10.925 2.945 11.135 4.54 ;
      RECT 11.46 0.24 11.62 0.96 ;
      RECT 11.46 3.88 11.62 4.8 ;
      RECT 11.69 1.14 11.9 3.7 ;
      RECT 12.085 1.595 12.295 4.54 ;
      RECT 12.48 1.14 12.69 3.7 ;
      RECT 12.875 0.5 13.085 1.885 ;
      RECT 12.9 3.88 13.06 4.8 ;
      RECT 13.27 1.87 13.84 2.03 ;
      RECT 13.27 2.65 13.84 2.81 ;
      RECT 14.42 1.14 14.63 3.7 ;
      RECT 14.7 0.24 14.86 0.96 ;
      RECT 14.7 3.88 14.86 4.8 ;
      RECT 14.93 1.14 15.14 3.7 ;
    LAYER Metal2 ;
      RECT 0.365 1.64 10.27 1.84 ;
      RECT 1.665 2.09 8.97 2.29 ;
      RECT 2.175 1.19 4.835 1.39 ;
      RECT 2.965 2.54 6.24 2.74 ;
      RECT 3.36 3.44 9.76 3.64 ;
      RECT 6.74 2.54 12.73 2.74 ;
      RECT 8.285 1.19 11.175 1.39 ;
      RECT 8.285 2.99 15.18 3.19 ;
      RECT 10.49 1.64 14.67 1.84 ;
  END
END lhc_dfrn_1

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

MACRO lhc_header_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN lhc_header_1 0 0 ;
  SIZE 53.76 BY 10.08 ;
  SYMMETRY X Y ;
  PIN VDDL
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 0.495 4.56 ;
        RECT 0 5.52 0.495 5.82 ;
        RECT 53.265 4.26 53.76 4.56 ;
        RECT 53.265 5.52 53.76 5.82 ;
    END
  END VDDL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.28 5.28 ;
        RECT 52.48 4.8 53.76 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 53.76 0.24 ;
        RECT 0 9.84 53.76 10.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.46 0.24 1.62 9.84 ;
      POLYGON 3.215 1.59 3.215 1.75 3.26 1.75 3.26 8.33 3.215 8.33 3.215 8.49 25.235 8.49 25.235 8.33 25.19 8.33 25.19 1.75 25.235 1.75 25.235 1.59 ;
      POLYGON 4.6 2.41 4.6 3.635 4.575 3.635 4.575 3.925 4.6 3.925 4.6 6.155 4.575 6.155 4.575 6.445 4.6 6.445 4.6 7.67 4.76 7.67 4.76 6.445 4.785 6.445 4.785 6.155 4.76 6.155 4.76 3.925 4.785 3.925 4.785 3.635 4.76 3.635 4.76 2.41 ;
      POLYGON 6.26 2.41 6.26 3.635 6.235 3.635 6.235 3.925 6.26 3.925 6.26 6.155 6.235 6.155 6.235 6.445 6.26 6.445 6.26 7.67 6.42 7.67 6.42 6.445 6.445 6.445 6.445 6.155 6.42 6.155 6.42 3.925 6.445 3.925 6.445 3.635 6.42 3.635 6.42 2.41 ;
      POLYGON 7.92 2.41 7.92 3.635 7.895 3.635 7.895 3.925 7.92 3.925 7.92 6.155 7.895 6.155 7.895 6.445 7.92 6.445 7.92 7.67 8.08 7.67 8.08 6.445 8.105 6.445 8.105 6.155 8.08 6.155 8.08 3.925 8.105 3.925 8.105 3.635 8.08 3.635 8.08 2.41 ;
      POLYGON 9.58 2.41 9.58 3.635 9.555 3.635 9.555 3.925 9.58 3.925 9.58 6.155 9.555 6.155 9.555 6.445 9.58 6.445 9.58 7.67 9.74 7.67 9.74 6.445 9.765 6.445 9.765 6.155 9.74 6.155 9.74 3.925 9.765 3.925 9.765 3.635 9.74 3.635 9.74 2.41 ;
      POLYGON 11.24 2.41 11.24 3.635 11.215 3.635 11.215 3.925 11.24 3.925 11.24 6.155 11.215 6.155 11.215 6.445 11.24 6.445 11.24 7.67 11.4 7.67 11.4 6.445 11.425 6.445 11.425 6.155 11.4 6.155 11.4 3.925 11.425 3.925 11.425 3.635 11.4 3.635 11.4 2.41 ;
      POLYGON 12.9 2.41 12.9 3.635 12.875 3.635 12.875 3.925 12.9 3.925 12.9 6.155 12.875 6.155 12.875 6.445 12.9 6.445 12.9 7.67 13.06 7.67 13.06 6.445 13.085 6.445 13.085 6.155 13.06 6.155 13.06 3.925 13.085 3.925 13.085 3.635 13.06 3.635 13.06 2.41 ;
      POLYGON 14.56 2.41 14.56 3.635 14.535 3.635 14.535 3.925 14.56 3.925 14.56 6.155 14.535 6.155 14.535 6.445 14.56 6.445 14.56 7.67 14.72 7.67 14.72 6.445 14.745 6.445 14.745 6.155 14.72 6.155 14.72 3.925 14.745 3.925 14.745 3.635 14.72 3.635 14.72 2.41 ;
      POLYGON 16.22 2.41 16.22 3.635 16.195 3.635 16.195 3.925 16.22 3.925 16.22 6.155 16.195 6.155 16.195 6.445 16.22 6.445 16.22 7.67 16.38 7.67 16.38 6.445 16.405 6.445 16.405 6.155 16.38 6.155 16.38 3.925 16.405 3.925 16.405 3.635 16.38 3.635 16.38 2.41 ;
      POLYGON 17.88 2.41 17.88 3.635 17.855 3.635 17.855 3.925 17.88 3.925 17.88 6.155 17.855 6.155 17.855 6.445 17.88 6.445 17.88 7.67 18.04 7.67 18.04 6.445 18.065 6.445 18.065 6.155 18.04 6.155 18.04 3.925 18.065 3.925 18.065 3.635 18.04 3.635 18.04 2.41 ;
      POLYGON 19.54 2.41 19.54 3.635 19.515 3.635 19.515 3.925 19.54 3.925 19.54 6.155 19.515 6.155 19.515 6.445 19.54 6.445 19.54 7.67 19.7 7.67 19.7 6.445 19.725 6.445 19.725 6.155 19.7 6.155 19.7 3.925 19.725 3.925 19.725 3.635 19.7 3.635 19.7 2.41 ;
      POLYGON 21.2 2.41 21.2 3.635 21.175 3.635 21.175 3.925 21.2 3.925 21.2 6.155 21.175 6.155 21.175 6.445 21.2 6.445 21.2 7.67 21.36 7.67 21.36 6.445 21.385 6.445 21.385 6.155 21.36 6.155 21.36 3.925 21.385 3.925 21.385 3.635 21.36 3.635 21.36 2.41 ;
      POLYGON 22.86 2.41 22.86 3.635 22.835 3.635 22.835 3.925 22.86 3.925 22.86 6.155 22.835 6.155 22.835 6.445 22.86 6.445 22.86 7.67 23.02 7.67 23.02 6.445 23.045 6.445 23.045 6.155 23.02 6.155 23.02 3.925 23.045 3.925 23.045 3.635 23.02 3.635 23.02 2.41 ;
      POLYGON 24.52 2.41 24.52 3.635 24.495 3.635 24.495 3.925 24.52 3.925 24.52 6.155 24.495 6.155 24.495 6.445 24.52 6.445 24.52 7.67 24.68 7.67 24.68 6.445 24.705 6.445 24.705 6.155 24.68 6.155 24.68 3.925 24.705 3.925 24.705 3.635 24.68 3.635 24.68 2.41 ;
      POLYGON 28.325 1.59 28.325 1.75 28.37 1.75 28.37 8.33 28.325 8.33 28.325 8.49 50.345 8.49 50.345 8.33 50.3 8.33 50.3 1.75 50.345 1.75 50.345 1.59 ;
      POLYGON 29.71 2.41 29.71 4.265 29.685 4.265 29.685 4.555 29.71 4.555 29.71 5.525 29.685 5.525 29.685 5.815 29.71 5.815 29.71 7.67 29.87 7.67 29.87 5.815 29.895 5.815 29.895 5.525 29.87 5.525 29.87 4.555 29.895 4.555 29.895 4.265 29.87 4.265 29.87 2.41 ;
      POLYGON 31.37 2.41 31.37 4.265 31.345 4.265 31.345 4.555 31.37 4.555 31.37 5.525 31.345 5.525 31.345 5.815 31.37 5.815 31.37 7.67 31.53 7.67 31.53 5.815 31.555 5.815 31.555 5.525 31.53 5.525 31.53 4.555 31.555 4.555 31.555 4.265 31.53 4.265 31.53 2.41 ;
      POLYGON 33.03 2.41 33.03 4.265 33.005 4.265 33.005 4.555 33.03 4.555 33.03 5.525 33.005 5.525 33.005 5.815 33.03 5.815 33.03 7.67 33.19 7.67 33.19 5.815 33.215 5.815 33.215 5.525 33.19 5.525 33.19 4.555 33.215 4.555 33.215 4.265 33.19 4.265 33.19 2.41 ;
      POLYGON 34.69 2.41 34.69 4.265 34.665 4.265 34.665 4.555 34.69 4.555 34.69 5.525 34.665 5.525 34.665 5.815 34.69 5.815 34.69 7.67 34.85 7.67 34.85 5.815 34.875 5.815 34.875 5.525 34.85 5.525 34.85 4.555 34.875 4.555 34.875 4.265 34.85 4.265 34.85 2.41 ;
      POLYGON 36.35 2.41 36.35 4.265 36.325 4.265 36.325 4.555 36.35 4.555 36.35 5.525 36.325 5.525 36.325 5.815 36.35 5.815 36.35 7.67 36.51 7.67 36.51 5.815 36.535 5.815 36.535 5.525 36.51 5.525 36.51 4.555 36.535 4.555 36.535 4.265 36.51 4.265 36.51 2.41 ;
      POLYGON 38.01 2.41 38.01 4.265 37.985 4.265 37.985 4.555 38.01 4.555 38.01 5.525 37.985 5.525 37.985 5.815 38.01 5.815 38.01 7.67 38.17 7.67 38.17 5.815 38.195 5.815 38.195 5.525 38.17 5.525 38.17 4.555 38.195 4.555 38.195 4.265 38.17 4.265 38.17 2.41 ;
      POLYGON 39.67 2.41 39.67 4.265 39.645 4.265 39.645 4.555 39.67 4.555 39.67 5.525 39.645 5.525 39.645 5.815 39.67 5.815 39.67 7.67 39.83 7.67 39.83 5.815 39.855 5.815 39.855 5.525 39.83 5.525 39.83 4.555 39.855 4.555 39.855 4.265 39.83 4.265 39.83 2.41 ;
      POLYGON 41.33 2.41 41.33 4.265 41.305 4.265 41.305 4.555 41.33 4.555 41.33 5.525 41.305 5.525 41.305 5.815 41.33 5.815 41.33 7.67 41.49 7.67 41.49 5.815 41.515 5.815 41.515 5.525 41.49 5.525 41.49 4.555 41.515 4.555 41.515 4.265 41.49 4.265 41.49 2.41 ;
      POLYGON 42.99 2.41 42.99 4.265 42.965 4.265 42.965 4.555 42.99 4.555 42.99 5.525 42.965 5.525 42.965 5.815 42.99 5.815 42.99 7.67 43.15 7.67 43.15 5.815 43.175 5.815 43.175 5.525 43.15 5.525 43.15 4.555 43.175 4.555 43.175 4.265 43.15 4.265 43.15 2.41 ;
      POLYGON 44.65 2.41 44.65 4.265 44.625 4.265 44.625 4.555 44.65 4.555 44.65 5.525 44.625 5.525 44.625 5.815 44.65 5.815 44.65 7.67 44.81 7.67 44.81 5.815 44.835 5.815 44.835 5.525 44.81 5.525 44.81 4.555 44.835 4.555 44.835 4.265 44.81 4.265 44.81 2.41 ;
      POLYGON 46.31 2.41 46.31 4.265 46.285 4.265 46.285 4.555 46.31 4.555 46.31 5.525 46.285 5.525 46.285 5.815 46.31 5.815 46.31 7.67 46.47 7.67 46.47 5.815 46.495 5.815 46.495 5.525 46.47 5.525 46.47 4.555 46.495 4.555 46.495 4.265 46.47 4.265 46.47 2.41 ;
      POLYGON 47.97 2.41 47.97 4.265 47.945 4.265 47.945 4.555 47.97 4.555 47.97 5.525 47.945 5.525 47.945 5.815 47.97 5.815 47.97 7.67 48.13 7.67 48.13 5.815 48.155 5.815 48.155 5.525 48.13 5.525 48.13 4.555 48.155 4.555 48.155 4.265 48.13 4.265 48.13 2.41 ;
      POLYGON 49.63 2.41 49.63 4.265 49.605 4.265 49.605 4.555 49.63 4.555 49.63 5.525 49.605 5.525 49.605 5.815 49.63 5.815 49.63 7.67 49.79 7.67 49.79 5.815 49.815 5.815 49.815 5.525 49.79 5.525 49.79 4.555 49.815 4.555 49.815 4.265 49.79 4.265 49.79 2.41 ;
      RECT 52.14 0.24 52.3 9.84 ;
    LAYER Metal2 ;
      RECT 0.105 0 0.485 0.19 ;
      RECT 0.105 9.89 0.485 10.08 ;
      RECT 0.695 4.85 1.075 5.23 ;
      RECT 3.66 4.85 4.04 5.23 ;
      RECT 3.705 3.68 49.855 3.88 ;
      RECT 3.705 6.2 49.855 6.4 ;
      RECT 5.32 4.85 5.7 5.23 ;
      RECT 6.98 4.85 7.36 5.23 ;
      RECT 8.64 4.85 9.02 5.23 ;
      RECT 10.3 4.85 10.68 5.23 ;
      RECT 11.96 4.85 12.34 5.23 ;
      RECT 13.62 4.85 14 5.23 ;
      RECT 15.28 4.85 15.66 5.23 ;
      RECT 16.94 4.85 17.32 5.23 ;
      RECT 18.6 4.85 18.98 5.23 ;
      RECT 20.26 4.85 20.64 5.23 ;
      RECT 21.92 4.85 22.3 5.23 ;
      RECT 23.58 4.85 23.96 5.23 ;
      RECT 29.6 4.22 29.98 4.6 ;
      RECT 29.6 5.48 29.98 5.86 ;
      RECT 31.26 4.22 31.64 4.6 ;
      RECT 31.26 5.48 31.64 5.86 ;
      RECT 32.92 4.22 33.3 4.6 ;
      RECT 32.92 5.48 33.3 5.86 ;
      RECT 34.58 4.22 34.96 4.6 ;
      RECT 34.58 5.48 34.96 5.86 ;
      RECT 36.24 4.22 36.62 4.6 ;
      RECT 36.24 5.48 36.62 5.86 ;
      RECT 37.9 4.22 38.28 4.6 ;
      RECT 37.9 5.48 38.28 5.86 ;
      RECT 39.56 4.22 39.94 4.6 ;
      RECT 39.56 5.48 39.94 5.86 ;
      RECT 41.22 4.22 41.6 4.6 ;
      RECT 41.22 5.48 41.6 5.86 ;
      RECT 42.88 4.22 43.26 4.6 ;
      RECT 42.88 5.48 43.26 5.86 ;
      RECT 44.54 4.22 44.92 4.6 ;
      RECT 44.54 5.48 44.92 5.86 ;
      RECT 46.2 4.22 46.58 4.6 ;
      RECT 46.2 5.48 46.58 5.86 ;
      RECT 47.86 4.22 48.24 4.6 ;
      RECT 47.86 5.48 48.24 5.86 ;
      RECT 49.52 4.22 49.9 4.6 ;
      RECT 49.52 5.48 49.9 5.86 ;
      RECT 52.685 4.85 53.065 5.23 ;
      RECT 53.275 0 53.655 0.19 ;
      RECT 53.275 9.89 53.655 10.08 ;
  END
END lhc_header_1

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

MACRO lhc_lsconv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_lsconv_1 0 0 ;
  SIZE 9.6 BY 5.04 ;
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
        RECT 8.925 0.5 9.135 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
        RECT 4.8 4.8 9.6 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 1.92 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
        RECT 4.8 -0.24 9.6 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      RECT 0.335 1.38 0.405 1.64 ;
      RECT 0.405 3.46 0.615 4.555 ;
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 0.615 1.38 0.685 1.64 ;
      RECT 0.915 0.5 1.125 4.54 ;
      POLYGON 1.84 2.62 1.84 2.65 1.815 2.65 1.815 4.555 2.025 4.555 2.025 2.65 2 2.65 2 2.62 ;
      RECT 1.92 0 4.8 0.24 ;
      RECT 1.92 4.8 4.8 5.04 ;
      RECT 5.135 1.38 5.485 1.64 ;
      RECT 5.135 3.02 5.485 3.28 ;
      POLYGON 5.135 3.46 5.135 3.75 5.23 3.75 5.23 4.54 5.39 4.54 5.39 3.75 5.485 3.75 5.485 3.46 ;
      RECT 5.23 0.24 5.39 1.2 ;
      RECT 5.715 0.5 5.925 4.54 ;
      POLYGON 6.3 3.02 6.3 3.28 6.46 3.28 6.46 3.23 6.81 3.23 6.81 3.46 6.785 3.46 6.785 3.75 6.81 3.75 6.81 4.54 6.97 4.54 6.97 3.75 6.995 3.75 6.995 3.46 6.97 3.46 6.97 3.23 7.37 3.23 7.37 3.28 7.53 3.28 7.53 3.02 7.37 3.02 7.37 3.07 6.46 3.07 6.46 3.02 ;
      RECT 6.3 3.46 6.46 4.8 ;
      RECT 7.275 1.38 7.625 1.64 ;
      RECT 7.37 0.24 7.53 1.2 ;
      RECT 7.37 3.46 7.53 4.8 ;
      RECT 7.855 0.5 8.065 4.54 ;
      RECT 8.44 0.24 8.6 1.2 ;
      POLYGON 8.44 1.38 8.44 3.02 8.345 3.02 8.345 3.28 8.695 3.28 8.695 3.02 8.6 3.02 8.6 1.38 ;
      RECT 8.44 3.46 8.6 4.8 ;
    LAYER Metal2 ;
      RECT 0.365 1.41 5.455 1.61 ;
      RECT 1.92 4.26 2.065 4.56 ;
      RECT 5.165 3.05 8.665 3.25 ;
      RECT 5.165 3.505 7.035 3.705 ;
      POLYGON 7.305 1.41 7.305 1.61 7.35 1.61 7.35 1.82 0.875 1.82 0.875 2.02 7.55 2.02 7.55 1.61 7.595 1.61 7.595 1.41 ;
  END
END lhc_lsconv_1

MACRO lhc_lsconv_1_hv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_lsconv_1_hv 0 0 ;
  SIZE 11.52 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.34 0.615 3.91 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.685 0.6 10.895 4.44 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
        RECT 5.28 4.8 11.52 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 1.92 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
        RECT 5.28 -0.24 11.52 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 3.3 0 4.555 0.105 4.555 0.105 3.33 0.08 3.33 0.08 3.3 ;
      RECT 0.335 1.34 0.405 1.6 ;
      RECT 0.405 4.09 0.615 4.555 ;
      RECT 0.43 0.24 0.59 1.16 ;
      RECT 0.615 1.34 0.685 1.6 ;
      RECT 1.235 0.6 1.445 4.44 ;
      POLYGON 1.84 3.3 1.84 3.33 1.815 3.33 1.815 4.555 2.025 4.555 2.025 3.33 2 3.33 2 3.3 ;
      RECT 1.92 0 5.28 0.24 ;
      RECT 1.92 4.8 5.28 5.04 ;
      RECT 5.615 1.34 5.965 1.6 ;
      RECT 5.615 3.65 5.965 3.91 ;
      POLYGON 5.615 4.09 5.615 4.38 5.71 4.38 5.71 4.44 5.87 4.44 5.87 4.38 5.965 4.38 5.965 4.09 ;
      RECT 5.71 0.24 5.87 1.16 ;
      RECT 6.515 0.6 6.725 4.44 ;
      POLYGON 7.1 3.65 7.1 3.91 7.26 3.91 7.26 3.86 7.93 3.86 7.93 4.09 7.905 4.09 7.905 4.38 7.93 4.38 7.93 4.44 8.09 4.44 8.09 4.38 8.115 4.38 8.115 4.09 8.09 4.09 8.09 3.86 8.49 3.86 8.49 3.91 8.65 3.91 8.65 3.65 8.49 3.65 8.49 3.7 7.26 3.7 7.26 3.65 ;
      RECT 7.1 4.09 7.26 4.8 ;
      RECT 7.59 1.79 8.16 1.95 ;
      RECT 7.59 3.33 8.16 3.49 ;
      RECT 8.395 1.34 8.745 1.6 ;
      RECT 8.49 0.24 8.65 1.16 ;
      RECT 8.49 4.09 8.65 4.8 ;
      RECT 9.295 0.6 9.505 4.44 ;
      RECT 9.88 0.24 10.04 1.16 ;
      POLYGON 9.88 1.34 9.88 3.65 9.785 3.65 9.785 3.91 10.135 3.91 10.135 3.65 10.04 3.65 10.04 1.34 ;
      RECT 9.88 4.09 10.04 4.8 ;
    LAYER Metal2 ;
      RECT 0.365 1.37 5.935 1.57 ;
      RECT 1.92 4.26 2.065 4.56 ;
      RECT 5.645 3.68 10.105 3.88 ;
      RECT 5.645 4.135 8.155 4.335 ;
      POLYGON 8.425 1.37 8.425 1.57 8.47 1.57 8.47 1.78 1.195 1.78 1.195 1.98 8.67 1.98 8.67 1.57 8.715 1.57 8.715 1.37 ;
  END
END lhc_lsconv_1_hv

MACRO lhc_nand2en_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_nand2en_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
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
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.38 2.025 3.28 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 2.235 1.125 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 2.88 5.28 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 4.26 2.88 4.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.88 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 0 2.62 0 4.555 0.105 4.555 0.105 2.65 0.08 2.65 0.08 2.62 ;
      RECT 0.405 3.46 0.615 4.555 ;
      RECT 0.43 0.24 0.59 1.2 ;
      POLYGON 1.425 0.5 1.425 2.235 1.125 2.235 1.125 2.445 1.635 2.445 1.635 0.5 ;
      RECT 1.425 3.46 1.635 4.555 ;
      POLYGON 2.8 2.62 2.8 2.65 2.775 2.65 2.775 4.555 2.88 4.555 2.88 2.62 ;
  END
END lhc_nand2en_1

MACRO lhc_nand2en_1_vdd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_nand2en_1_vdd 0 0 ;
  SIZE 2.88 BY 5.04 ;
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
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.38 2.025 3.28 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 2.235 1.125 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 2.88 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.88 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 0.43 3.46 0.59 4.8 ;
      POLYGON 1.425 0.5 1.425 2.235 1.125 2.235 1.125 2.445 1.635 2.445 1.635 0.5 ;
      RECT 1.45 3.46 1.61 4.8 ;
  END
END lhc_nand2en_1_vdd

MACRO lhc_nand2en_1_hv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_nand2en_1_hv 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.405 1.34 0.615 4 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.455 1.34 2.665 4 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 2.535 1.445 4.44 ;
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
      POLYGON 0 3.3 0 4.555 0.105 4.555 0.105 3.33 0.08 3.33 0.08 3.3 ;
      RECT 0.39 4.18 0.63 4.555 ;
      RECT 0.43 0.24 0.59 1.16 ;
      RECT 2.05 4.18 2.29 4.555 ;
      POLYGON 2.065 0.6 2.065 2.535 1.445 2.535 1.445 2.745 2.275 2.745 2.275 0.6 ;
      POLYGON 3.28 3.3 3.28 3.33 3.255 3.33 3.255 4.555 3.36 4.555 3.36 3.3 ;
  END
END lhc_nand2en_1_hv

MACRO lhc_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lhc_nor2_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.38 2.025 3.28 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.425 2.235 1.635 4.54 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 2.88 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.88 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 0.43 3.46 0.59 4.8 ;
      POLYGON 0.915 0.5 0.915 2.445 1.425 2.445 1.425 2.235 1.125 2.235 1.125 0.5 ;
      RECT 1.45 0.24 1.61 1.2 ;
  END
END lhc_nor2_1

MACRO lhc_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN lhc_tap 0 0 ;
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
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.24 0.32 1.83 ;
      RECT 0.16 2.87 0.32 4.8 ;
  END
END lhc_tap

MACRO lhc_tap_vddl
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN lhc_tap_vddl 0 0 ;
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
      RECT 0.16 0.24 0.32 1.83 ;
      POLYGON 0.4 2.62 0.4 2.65 0.375 2.65 0.375 4.555 0.48 4.555 0.48 2.62 ;
  END
END lhc_tap_vddl

MACRO lhc_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN lhc_tiehi 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 3.02 1.125 4.54 ;
    END
  END L_HI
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
      POLYGON 0.915 0.5 0.915 1.38 0.405 1.38 0.405 3.28 0.615 3.28 0.615 1.64 1.125 1.64 1.125 0.5 ;
  END
END lhc_tiehi

MACRO lhc_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN lhc_tielo 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE LhcSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 0.5 1.125 1.64 ;
    END
  END L_LO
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
      POLYGON 0.405 1.38 0.405 3.28 0.915 3.28 0.915 4.54 1.125 4.54 1.125 3.02 0.615 3.02 0.615 1.38 ;
      RECT 0.43 0.24 0.59 1.2 ;
      RECT 0.43 3.46 0.59 4.8 ;
  END
END lhc_tielo

END LIBRARY
