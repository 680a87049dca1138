VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO uptide_dfe_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN uptide_dfe_1 0 0 ;
  SIZE 15.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.22 1.245 5.85 1.455 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.61 2.16 1.82 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 2.34 2.085 2.55 ;
    END
  END DE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.595 2.705 15.225 2.915 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.335 0.22 1.595 0.71 ;
      RECT 5.405 0.22 5.665 0.71 ;
      RECT 7.25 0.22 7.51 0.71 ;
      RECT 9.8 0.22 10.06 0.71 ;
      RECT 12.605 0.22 12.865 0.71 ;
      RECT 13.88 0.22 14.14 0.71 ;
      RECT 0.1 0.42 0.42 0.71 ;
      RECT 3.53 0.42 3.85 0.71 ;
      RECT 4.04 0.42 4.36 0.71 ;
      RECT 4.55 0.42 4.87 0.71 ;
      RECT 6.2 0.42 6.52 0.71 ;
      RECT 6.71 0.42 7.03 0.71 ;
      RECT 8.24 0.42 8.56 0.71 ;
      RECT 9.26 0.42 9.58 0.71 ;
      RECT 10.79 0.42 11.11 0.71 ;
      RECT 11.3 0.42 11.62 0.71 ;
      RECT 11.81 0.42 12.13 0.71 ;
      RECT 14.44 0.5 14.6 2 ;
      RECT 2.795 0.55 3.055 0.71 ;
      RECT 8.78 0.55 9.04 0.71 ;
      RECT 13.37 0.55 13.63 0.71 ;
      RECT 2.725 0.71 3.005 0.88 ;
      RECT 8.83 0.71 8.99 0.905 ;
      RECT 13.42 0.71 13.58 2.73 ;
      RECT 2.525 0.88 3.005 1.065 ;
      RECT 7.555 0.905 8.99 1.065 ;
      RECT 2.525 1.065 2.815 1.09 ;
      RECT 7.555 1.065 7.715 1.175 ;
      RECT 7.46 1.175 7.715 1.245 ;
      RECT 0.115 1.245 0.405 1.27 ;
      RECT 6.725 1.245 7.015 1.27 ;
      RECT 7.235 1.245 7.715 1.27 ;
      RECT 9.275 1.245 9.565 1.27 ;
      RECT 9.785 1.245 10.075 1.27 ;
      RECT 11.315 1.245 11.605 1.27 ;
      RECT 0.115 1.27 4.075 1.43 ;
      RECT 4.835 1.27 5.22 1.43 ;
      RECT 6.725 1.27 7.715 1.43 ;
      RECT 8.015 1.27 11.605 1.43 ;
      RECT 0.115 1.43 0.405 1.455 ;
      RECT 6.725 1.43 7.015 1.455 ;
      RECT 7.235 1.43 7.525 1.455 ;
      RECT 9.275 1.43 9.565 1.455 ;
      RECT 9.785 1.43 10.075 1.455 ;
      RECT 11.315 1.43 11.605 1.455 ;
      RECT 4.565 1.61 4.855 1.635 ;
      RECT 11.825 1.61 12.115 1.635 ;
      RECT 12.335 1.61 12.625 1.635 ;
      RECT 2.16 1.635 2.545 1.795 ;
      RECT 4.565 1.635 10.315 1.795 ;
      RECT 10.565 1.635 13.205 1.795 ;
      RECT 13.965 1.635 14.225 1.795 ;
      RECT 4.565 1.795 4.855 1.82 ;
      RECT 11.825 1.795 12.115 1.82 ;
      RECT 12.335 1.795 12.625 1.82 ;
      RECT 14.015 1.795 14.175 2.73 ;
      RECT 3.035 1.975 3.325 2 ;
      RECT 3.545 1.975 3.835 2 ;
      RECT 7.745 1.975 8.035 2 ;
      RECT 8.255 1.975 8.545 2 ;
      RECT 10.295 1.975 10.585 2 ;
      RECT 10.805 1.975 11.095 2 ;
      RECT 3.035 2 7.255 2.16 ;
      RECT 7.745 2 9.805 2.16 ;
      RECT 10.295 2 12.355 2.16 ;
      RECT 14.44 2 14.755 2.705 ;
      RECT 3.035 2.16 3.325 2.185 ;
      RECT 3.545 2.16 3.835 2.185 ;
      RECT 7.745 2.16 8.035 2.185 ;
      RECT 8.255 2.16 8.545 2.185 ;
      RECT 10.295 2.16 10.585 2.185 ;
      RECT 10.805 2.16 11.095 2.185 ;
      RECT 6.215 2.34 6.505 2.365 ;
      RECT 0.385 2.365 1.455 2.525 ;
      RECT 2.085 2.365 3.565 2.525 ;
      RECT 6.215 2.365 11.335 2.525 ;
      RECT 6.215 2.525 6.505 2.55 ;
      RECT 4.055 2.705 4.345 2.73 ;
      RECT 14.44 2.705 14.595 2.915 ;
      RECT 3.61 2.73 14.175 2.89 ;
      RECT 3.61 2.89 3.77 3.07 ;
      RECT 4.055 2.89 4.345 2.915 ;
      RECT 12.91 2.89 13.07 3.07 ;
      RECT 14.44 2.915 14.6 3.28 ;
      RECT 0.1 3.07 0.42 3.36 ;
      RECT 1.335 3.07 1.595 3.56 ;
      RECT 2.51 3.07 2.83 3.36 ;
      RECT 3.02 3.07 3.34 3.36 ;
      RECT 3.56 3.07 3.82 3.23 ;
      RECT 4.55 3.07 4.87 3.36 ;
      RECT 5.405 3.07 5.665 3.56 ;
      RECT 6.2 3.07 6.52 3.36 ;
      RECT 6.74 3.07 7 3.56 ;
      RECT 7.22 3.07 7.54 3.36 ;
      RECT 7.73 3.07 8.05 3.36 ;
      RECT 9.035 3.07 9.295 3.56 ;
      RECT 9.77 3.07 10.09 3.36 ;
      RECT 10.28 3.07 10.6 3.36 ;
      RECT 11.585 3.07 11.845 3.56 ;
      RECT 12.32 3.07 12.64 3.36 ;
      RECT 12.86 3.07 13.12 3.23 ;
      RECT 13.625 3.07 13.885 3.56 ;
    LAYER Metal2 ;
      RECT 0.16 0.42 0.36 3.36 ;
      RECT 3.59 0.42 3.79 2.225 ;
      RECT 4.1 0.42 4.3 2.955 ;
      RECT 4.61 0.42 4.81 3.36 ;
      RECT 6.26 0.42 6.46 3.36 ;
      RECT 6.77 0.42 6.97 1.495 ;
      RECT 8.3 0.42 8.5 2.225 ;
      RECT 9.32 0.42 9.52 1.495 ;
      RECT 10.85 0.42 11.05 2.225 ;
      RECT 11.36 0.42 11.56 1.495 ;
      RECT 11.87 0.42 12.07 1.86 ;
      RECT 2.57 0.84 2.77 3.36 ;
      RECT 7.28 1.205 7.48 3.36 ;
      RECT 9.83 1.205 10.03 3.36 ;
      RECT 12.38 1.57 12.58 3.36 ;
      RECT 3.08 1.935 3.28 3.36 ;
      RECT 7.79 1.935 7.99 3.36 ;
      RECT 10.34 1.935 10.54 3.36 ;
  END
END uptide_dfe_1

END LIBRARY
