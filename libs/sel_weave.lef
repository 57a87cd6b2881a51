VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sw_mux2_cm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2_cm_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8547 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 0.61 0.63 3.12 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.17 1.595 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.77 1.56 3.1 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.325 1.17 2.585 1.43 ;
        RECT 2.325 1.22 3.575 1.38 ;
        RECT 3.315 1.17 3.575 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.81 1.94 1.1 2.26 ;
      RECT 1.13 0.22 1.29 0.9 ;
      RECT 1.13 2.52 1.29 3.56 ;
      RECT 1.815 1.17 2.075 2.23 ;
      RECT 1.815 2.02 3.915 2.18 ;
      RECT 2.055 0.61 2.345 0.93 ;
      RECT 2.055 2.52 2.345 3.12 ;
      RECT 2.325 1.97 2.585 2.23 ;
      RECT 3.11 0.22 3.27 0.9 ;
      RECT 3.11 2.52 3.27 3.56 ;
      RECT 3.755 0.485 3.915 3.12 ;
    LAYER Via1 ;
      RECT 0.86 2.005 1.05 2.195 ;
      RECT 2.105 0.675 2.295 0.865 ;
      RECT 2.105 2.725 2.295 2.915 ;
    LAYER Metal2 ;
      RECT 0.81 2 2.345 2.2 ;
      RECT 2.1 0.625 2.3 2.965 ;
  END
END sw_mux2_cm_1

MACRO sw_mux2_cm_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2_cm_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.94 0.61 1.23 3.12 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.935 1.17 2.195 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.37 1.56 3.7 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.925 1.17 3.185 1.43 ;
        RECT 2.925 1.22 4.175 1.38 ;
        RECT 3.915 1.17 4.175 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.22 0.44 0.9 ;
      RECT 0.28 2.52 0.44 3.56 ;
      RECT 0.47 1.94 0.76 2.26 ;
      RECT 1.41 1.94 1.7 2.26 ;
      RECT 1.73 0.22 1.89 0.9 ;
      RECT 1.73 2.52 1.89 3.56 ;
      RECT 2.415 1.17 2.675 2.23 ;
      RECT 2.415 2.02 4.515 2.18 ;
      RECT 2.655 0.61 2.945 0.93 ;
      RECT 2.655 2.52 2.945 3.12 ;
      RECT 2.925 1.97 3.185 2.23 ;
      RECT 3.71 0.22 3.87 0.9 ;
      RECT 3.71 2.52 3.87 3.56 ;
      RECT 4.355 0.485 4.515 3.12 ;
    LAYER Via1 ;
      RECT 0.52 2.005 0.71 2.195 ;
      RECT 1.46 2.005 1.65 2.195 ;
      RECT 2.705 0.675 2.895 0.865 ;
      RECT 2.705 2.725 2.895 2.915 ;
    LAYER Metal2 ;
      RECT 0.47 2 2.945 2.2 ;
      RECT 2.7 0.625 2.9 2.965 ;
  END
END sw_mux2_cm_2

MACRO sw_mux2_cm_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2_cm_4 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4948 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.935 0.61 1.225 3.12 ;
        RECT 0.935 1.22 2.675 1.38 ;
        RECT 2.385 0.61 2.675 3.12 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.38 1.17 3.64 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.815 1.56 5.145 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.37 1.17 4.63 1.43 ;
        RECT 4.37 1.22 5.62 1.38 ;
        RECT 5.36 1.17 5.62 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 0.22 0.435 0.9 ;
      RECT 0.275 2.52 0.435 3.56 ;
      RECT 0.465 1.94 0.755 2.26 ;
      RECT 1.405 1.94 1.695 2.26 ;
      RECT 1.725 0.22 1.885 0.9 ;
      RECT 1.725 2.52 1.885 3.56 ;
      RECT 1.915 1.94 2.205 2.26 ;
      RECT 2.855 1.94 3.145 2.26 ;
      RECT 3.175 0.22 3.335 0.9 ;
      RECT 3.175 2.52 3.335 3.56 ;
      RECT 3.86 1.17 4.12 2.23 ;
      RECT 3.86 2.02 5.96 2.18 ;
      RECT 4.1 0.61 4.39 0.93 ;
      RECT 4.1 2.52 4.39 3.12 ;
      RECT 4.37 1.97 4.63 2.23 ;
      RECT 5.155 0.22 5.315 0.9 ;
      RECT 5.155 2.52 5.315 3.56 ;
      RECT 5.8 0.485 5.96 3.12 ;
    LAYER Via1 ;
      RECT 0.515 2.005 0.705 2.195 ;
      RECT 1.455 2.005 1.645 2.195 ;
      RECT 1.965 2.005 2.155 2.195 ;
      RECT 2.905 2.005 3.095 2.195 ;
      RECT 4.15 0.675 4.34 0.865 ;
      RECT 4.15 2.725 4.34 2.915 ;
    LAYER Metal2 ;
      RECT 0.465 2 4.39 2.2 ;
      RECT 4.145 0.625 4.345 2.965 ;
  END
END sw_mux2_cm_4

MACRO sw_mux2_tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2_tg_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8547 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 0.61 0.465 3.12 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.17 1.17 1.43 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.935 1.56 3.265 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.46 1.17 2.72 1.43 ;
        RECT 2.46 1.22 3.74 1.38 ;
        RECT 3.48 1.17 3.74 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.645 1.94 0.935 2.26 ;
      RECT 0.965 0.22 1.125 0.9 ;
      RECT 0.965 2.52 1.125 3.56 ;
      RECT 1.61 0.485 1.77 3.12 ;
      RECT 1.95 1.17 2.21 2.23 ;
      RECT 1.95 2.02 4.08 2.18 ;
      RECT 2.19 0.61 2.48 0.93 ;
      RECT 2.19 2.52 2.48 3.12 ;
      RECT 2.46 1.97 2.72 2.23 ;
      RECT 2.7 0.61 2.99 0.93 ;
      RECT 2.7 2.52 2.99 3.12 ;
      RECT 3.275 0.22 3.435 0.9 ;
      RECT 3.275 2.52 3.435 3.56 ;
      RECT 3.92 0.485 4.08 3.12 ;
    LAYER Via1 ;
      RECT 0.695 2.005 0.885 2.195 ;
      RECT 2.24 0.675 2.43 0.865 ;
      RECT 2.24 2.725 2.43 2.915 ;
      RECT 2.75 0.675 2.94 0.865 ;
      RECT 2.75 2.725 2.94 2.915 ;
    LAYER Metal2 ;
      RECT 0.645 2 2.48 2.2 ;
      RECT 2.235 0.625 2.435 2.965 ;
      RECT 2.745 0.625 2.945 2.965 ;
  END
END sw_mux2_tg_1

MACRO sw_mux2_tg_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2_tg_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 0.61 1.305 3.12 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.01 1.17 2.27 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.775 1.56 4.105 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.3 1.17 3.56 1.43 ;
        RECT 3.3 1.22 4.58 1.38 ;
        RECT 4.32 1.17 4.58 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 0.22 0.515 0.9 ;
      RECT 0.355 2.52 0.515 3.56 ;
      RECT 0.545 1.94 0.835 2.26 ;
      RECT 1.485 1.94 1.775 2.26 ;
      RECT 1.805 0.22 1.965 0.9 ;
      RECT 1.805 2.52 1.965 3.56 ;
      RECT 2.45 0.485 2.61 3.12 ;
      RECT 2.79 1.17 3.05 2.23 ;
      RECT 2.79 2.02 4.92 2.18 ;
      RECT 3.03 0.61 3.32 0.93 ;
      RECT 3.03 2.52 3.32 3.12 ;
      RECT 3.3 1.97 3.56 2.23 ;
      RECT 3.54 0.61 3.83 0.93 ;
      RECT 3.54 2.52 3.83 3.12 ;
      RECT 4.115 0.22 4.275 0.9 ;
      RECT 4.115 2.52 4.275 3.56 ;
      RECT 4.76 0.485 4.92 3.12 ;
    LAYER Via1 ;
      RECT 0.595 2.005 0.785 2.195 ;
      RECT 1.535 2.005 1.725 2.195 ;
      RECT 3.08 0.675 3.27 0.865 ;
      RECT 3.08 2.725 3.27 2.915 ;
      RECT 3.59 0.675 3.78 0.865 ;
      RECT 3.59 2.725 3.78 2.915 ;
    LAYER Metal2 ;
      RECT 0.545 2 3.32 2.2 ;
      RECT 3.075 0.625 3.275 2.965 ;
      RECT 3.585 0.625 3.785 2.965 ;
  END
END sw_mux2_tg_2

MACRO sw_mux2_tg_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2_tg_4 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4948 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.01 0.61 1.3 3.12 ;
        RECT 1.01 1.22 2.75 1.38 ;
        RECT 2.46 0.61 2.75 3.12 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 1.17 3.715 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.22 1.56 5.55 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.745 1.17 5.005 1.43 ;
        RECT 4.745 1.22 6.025 1.38 ;
        RECT 5.765 1.17 6.025 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.22 0.51 0.9 ;
      RECT 0.35 2.52 0.51 3.56 ;
      RECT 0.54 1.94 0.83 2.26 ;
      RECT 1.48 1.94 1.77 2.26 ;
      RECT 1.8 0.22 1.96 0.9 ;
      RECT 1.8 2.52 1.96 3.56 ;
      RECT 1.99 1.94 2.28 2.26 ;
      RECT 2.93 1.94 3.22 2.26 ;
      RECT 3.25 0.22 3.41 0.9 ;
      RECT 3.25 2.52 3.41 3.56 ;
      RECT 3.895 0.485 4.055 3.12 ;
      RECT 4.235 1.17 4.495 2.23 ;
      RECT 4.235 2.02 6.365 2.18 ;
      RECT 4.475 0.61 4.765 0.93 ;
      RECT 4.475 2.52 4.765 3.12 ;
      RECT 4.745 1.97 5.005 2.23 ;
      RECT 4.985 0.61 5.275 0.93 ;
      RECT 4.985 2.52 5.275 3.12 ;
      RECT 5.56 0.22 5.72 0.9 ;
      RECT 5.56 2.52 5.72 3.56 ;
      RECT 6.205 0.485 6.365 3.12 ;
    LAYER Via1 ;
      RECT 0.59 2.005 0.78 2.195 ;
      RECT 1.53 2.005 1.72 2.195 ;
      RECT 2.04 2.005 2.23 2.195 ;
      RECT 2.98 2.005 3.17 2.195 ;
      RECT 4.525 0.675 4.715 0.865 ;
      RECT 4.525 2.725 4.715 2.915 ;
      RECT 5.035 0.675 5.225 0.865 ;
      RECT 5.035 2.725 5.225 2.915 ;
    LAYER Metal2 ;
      RECT 0.54 2 4.765 2.2 ;
      RECT 4.52 0.625 4.72 2.965 ;
      RECT 5.03 0.625 5.23 2.965 ;
  END
END sw_mux2_tg_4

MACRO sw_mux2i_cm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2i_cm_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5852 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.21 0.61 1.5 0.93 ;
        RECT 1.21 2.52 1.5 3.12 ;
    END
  END Y
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.49 1.17 0.75 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.925 1.56 2.255 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.48 1.17 1.74 1.43 ;
        RECT 1.48 1.22 2.73 1.38 ;
        RECT 2.47 1.17 2.73 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.285 0.22 0.445 0.9 ;
      RECT 0.285 2.52 0.445 3.56 ;
      RECT 0.97 1.17 1.23 2.23 ;
      RECT 0.97 2.02 3.07 2.18 ;
      RECT 1.48 1.97 1.74 2.23 ;
      RECT 2.265 0.22 2.425 0.9 ;
      RECT 2.265 2.52 2.425 3.56 ;
      RECT 2.91 0.485 3.07 3.12 ;
    LAYER Via1 ;
      RECT 1.26 0.675 1.45 0.865 ;
      RECT 1.26 2.725 1.45 2.915 ;
    LAYER Metal2 ;
      RECT 1.255 0.625 1.455 2.965 ;
  END
END sw_mux2i_cm_1

MACRO sw_mux2i_cm_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2i_cm_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8932 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.61 0.61 1.9 3.12 ;
    END
  END Y
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.39 1.17 2.65 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.825 1.56 4.155 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.38 1.17 3.64 1.43 ;
        RECT 3.38 1.22 4.63 1.38 ;
        RECT 4.37 1.17 4.63 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.305 0.485 0.465 3.12 ;
      RECT 0.305 1.22 1.43 1.38 ;
      RECT 0.645 1.94 0.935 2.26 ;
      RECT 0.965 0.22 1.125 0.9 ;
      RECT 0.965 2.52 1.125 3.56 ;
      RECT 1.17 1.17 1.43 1.43 ;
      RECT 2.185 0.22 2.345 0.9 ;
      RECT 2.185 2.52 2.345 3.56 ;
      RECT 2.87 1.17 3.13 2.23 ;
      RECT 2.87 2.02 4.97 2.18 ;
      RECT 3.11 0.61 3.4 0.93 ;
      RECT 3.11 2.52 3.4 3.12 ;
      RECT 3.38 1.97 3.64 2.23 ;
      RECT 4.165 0.22 4.325 0.9 ;
      RECT 4.165 2.52 4.325 3.56 ;
      RECT 4.81 0.485 4.97 3.12 ;
    LAYER Via1 ;
      RECT 0.695 2.005 0.885 2.195 ;
      RECT 3.16 0.675 3.35 0.865 ;
      RECT 3.16 2.725 3.35 2.915 ;
    LAYER Metal2 ;
      RECT 0.645 2 3.4 2.2 ;
      RECT 3.155 0.625 3.355 2.965 ;
  END
END sw_mux2i_cm_2

MACRO sw_mux2i_cm_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2i_cm_4 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4784 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.58 0.61 1.87 3.12 ;
        RECT 1.58 1.22 2.89 1.38 ;
        RECT 2.6 0.61 2.89 3.12 ;
    END
  END Y
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.38 1.17 3.64 1.83 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.815 1.56 5.145 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.37 1.17 4.63 1.43 ;
        RECT 4.37 1.22 5.62 1.38 ;
        RECT 5.36 1.17 5.62 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 0.485 0.435 3.12 ;
      RECT 0.275 1.22 1.4 1.38 ;
      RECT 0.615 1.94 0.905 2.26 ;
      RECT 0.935 0.22 1.095 0.9 ;
      RECT 0.935 2.52 1.095 3.56 ;
      RECT 1.14 1.17 1.4 1.43 ;
      RECT 2.155 0.22 2.315 0.9 ;
      RECT 2.155 2.52 2.315 3.56 ;
      RECT 3.175 0.22 3.335 0.9 ;
      RECT 3.175 2.52 3.335 3.56 ;
      RECT 3.86 1.17 4.12 2.23 ;
      RECT 3.86 2.02 5.96 2.18 ;
      RECT 4.1 0.61 4.39 0.93 ;
      RECT 4.1 2.52 4.39 3.12 ;
      RECT 4.37 1.97 4.63 2.23 ;
      RECT 5.155 0.22 5.315 0.9 ;
      RECT 5.155 2.52 5.315 3.56 ;
      RECT 5.8 0.485 5.96 3.12 ;
    LAYER Via1 ;
      RECT 0.665 2.005 0.855 2.195 ;
      RECT 4.15 0.675 4.34 0.865 ;
      RECT 4.15 2.725 4.34 2.915 ;
    LAYER Metal2 ;
      RECT 0.615 2 4.39 2.2 ;
      RECT 4.145 0.625 4.345 2.965 ;
  END
END sw_mux2i_cm_4

MACRO sw_mux2i_tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2i_tg_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8547 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.21 0.61 0.5 3.12 ;
    END
  END Y
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.445 0.61 1.735 3.12 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.665 0.61 2.955 0.93 ;
        RECT 2.665 2.52 2.955 3.12 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.425 1.17 2.685 1.43 ;
        RECT 2.425 1.22 3.705 1.38 ;
        RECT 3.445 1.17 3.705 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.68 1.94 0.97 2.26 ;
      RECT 1 0.22 1.16 0.9 ;
      RECT 1 2.52 1.16 3.56 ;
      RECT 1.915 1.17 2.175 2.23 ;
      RECT 1.915 2.02 4.045 2.18 ;
      RECT 2.155 0.61 2.445 0.93 ;
      RECT 2.155 2.52 2.445 3.12 ;
      RECT 2.425 1.97 2.685 2.23 ;
      RECT 3.24 0.22 3.4 0.9 ;
      RECT 3.24 2.52 3.4 3.56 ;
      RECT 3.885 0.485 4.045 3.12 ;
    LAYER Via1 ;
      RECT 0.73 2.005 0.92 2.195 ;
      RECT 2.205 0.675 2.395 0.865 ;
      RECT 2.205 2.725 2.395 2.915 ;
      RECT 2.715 0.675 2.905 0.865 ;
      RECT 2.715 2.725 2.905 2.915 ;
    LAYER Metal2 ;
      RECT 0.68 2 2.445 2.2 ;
      RECT 2.2 0.625 2.4 2.965 ;
      RECT 2.71 0.625 2.91 2.965 ;
  END
END sw_mux2i_tg_1

MACRO sw_mux2i_tg_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2i_tg_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2474 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.05 0.61 1.34 3.12 ;
    END
  END Y
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.285 0.61 2.575 3.12 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.505 0.61 3.795 0.93 ;
        RECT 3.505 2.52 3.795 3.12 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.265 1.17 3.525 1.43 ;
        RECT 3.265 1.22 4.545 1.38 ;
        RECT 4.285 1.17 4.545 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.39 0.22 0.55 0.9 ;
      RECT 0.39 2.52 0.55 3.56 ;
      RECT 0.58 1.94 0.87 2.26 ;
      RECT 1.52 1.94 1.81 2.26 ;
      RECT 1.84 0.22 2 0.9 ;
      RECT 1.84 2.52 2 3.56 ;
      RECT 2.755 1.17 3.015 2.23 ;
      RECT 2.755 2.02 4.885 2.18 ;
      RECT 2.995 0.61 3.285 0.93 ;
      RECT 2.995 2.52 3.285 3.12 ;
      RECT 3.265 1.97 3.525 2.23 ;
      RECT 4.08 0.22 4.24 0.9 ;
      RECT 4.08 2.52 4.24 3.56 ;
      RECT 4.725 0.485 4.885 3.12 ;
    LAYER Via1 ;
      RECT 0.63 2.005 0.82 2.195 ;
      RECT 1.57 2.005 1.76 2.195 ;
      RECT 3.045 0.675 3.235 0.865 ;
      RECT 3.045 2.725 3.235 2.915 ;
      RECT 3.555 0.675 3.745 0.865 ;
      RECT 3.555 2.725 3.745 2.915 ;
    LAYER Metal2 ;
      RECT 0.58 2 3.285 2.2 ;
      RECT 3.04 0.625 3.24 2.965 ;
      RECT 3.55 0.625 3.75 2.965 ;
  END
END sw_mux2i_tg_2

MACRO sw_mux2i_tg_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_mux2i_tg_4 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4948 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.045 0.61 1.335 3.12 ;
        RECT 1.045 1.22 2.785 1.38 ;
        RECT 2.495 0.61 2.785 3.12 ;
    END
  END Y
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.73 0.61 4.02 3.12 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5236 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.95 0.61 5.24 0.93 ;
        RECT 4.95 2.52 5.24 3.12 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.71 1.17 4.97 1.43 ;
        RECT 4.71 1.22 5.99 1.38 ;
        RECT 5.73 1.17 5.99 1.83 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 0.22 0.545 0.9 ;
      RECT 0.385 2.52 0.545 3.56 ;
      RECT 0.575 1.94 0.865 2.26 ;
      RECT 1.515 1.94 1.805 2.26 ;
      RECT 1.835 0.22 1.995 0.9 ;
      RECT 1.835 2.52 1.995 3.56 ;
      RECT 2.025 1.94 2.315 2.26 ;
      RECT 2.965 1.94 3.255 2.26 ;
      RECT 3.285 0.22 3.445 0.9 ;
      RECT 3.285 2.52 3.445 3.56 ;
      RECT 4.2 1.17 4.46 2.23 ;
      RECT 4.2 2.02 6.33 2.18 ;
      RECT 4.44 0.61 4.73 0.93 ;
      RECT 4.44 2.52 4.73 3.12 ;
      RECT 4.71 1.97 4.97 2.23 ;
      RECT 5.525 0.22 5.685 0.9 ;
      RECT 5.525 2.52 5.685 3.56 ;
      RECT 6.17 0.485 6.33 3.12 ;
    LAYER Via1 ;
      RECT 0.625 2.005 0.815 2.195 ;
      RECT 1.565 2.005 1.755 2.195 ;
      RECT 2.075 2.005 2.265 2.195 ;
      RECT 3.015 2.005 3.205 2.195 ;
      RECT 4.49 0.675 4.68 0.865 ;
      RECT 4.49 2.725 4.68 2.915 ;
      RECT 5 0.675 5.19 0.865 ;
      RECT 5 2.725 5.19 2.915 ;
    LAYER Metal2 ;
      RECT 0.575 2 4.73 2.2 ;
      RECT 4.485 0.625 4.685 2.965 ;
      RECT 4.995 0.625 5.195 2.965 ;
  END
END sw_mux2i_tg_4

MACRO sw_einvn_cm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einvn_cm_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.97 0.61 2.26 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.17 1.79 2.23 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.54 1.57 0.8 2.23 ;
        RECT 0.54 2.02 1.31 2.18 ;
        RECT 1.05 1.97 1.31 2.23 ;
    END
  END TE_B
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
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.485 0.36 3.12 ;
      RECT 0.2 1.22 1.31 1.38 ;
      RECT 0.845 0.22 1.005 0.9 ;
      RECT 0.845 2.52 1.005 3.56 ;
      RECT 1.05 1.17 1.31 1.43 ;
  END
END sw_einvn_cm_1

MACRO sw_einvn_cm_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einvn_cm_2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5852 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 0.61 2.145 0.93 ;
        RECT 1.855 2.52 2.145 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.615 1.57 1.875 1.83 ;
        RECT 1.615 1.62 2.385 1.78 ;
        RECT 2.125 1.57 2.385 1.83 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4498 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.57 0.885 2.23 ;
        RECT 0.625 2.02 2.865 2.18 ;
        RECT 1.135 1.97 1.395 2.23 ;
        RECT 2.605 1.97 2.865 2.23 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.285 0.485 0.445 3.12 ;
      RECT 0.285 1.22 2.865 1.38 ;
      RECT 0.93 0.22 1.09 0.9 ;
      RECT 0.93 2.52 1.09 3.56 ;
      RECT 1.135 1.17 1.395 1.43 ;
      RECT 2.605 1.17 2.865 1.43 ;
      RECT 2.91 0.22 3.07 0.9 ;
      RECT 2.91 2.52 3.07 3.56 ;
    LAYER Via1 ;
      RECT 1.905 0.675 2.095 0.865 ;
      RECT 1.905 2.725 2.095 2.915 ;
    LAYER Metal2 ;
      RECT 1.9 0.625 2.1 2.965 ;
  END
END sw_einvn_cm_2

MACRO sw_einvn_cm_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einvn_cm_4 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.61 2.115 0.93 ;
        RECT 1.825 2.52 2.115 3.12 ;
        RECT 3.805 0.61 4.095 0.93 ;
        RECT 3.805 2.52 4.095 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8008 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 1.57 1.845 1.83 ;
        RECT 1.585 1.62 4.335 1.78 ;
        RECT 2.095 1.57 2.355 1.83 ;
        RECT 3.565 1.57 3.825 1.83 ;
        RECT 4.075 1.57 4.335 1.83 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6994 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.595 1.57 0.855 2.23 ;
        RECT 0.595 2.02 4.815 2.18 ;
        RECT 1.105 1.97 1.365 2.23 ;
        RECT 2.575 1.97 2.835 2.23 ;
        RECT 3.085 1.97 3.345 2.23 ;
        RECT 4.555 1.97 4.815 2.23 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.485 0.415 3.12 ;
      RECT 0.255 1.22 4.815 1.38 ;
      RECT 0.9 0.22 1.06 0.9 ;
      RECT 0.9 2.52 1.06 3.56 ;
      RECT 1.105 1.17 1.365 1.43 ;
      RECT 2.575 1.17 2.835 1.43 ;
      RECT 2.88 0.22 3.04 0.9 ;
      RECT 2.88 2.52 3.04 3.56 ;
      RECT 3.085 1.17 3.345 1.43 ;
      RECT 4.555 1.17 4.815 1.43 ;
      RECT 4.86 0.22 5.02 0.9 ;
      RECT 4.86 2.52 5.02 3.56 ;
    LAYER Via1 ;
      RECT 1.875 0.675 2.065 0.865 ;
      RECT 1.875 2.725 2.065 2.915 ;
      RECT 3.855 0.675 4.045 0.865 ;
      RECT 3.855 2.725 4.045 2.915 ;
    LAYER Metal2 ;
      RECT 1.825 1.6 4.095 1.8 ;
      RECT 1.87 0.625 2.07 2.965 ;
      RECT 3.85 0.625 4.05 2.965 ;
  END
END sw_einvn_cm_4

MACRO sw_einvn_tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einvn_tg_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.985 0.61 2.275 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.56 1.33 1.84 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.325 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.57 0.785 2.23 ;
        RECT 0.525 2.02 1.805 2.18 ;
        RECT 1.545 1.97 1.805 2.23 ;
    END
  END TE_B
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
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.485 0.345 3.12 ;
      RECT 0.185 1.22 1.805 1.38 ;
      RECT 0.83 0.22 0.99 0.9 ;
      RECT 0.83 2.52 0.99 3.56 ;
      RECT 1.275 0.61 1.565 0.93 ;
      RECT 1.275 2.52 1.565 3.12 ;
      RECT 1.545 1.17 1.805 1.43 ;
    LAYER Via1 ;
      RECT 1.325 0.675 1.515 0.865 ;
      RECT 1.325 2.725 1.515 2.915 ;
    LAYER Metal2 ;
      RECT 1.32 0.625 1.52 2.965 ;
  END
END sw_einvn_tg_1

MACRO sw_einvn_tg_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einvn_tg_2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5852 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 0.61 2.145 0.93 ;
        RECT 1.855 2.52 2.145 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 1.57 1.365 1.83 ;
        RECT 1.105 1.62 2.895 1.78 ;
        RECT 2.635 1.57 2.895 1.83 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4498 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.595 1.57 0.855 2.23 ;
        RECT 0.595 2.02 2.385 2.18 ;
        RECT 1.615 1.97 1.875 2.23 ;
        RECT 2.125 1.97 2.385 2.23 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.485 0.415 3.12 ;
      RECT 0.255 1.22 2.385 1.38 ;
      RECT 0.9 0.22 1.06 0.9 ;
      RECT 0.9 2.52 1.06 3.56 ;
      RECT 1.345 0.61 1.635 0.93 ;
      RECT 1.345 2.52 1.635 3.12 ;
      RECT 1.615 1.17 1.875 1.43 ;
      RECT 2.125 1.17 2.385 1.43 ;
      RECT 2.365 0.61 2.655 0.93 ;
      RECT 2.365 2.52 2.655 3.12 ;
      RECT 2.94 0.22 3.1 0.9 ;
      RECT 2.94 2.52 3.1 3.56 ;
    LAYER Via1 ;
      RECT 1.395 0.675 1.585 0.865 ;
      RECT 1.395 2.725 1.585 2.915 ;
      RECT 1.905 0.675 2.095 0.865 ;
      RECT 1.905 2.725 2.095 2.915 ;
      RECT 2.415 0.675 2.605 0.865 ;
      RECT 2.415 2.725 2.605 2.915 ;
    LAYER Metal2 ;
      RECT 1.39 0.625 1.59 2.965 ;
      RECT 1.9 0.625 2.1 2.965 ;
      RECT 2.41 0.625 2.61 2.965 ;
  END
END sw_einvn_tg_2

MACRO sw_einvn_tg_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einvn_tg_4 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.075 0.61 2.365 0.93 ;
        RECT 2.075 1.57 2.365 1.83 ;
        RECT 2.075 1.62 4.805 1.78 ;
        RECT 2.075 2.52 2.365 3.12 ;
        RECT 4.515 0.61 4.805 0.93 ;
        RECT 4.515 1.57 4.805 1.83 ;
        RECT 4.515 2.52 4.805 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8008 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.09 1.56 1.42 1.84 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6994 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.57 0.875 2.23 ;
        RECT 0.615 2.02 5.245 2.18 ;
        RECT 1.635 1.97 1.895 2.23 ;
        RECT 2.545 1.97 2.805 2.23 ;
        RECT 4.075 1.97 4.335 2.23 ;
        RECT 4.985 1.97 5.245 2.23 ;
    END
  END TE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 0.485 0.435 3.12 ;
      RECT 0.275 1.22 5.245 1.38 ;
      RECT 0.92 0.22 1.08 0.9 ;
      RECT 0.92 2.52 1.08 3.56 ;
      RECT 1.365 0.61 1.655 0.93 ;
      RECT 1.365 2.52 1.655 3.12 ;
      RECT 1.635 1.17 1.895 1.43 ;
      RECT 2.545 1.17 2.805 1.43 ;
      RECT 2.785 0.61 3.075 0.93 ;
      RECT 2.785 2.52 3.075 3.12 ;
      RECT 3.36 0.22 3.52 0.9 ;
      RECT 3.36 2.52 3.52 3.56 ;
      RECT 3.805 0.61 4.095 0.93 ;
      RECT 3.805 2.52 4.095 3.12 ;
      RECT 4.075 1.17 4.335 1.43 ;
      RECT 4.985 1.17 5.245 1.43 ;
      RECT 5.225 0.61 5.515 0.93 ;
      RECT 5.225 2.52 5.515 3.12 ;
      RECT 5.8 0.22 5.96 0.9 ;
      RECT 5.8 2.52 5.96 3.56 ;
    LAYER Via1 ;
      RECT 1.415 0.675 1.605 0.865 ;
      RECT 1.415 2.725 1.605 2.915 ;
      RECT 2.125 0.675 2.315 0.865 ;
      RECT 2.125 1.605 2.315 1.795 ;
      RECT 2.125 2.725 2.315 2.915 ;
      RECT 2.835 0.675 3.025 0.865 ;
      RECT 2.835 2.725 3.025 2.915 ;
      RECT 3.855 0.675 4.045 0.865 ;
      RECT 3.855 2.725 4.045 2.915 ;
      RECT 4.565 0.675 4.755 0.865 ;
      RECT 4.565 1.605 4.755 1.795 ;
      RECT 4.565 2.725 4.755 2.915 ;
      RECT 5.275 0.675 5.465 0.865 ;
      RECT 5.275 2.725 5.465 2.915 ;
    LAYER Metal2 ;
      RECT 1.41 0.625 1.61 2.965 ;
      RECT 2.12 0.625 2.32 2.965 ;
      RECT 2.83 0.625 3.03 2.965 ;
      RECT 3.85 0.625 4.05 2.965 ;
      RECT 4.56 0.625 4.76 2.965 ;
      RECT 5.27 0.625 5.47 2.965 ;
  END
END sw_einvn_tg_4

MACRO sw_einv_cm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einv_cm_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.97 0.61 2.26 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.17 1.79 2.23 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.54 1.17 0.8 1.83 ;
        RECT 0.54 1.22 1.31 1.38 ;
        RECT 1.05 1.17 1.31 1.43 ;
    END
  END TE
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
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.485 0.36 3.12 ;
      RECT 0.2 2.02 1.31 2.18 ;
      RECT 0.845 0.22 1.005 0.9 ;
      RECT 0.845 2.52 1.005 3.56 ;
      RECT 1.05 1.97 1.31 2.23 ;
  END
END sw_einv_cm_1

MACRO sw_einv_cm_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einv_cm_2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5852 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 0.61 2.145 0.93 ;
        RECT 1.855 2.52 2.145 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.615 1.57 1.875 1.83 ;
        RECT 1.615 1.62 2.385 1.78 ;
        RECT 2.125 1.57 2.385 1.83 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.351 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.17 0.885 1.83 ;
        RECT 0.625 1.22 2.865 1.38 ;
        RECT 1.135 1.17 1.395 1.43 ;
        RECT 2.605 1.17 2.865 1.43 ;
    END
  END TE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.285 0.485 0.445 3.12 ;
      RECT 0.285 2.02 2.865 2.18 ;
      RECT 0.93 0.22 1.09 0.9 ;
      RECT 0.93 2.52 1.09 3.56 ;
      RECT 1.135 1.97 1.395 2.23 ;
      RECT 2.605 1.97 2.865 2.23 ;
      RECT 2.91 0.22 3.07 0.9 ;
      RECT 2.91 2.52 3.07 3.56 ;
    LAYER Via1 ;
      RECT 1.905 0.675 2.095 0.865 ;
      RECT 1.905 2.725 2.095 2.915 ;
    LAYER Metal2 ;
      RECT 1.9 0.625 2.1 2.965 ;
  END
END sw_einv_cm_2

MACRO sw_einv_cm_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einv_cm_4 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.61 2.115 0.93 ;
        RECT 1.825 2.52 2.115 3.12 ;
        RECT 3.805 0.61 4.095 0.93 ;
        RECT 3.805 2.52 4.095 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8008 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 1.57 1.845 1.83 ;
        RECT 1.585 1.62 4.335 1.78 ;
        RECT 2.095 1.57 2.355 1.83 ;
        RECT 3.565 1.57 3.825 1.83 ;
        RECT 4.075 1.57 4.335 1.83 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5018 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.595 1.17 0.855 1.83 ;
        RECT 0.595 1.22 4.815 1.38 ;
        RECT 1.105 1.17 1.365 1.43 ;
        RECT 2.575 1.17 2.835 1.43 ;
        RECT 3.085 1.17 3.345 1.43 ;
        RECT 4.555 1.17 4.815 1.43 ;
    END
  END TE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.485 0.415 3.12 ;
      RECT 0.255 2.02 4.815 2.18 ;
      RECT 0.9 0.22 1.06 0.9 ;
      RECT 0.9 2.52 1.06 3.56 ;
      RECT 1.105 1.97 1.365 2.23 ;
      RECT 2.575 1.97 2.835 2.23 ;
      RECT 2.88 0.22 3.04 0.9 ;
      RECT 2.88 2.52 3.04 3.56 ;
      RECT 3.085 1.97 3.345 2.23 ;
      RECT 4.555 1.97 4.815 2.23 ;
      RECT 4.86 0.22 5.02 0.9 ;
      RECT 4.86 2.52 5.02 3.56 ;
    LAYER Via1 ;
      RECT 1.875 0.675 2.065 0.865 ;
      RECT 1.875 2.725 2.065 2.915 ;
      RECT 3.855 0.675 4.045 0.865 ;
      RECT 3.855 2.725 4.045 2.915 ;
    LAYER Metal2 ;
      RECT 1.825 1.6 4.095 1.8 ;
      RECT 1.87 0.625 2.07 2.965 ;
      RECT 3.85 0.625 4.05 2.965 ;
  END
END sw_einv_cm_4

MACRO sw_einv_tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einv_tg_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.985 0.61 2.275 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2002 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.56 1.33 1.84 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2756 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.17 0.785 1.83 ;
        RECT 0.525 1.22 1.805 1.38 ;
        RECT 1.545 1.17 1.805 1.43 ;
    END
  END TE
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
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.485 0.345 3.12 ;
      RECT 0.185 2.02 1.805 2.18 ;
      RECT 0.83 0.22 0.99 0.9 ;
      RECT 0.83 2.52 0.99 3.56 ;
      RECT 1.275 0.61 1.565 0.93 ;
      RECT 1.275 2.52 1.565 3.12 ;
      RECT 1.545 1.97 1.805 2.23 ;
    LAYER Via1 ;
      RECT 1.325 0.675 1.515 0.865 ;
      RECT 1.325 2.725 1.515 2.915 ;
    LAYER Metal2 ;
      RECT 1.32 0.625 1.52 2.965 ;
  END
END sw_einv_tg_1

MACRO sw_einv_tg_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einv_tg_2 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5852 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.855 0.61 2.145 0.93 ;
        RECT 1.855 2.52 2.145 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4004 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 1.57 1.365 1.83 ;
        RECT 1.105 1.62 2.895 1.78 ;
        RECT 2.635 1.57 2.895 1.83 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.351 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.595 1.17 0.855 1.83 ;
        RECT 0.595 1.22 2.385 1.38 ;
        RECT 1.615 1.17 1.875 1.43 ;
        RECT 2.125 1.17 2.385 1.43 ;
    END
  END TE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.255 0.485 0.415 3.12 ;
      RECT 0.255 2.02 2.385 2.18 ;
      RECT 0.9 0.22 1.06 0.9 ;
      RECT 0.9 2.52 1.06 3.56 ;
      RECT 1.345 0.61 1.635 0.93 ;
      RECT 1.345 2.52 1.635 3.12 ;
      RECT 1.615 1.97 1.875 2.23 ;
      RECT 2.125 1.97 2.385 2.23 ;
      RECT 2.365 0.61 2.655 0.93 ;
      RECT 2.365 2.52 2.655 3.12 ;
      RECT 2.94 0.22 3.1 0.9 ;
      RECT 2.94 2.52 3.1 3.56 ;
    LAYER Via1 ;
      RECT 1.395 0.675 1.585 0.865 ;
      RECT 1.395 2.725 1.585 2.915 ;
      RECT 1.905 0.675 2.095 0.865 ;
      RECT 1.905 2.725 2.095 2.915 ;
      RECT 2.415 0.675 2.605 0.865 ;
      RECT 2.415 2.725 2.605 2.915 ;
    LAYER Metal2 ;
      RECT 1.39 0.625 1.59 2.965 ;
      RECT 1.9 0.625 2.1 2.965 ;
      RECT 2.41 0.625 2.61 2.965 ;
  END
END sw_einv_tg_2

MACRO sw_einv_tg_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sw_einv_tg_4 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.4024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.075 0.61 2.365 0.93 ;
        RECT 2.075 1.57 2.365 1.83 ;
        RECT 2.075 1.62 4.805 1.78 ;
        RECT 2.075 2.52 2.365 3.12 ;
        RECT 4.515 0.61 4.805 0.93 ;
        RECT 4.515 1.57 4.805 1.83 ;
        RECT 4.515 2.52 4.805 3.12 ;
    END
  END Z
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8008 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.09 1.56 1.42 1.84 ;
    END
  END A
  PIN TE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5018 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.17 0.875 1.83 ;
        RECT 0.615 1.22 5.245 1.38 ;
        RECT 1.635 1.17 1.895 1.43 ;
        RECT 2.545 1.17 2.805 1.43 ;
        RECT 4.075 1.17 4.335 1.43 ;
        RECT 4.985 1.17 5.245 1.43 ;
    END
  END TE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 0.485 0.435 3.12 ;
      RECT 0.275 2.02 5.245 2.18 ;
      RECT 0.92 0.22 1.08 0.9 ;
      RECT 0.92 2.52 1.08 3.56 ;
      RECT 1.365 0.61 1.655 0.93 ;
      RECT 1.365 2.52 1.655 3.12 ;
      RECT 1.635 1.97 1.895 2.23 ;
      RECT 2.545 1.97 2.805 2.23 ;
      RECT 2.785 0.61 3.075 0.93 ;
      RECT 2.785 2.52 3.075 3.12 ;
      RECT 3.36 0.22 3.52 0.9 ;
      RECT 3.36 2.52 3.52 3.56 ;
      RECT 3.805 0.61 4.095 0.93 ;
      RECT 3.805 2.52 4.095 3.12 ;
      RECT 4.075 1.97 4.335 2.23 ;
      RECT 4.985 1.97 5.245 2.23 ;
      RECT 5.225 0.61 5.515 0.93 ;
      RECT 5.225 2.52 5.515 3.12 ;
      RECT 5.8 0.22 5.96 0.9 ;
      RECT 5.8 2.52 5.96 3.56 ;
    LAYER Via1 ;
      RECT 1.415 0.675 1.605 0.865 ;
      RECT 1.415 2.725 1.605 2.915 ;
      RECT 2.125 0.675 2.315 0.865 ;
      RECT 2.125 1.605 2.315 1.795 ;
      RECT 2.125 2.725 2.315 2.915 ;
      RECT 2.835 0.675 3.025 0.865 ;
      RECT 2.835 2.725 3.025 2.915 ;
      RECT 3.855 0.675 4.045 0.865 ;
      RECT 3.855 2.725 4.045 2.915 ;
      RECT 4.565 0.675 4.755 0.865 ;
      RECT 4.565 1.605 4.755 1.795 ;
      RECT 4.565 2.725 4.755 2.915 ;
      RECT 5.275 0.675 5.465 0.865 ;
      RECT 5.275 2.725 5.465 2.915 ;
    LAYER Metal2 ;
      RECT 1.41 0.625 1.61 2.965 ;
      RECT 2.12 0.625 2.32 2.965 ;
      RECT 2.83 0.625 3.03 2.965 ;
      RECT 3.85 0.625 4.05 2.965 ;
      RECT 4.56 0.625 4.76 2.965 ;
      RECT 5.27 0.625 5.47 2.965 ;
  END
END sw_einv_tg_4

END LIBRARY
