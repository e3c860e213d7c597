VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rasinel_sccerrb_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rasinel_sccerrb_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.68 2.265 4.48 2.475 ;
        RECT 4.19 1.845 6.01 2.055 ;
        RECT 4.255 2.055 4.415 2.265 ;
        RECT 4.445 1.365 4.735 1.575 ;
        RECT 4.51 1.575 4.67 1.845 ;
        RECT 5.72 1.365 6.265 1.575 ;
        RECT 5.785 1.575 5.945 1.845 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 1.365 3.715 1.575 ;
        RECT 2.405 2.265 3.46 2.475 ;
        RECT 2.47 1.575 2.63 2.265 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.545 1.365 10.345 1.575 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.84 0.945 12.64 1.155 ;
        RECT 12.86 0.945 13.15 1.155 ;
        RECT 12.86 1.845 13.15 2.055 ;
        RECT 12.86 2.265 13.15 2.475 ;
        RECT 12.925 0.5 13.085 0.945 ;
        RECT 12.925 2.055 13.085 2.265 ;
        RECT 12.925 2.475 13.085 3.28 ;
      LAYER Metal2 ;
        RECT 12.35 0.95 13.15 1.15 ;
        RECT 12.86 1.85 13.15 2.05 ;
        RECT 12.905 1.15 13.105 1.85 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.82 2.265 12.13 2.475 ;
        RECT 11.31 0.49 11.64 0.765 ;
        RECT 11.84 2.685 12.13 2.895 ;
        RECT 11.905 2.475 12.065 2.685 ;
        RECT 11.905 2.895 12.065 3.28 ;
      LAYER Metal2 ;
        RECT 11.33 0.53 11.62 0.73 ;
        RECT 11.33 2.27 11.62 2.47 ;
        RECT 11.375 0.73 11.575 2.27 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
        RECT 0.6 3.01 0.93 3.56 ;
        RECT 2.64 3.01 2.97 3.56 ;
        RECT 5.7 3.01 6.03 3.56 ;
        RECT 8.76 3.01 9.09 3.56 ;
        RECT 10.8 3.01 11.13 3.56 ;
        RECT 12.33 3.01 12.66 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0.6 0.22 0.93 0.765 ;
        RECT 2.915 0.525 3.48 0.735 ;
        RECT 2.915 1.845 3.715 2.055 ;
        RECT 3.15 0.22 3.48 0.525 ;
        RECT 3.15 0.735 3.48 0.765 ;
        RECT 5.7 0.22 6.03 0.765 ;
        RECT 8.25 0.22 8.58 0.765 ;
        RECT 9.78 0.22 10.11 0.765 ;
        RECT 11.82 0.22 12.15 0.765 ;
      LAYER Metal2 ;
        RECT 2.915 0.53 3.205 0.73 ;
        RECT 2.915 1.85 3.205 2.05 ;
        RECT 2.96 0.73 3.16 1.85 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.365 1.365 0.655 1.575 ;
        RECT 0.365 2.265 1.93 2.475 ;
        RECT 0.43 1.575 0.59 2.265 ;
        RECT 1.64 3.105 2.46 3.285 ;
        RECT 1.64 3.285 2.185 3.315 ;
        RECT 1.705 2.475 1.865 3.105 ;
        RECT 2.12 3.01 2.46 3.105 ;
        RECT 2.13 0.49 2.46 0.765 ;
        RECT 2.15 2.685 2.44 3.01 ;
        RECT 0.09 0.49 0.42 0.765 ;
        RECT 0.09 3.01 0.42 3.285 ;
        RECT 0.11 0.945 1.165 1.155 ;
        RECT 0.11 2.685 0.4 3.01 ;
        RECT 0.175 0.765 0.335 0.945 ;
        RECT 0.875 1.365 1.675 1.575 ;
        RECT 0.94 1.155 1.1 1.365 ;
        RECT 1.11 3.01 1.44 3.285 ;
        RECT 1.13 0.525 1.95 0.735 ;
        RECT 1.13 2.685 1.42 3.01 ;
        RECT 1.62 0.49 1.95 0.525 ;
        RECT 1.62 0.735 1.95 0.765 ;
        RECT 1.64 0.945 4.225 1.155 ;
        RECT 1.705 0.765 1.865 0.945 ;
        RECT 3.935 1.365 4.225 1.575 ;
        RECT 4 1.155 4.16 1.365 ;
        RECT 6.21 0.49 6.54 0.765 ;
        RECT 6.21 3.01 6.54 3.105 ;
        RECT 6.21 3.105 7.03 3.285 ;
        RECT 6.485 1.365 7.285 1.575 ;
        RECT 6.485 3.285 7.03 3.315 ;
        RECT 6.74 2.685 7.03 2.895 ;
        RECT 6.805 2.895 6.965 3.105 ;
        RECT 8.525 1.365 9.325 1.575 ;
        RECT 9.035 2.265 9.58 2.475 ;
        RECT 9.27 0.49 9.6 0.765 ;
        RECT 9.29 3.105 10.11 3.285 ;
        RECT 9.29 3.285 9.835 3.315 ;
        RECT 9.355 2.475 9.515 3.105 ;
        RECT 9.78 3.01 10.11 3.105 ;
        RECT 7.23 0.49 7.56 0.525 ;
        RECT 7.23 0.525 7.795 0.735 ;
        RECT 7.23 0.735 7.56 0.765 ;
        RECT 7.74 3.01 8.07 3.285 ;
        RECT 7.76 2.685 8.05 3.01 ;
        RECT 8.525 0.945 10.855 1.155 ;
        RECT 8.76 0.49 9.09 0.765 ;
        RECT 8.845 0.765 9.005 0.945 ;
        RECT 10.565 1.365 11.875 1.575 ;
        RECT 10.63 1.155 10.79 1.365 ;
        RECT 4.955 1.365 5.5 1.575 ;
        RECT 6.23 1.845 12.385 2.055 ;
        RECT 7.505 1.365 7.795 1.575 ;
        RECT 7.57 1.575 7.73 1.845 ;
        RECT 10.29 3.01 10.62 3.285 ;
        RECT 10.31 2.685 10.6 3.01 ;
        RECT 10.375 2.055 10.535 2.685 ;
        RECT 10.565 0.525 11.13 0.735 ;
        RECT 10.8 0.49 11.13 0.525 ;
        RECT 10.8 0.735 11.13 0.765 ;
        RECT 12.095 1.365 12.895 1.575 ;
        RECT 12.16 1.575 12.32 1.845 ;
        RECT 3.66 3.01 3.99 3.105 ;
        RECT 3.66 3.105 4.48 3.285 ;
        RECT 3.935 3.285 4.48 3.315 ;
        RECT 4.19 2.685 5.5 2.895 ;
        RECT 4.255 2.895 4.415 3.105 ;
        RECT 4.955 0.525 5.52 0.735 ;
        RECT 5.19 0.49 5.52 0.525 ;
        RECT 5.19 0.735 5.52 0.765 ;
        RECT 5.21 2.265 8.56 2.475 ;
        RECT 5.275 2.475 5.435 2.685 ;
        RECT 8.015 1.365 8.305 1.575 ;
        RECT 8.08 0.97 8.24 1.365 ;
        RECT 4.17 0.49 4.5 0.525 ;
        RECT 4.17 0.525 4.735 0.735 ;
        RECT 4.17 0.735 4.67 0.765 ;
        RECT 4.445 0.945 7.03 1.155 ;
        RECT 4.51 0.765 4.67 0.945 ;
        RECT 6.72 0.49 7.05 0.765 ;
        RECT 6.805 0.765 6.965 0.945 ;
        RECT 7.23 3.01 7.56 3.285 ;
        RECT 7.25 3.285 7.54 3.315 ;
        RECT 8.25 3.01 8.58 3.285 ;
        RECT 8.27 3.285 8.56 3.315 ;
    LAYER Via1 ;
        RECT 12.4 0.955 12.59 1.145 ;
        RECT 12.91 0.955 13.1 1.145 ;
        RECT 12.91 1.855 13.1 2.045 ;
        RECT 11.38 0.535 11.57 0.725 ;
        RECT 11.38 2.275 11.57 2.465 ;
        RECT 2.965 0.535 3.155 0.725 ;
        RECT 2.965 1.855 3.155 2.045 ;
        RECT 2.2 0.535 2.39 0.725 ;
        RECT 2.2 2.695 2.39 2.885 ;
        RECT 0.16 0.955 0.35 1.145 ;
        RECT 0.16 2.695 0.35 2.885 ;
        RECT 1.18 0.535 1.37 0.725 ;
        RECT 1.18 2.695 1.37 2.885 ;
        RECT 6.28 0.535 6.47 0.725 ;
        RECT 6.535 1.375 6.725 1.565 ;
        RECT 6.79 2.695 6.98 2.885 ;
        RECT 9.085 1.375 9.275 1.565 ;
        RECT 9.085 2.275 9.275 2.465 ;
        RECT 9.34 0.535 9.53 0.725 ;
        RECT 7.555 0.535 7.745 0.725 ;
        RECT 7.81 2.695 8 2.885 ;
        RECT 8.575 0.955 8.765 1.145 ;
        RECT 5.26 1.375 5.45 1.565 ;
        RECT 6.28 1.855 6.47 2.045 ;
        RECT 10.615 0.535 10.805 0.725 ;
        RECT 10.615 1.855 10.805 2.045 ;
        RECT 4.75 2.695 4.94 2.885 ;
        RECT 5.005 0.535 5.195 0.725 ;
        RECT 8.065 1.375 8.255 1.565 ;
        RECT 8.32 2.275 8.51 2.465 ;
        RECT 7.3 3.115 7.49 3.305 ;
        RECT 8.32 3.115 8.51 3.305 ;
    LAYER Metal2 ;
        RECT 2.15 0.53 2.44 0.73 ;
        RECT 2.15 2.69 2.44 2.89 ;
        RECT 2.195 0.73 2.395 2.69 ;
        RECT 0.11 0.95 0.4 1.15 ;
        RECT 0.11 2.69 0.4 2.89 ;
        RECT 0.155 1.15 0.355 2.69 ;
        RECT 1.13 0.53 1.42 0.73 ;
        RECT 1.13 2.69 1.42 2.89 ;
        RECT 1.175 0.73 1.375 2.69 ;
        RECT 6.23 0.53 6.52 0.73 ;
        RECT 6.23 0.95 6.775 1.15 ;
        RECT 6.275 0.73 6.475 0.95 ;
        RECT 6.485 1.37 7.03 1.57 ;
        RECT 6.53 1.15 6.73 1.37 ;
        RECT 6.74 2.69 7.03 2.89 ;
        RECT 6.785 1.57 6.985 2.69 ;
        RECT 9.035 0.95 9.58 1.15 ;
        RECT 9.035 1.37 9.325 1.57 ;
        RECT 9.035 2.27 9.325 2.47 ;
        RECT 9.08 1.15 9.28 1.37 ;
        RECT 9.08 1.57 9.28 2.27 ;
        RECT 9.29 0.53 9.58 0.73 ;
        RECT 9.335 0.73 9.535 0.95 ;
        RECT 7.505 0.53 7.795 0.73 ;
        RECT 7.505 0.95 8.815 1.15 ;
        RECT 7.505 2.69 8.05 2.89 ;
        RECT 7.55 0.73 7.75 0.95 ;
        RECT 7.55 1.15 7.75 2.69 ;
        RECT 5.21 1.37 5.5 1.57 ;
        RECT 5.21 1.85 6.52 2.05 ;
        RECT 5.255 1.57 5.455 1.85 ;
        RECT 10.565 0.53 10.855 0.73 ;
        RECT 10.565 1.85 10.855 2.05 ;
        RECT 10.61 0.73 10.81 1.85 ;
        RECT 4.7 0.95 5.245 1.15 ;
        RECT 4.7 2.69 4.99 2.89 ;
        RECT 4.745 1.15 4.945 2.69 ;
        RECT 4.955 0.53 5.245 0.73 ;
        RECT 5 0.73 5.2 0.95 ;
        RECT 8.015 1.37 8.56 1.57 ;
        RECT 8.27 2.27 8.56 2.47 ;
        RECT 8.315 1.57 8.515 2.27 ;
        RECT 7.25 3.11 8.56 3.31 ;
  END
END rasinel_sccerrb_1

END LIBRARY
