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

END LIBRARY
