VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rasinel_sccerrb_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rasinel_sccerrb_1 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.68 2.685 4.48 2.895 ;
        RECT 3.935 1.365 4.225 1.575 ;
        RECT 3.935 1.845 5.5 2.055 ;
        RECT 4 1.575 4.16 1.845 ;
        RECT 4 2.055 4.16 2.685 ;
        RECT 5.21 1.365 5.755 1.575 ;
        RECT 5.275 1.575 5.435 1.845 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.895 1.365 3.205 1.575 ;
        RECT 2.915 0.945 3.715 1.155 ;
        RECT 2.98 1.155 3.14 1.365 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.035 1.365 9.835 1.575 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.33 0.945 12.13 1.155 ;
        RECT 12.35 0.945 12.64 1.155 ;
        RECT 12.35 1.845 12.64 2.055 ;
        RECT 12.35 2.265 12.64 2.475 ;
        RECT 12.415 0.5 12.575 0.945 ;
        RECT 12.415 2.055 12.575 2.265 ;
        RECT 12.415 2.475 12.575 3.28 ;
      LAYER Metal2 ;
        RECT 11.84 0.95 12.64 1.15 ;
        RECT 12.35 1.85 12.64 2.05 ;
        RECT 12.395 1.15 12.595 1.85 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.31 2.265 11.62 2.475 ;
        RECT 10.8 0.49 11.13 0.765 ;
        RECT 11.33 2.685 11.62 2.895 ;
        RECT 11.395 2.475 11.555 2.685 ;
        RECT 11.395 2.895 11.555 3.28 ;
      LAYER Metal2 ;
        RECT 10.82 0.53 11.11 0.73 ;
        RECT 10.82 2.27 11.11 2.47 ;
        RECT 10.865 0.73 11.065 2.27 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.96 4 ;
        RECT 0.6 3.01 0.93 3.56 ;
        RECT 2.13 3.01 2.46 3.56 ;
        RECT 5.19 3.01 5.52 3.56 ;
        RECT 8.25 3.01 8.58 3.56 ;
        RECT 10.29 3.01 10.62 3.56 ;
        RECT 11.82 3.01 12.15 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 0.6 0.22 0.93 0.765 ;
        RECT 2.405 0.525 2.97 0.735 ;
        RECT 2.405 1.845 3.205 2.055 ;
        RECT 2.64 0.22 2.97 0.525 ;
        RECT 2.64 0.735 2.97 0.765 ;
        RECT 5.19 0.22 5.52 0.765 ;
        RECT 7.74 0.22 8.07 0.765 ;
        RECT 9.27 0.22 9.6 0.765 ;
        RECT 11.31 0.22 11.64 0.765 ;
      LAYER Metal2 ;
        RECT 2.405 0.53 2.695 0.73 ;
        RECT 2.405 1.85 2.695 2.05 ;
        RECT 2.45 0.73 2.65 1.85 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.365 1.365 0.655 1.575 ;
        RECT 0.365 1.845 1.93 2.055 ;
        RECT 0.43 1.575 0.59 1.845 ;
        RECT 1.62 0.49 1.95 0.765 ;
        RECT 1.62 3.01 1.95 3.285 ;
        RECT 1.64 2.685 1.93 3.01 ;
        RECT 0.09 0.49 0.42 0.765 ;
        RECT 0.09 3.01 0.42 3.285 ;
        RECT 0.11 0.945 1.165 1.155 ;
        RECT 0.11 2.685 0.4 3.01 ;
        RECT 0.175 0.765 0.335 0.945 ;
        RECT 0.875 1.365 1.165 1.575 ;
        RECT 0.94 1.155 1.1 1.365 ;
        RECT 1.11 0.49 1.44 0.765 ;
        RECT 1.11 3.01 1.44 3.285 ;
        RECT 1.13 2.265 3.715 2.475 ;
        RECT 1.13 2.685 1.42 3.01 ;
        RECT 1.195 2.475 1.355 2.685 ;
        RECT 3.425 1.365 3.715 1.575 ;
        RECT 3.49 1.575 3.65 2.265 ;
        RECT 5.7 0.49 6.03 0.765 ;
        RECT 5.7 3.01 6.03 3.285 ;
        RECT 5.72 1.845 6.265 2.055 ;
        RECT 5.72 2.685 6.01 3.01 ;
        RECT 5.975 1.365 6.775 1.575 ;
        RECT 6.04 1.575 6.2 1.845 ;
        RECT 8.015 1.365 8.815 1.575 ;
        RECT 8.525 2.265 9.07 2.475 ;
        RECT 8.76 0.49 9.09 0.765 ;
        RECT 8.78 3.105 9.6 3.285 ;
        RECT 8.78 3.285 9.325 3.315 ;
        RECT 8.845 2.475 9.005 3.105 ;
        RECT 9.27 3.01 9.6 3.105 ;
        RECT 6.72 0.49 7.05 0.525 ;
        RECT 6.72 0.525 7.54 0.735 ;
        RECT 6.72 0.735 7.05 0.765 ;
        RECT 7.23 3.01 7.56 3.285 ;
        RECT 7.25 2.685 7.54 3.01 ;
        RECT 8.015 0.945 10.345 1.155 ;
        RECT 8.25 0.49 8.58 0.765 ;
        RECT 8.335 0.765 8.495 0.945 ;
        RECT 10.055 1.365 11.365 1.575 ;
        RECT 10.12 1.155 10.28 1.365 ;
        RECT 4.445 1.365 4.99 1.575 ;
        RECT 6.74 1.845 11.875 2.055 ;
        RECT 6.995 1.365 7.285 1.575 ;
        RECT 7.06 1.575 7.22 1.845 ;
        RECT 9.78 3.01 10.11 3.285 ;
        RECT 9.8 2.685 10.09 3.01 ;
        RECT 9.865 2.055 10.025 2.685 ;
        RECT 10.055 0.525 10.62 0.735 ;
        RECT 10.29 0.49 10.62 0.525 ;
        RECT 10.29 0.735 10.62 0.765 ;
        RECT 11.585 1.365 12.385 1.575 ;
        RECT 11.65 1.575 11.81 1.845 ;
        RECT 3.15 3.01 3.48 3.105 ;
        RECT 3.15 3.105 4.99 3.285 ;
        RECT 3.425 3.285 4.99 3.315 ;
        RECT 4.445 0.525 5.01 0.735 ;
        RECT 4.445 2.265 6.52 2.475 ;
        RECT 4.68 0.49 5.01 0.525 ;
        RECT 4.68 0.735 5.01 0.765 ;
        RECT 4.765 2.475 4.925 3.105 ;
        RECT 6.74 0.945 7.795 1.155 ;
        RECT 7.505 1.365 7.795 1.575 ;
        RECT 7.57 1.155 7.73 1.365 ;
        RECT 3.66 0.49 3.99 0.525 ;
        RECT 3.66 0.525 4.225 0.735 ;
        RECT 3.66 0.735 4.16 0.765 ;
        RECT 3.935 0.945 6.52 1.155 ;
        RECT 4 0.765 4.16 0.945 ;
        RECT 6.21 0.49 6.54 0.765 ;
        RECT 6.295 0.765 6.455 0.945 ;
        RECT 6.72 3.01 7.05 3.285 ;
        RECT 6.74 2.265 8.05 2.475 ;
        RECT 6.74 2.685 7.03 3.01 ;
        RECT 6.805 2.475 6.965 2.685 ;
        RECT 7.74 3.01 8.07 3.285 ;
        RECT 7.76 2.685 8.05 3.01 ;
        RECT 7.825 2.475 7.985 2.685 ;
    LAYER Via1 ;
        RECT 11.89 0.955 12.08 1.145 ;
        RECT 12.4 0.955 12.59 1.145 ;
        RECT 12.4 1.855 12.59 2.045 ;
        RECT 10.87 0.535 11.06 0.725 ;
        RECT 10.87 2.275 11.06 2.465 ;
        RECT 2.455 0.535 2.645 0.725 ;
        RECT 2.455 1.855 2.645 2.045 ;
        RECT 1.69 0.535 1.88 0.725 ;
        RECT 1.69 1.855 1.88 2.045 ;
        RECT 1.69 2.695 1.88 2.885 ;
        RECT 0.16 0.955 0.35 1.145 ;
        RECT 0.16 2.695 0.35 2.885 ;
        RECT 1.18 0.535 1.37 0.725 ;
        RECT 1.18 2.695 1.37 2.885 ;
        RECT 5.77 0.535 5.96 0.725 ;
        RECT 5.77 1.855 5.96 2.045 ;
        RECT 5.77 2.695 5.96 2.885 ;
        RECT 8.575 1.375 8.765 1.565 ;
        RECT 8.575 2.275 8.765 2.465 ;
        RECT 8.83 0.535 9.02 0.725 ;
        RECT 7.3 0.535 7.49 0.725 ;
        RECT 7.3 2.695 7.49 2.885 ;
        RECT 8.065 0.955 8.255 1.145 ;
        RECT 4.75 1.375 4.94 1.565 ;
        RECT 6.79 1.855 6.98 2.045 ;
        RECT 10.105 0.535 10.295 0.725 ;
        RECT 10.105 1.855 10.295 2.045 ;
        RECT 4.495 0.535 4.685 0.725 ;
        RECT 4.495 2.275 4.685 2.465 ;
        RECT 6.28 2.275 6.47 2.465 ;
        RECT 6.79 0.955 6.98 1.145 ;
    LAYER Metal2 ;
        RECT 1.64 0.53 1.93 0.73 ;
        RECT 1.64 1.85 1.93 2.05 ;
        RECT 1.64 2.69 1.93 2.89 ;
        RECT 1.685 0.73 1.885 1.85 ;
        RECT 1.685 2.05 1.885 2.69 ;
        RECT 0.11 0.95 0.4 1.15 ;
        RECT 0.11 2.69 0.4 2.89 ;
        RECT 0.155 1.15 0.355 2.69 ;
        RECT 1.13 0.53 1.42 0.73 ;
        RECT 1.13 2.69 1.42 2.89 ;
        RECT 1.175 0.73 1.375 2.69 ;
        RECT 5.72 0.53 6.01 0.73 ;
        RECT 5.72 1.85 6.01 2.05 ;
        RECT 5.72 2.69 6.01 2.89 ;
        RECT 5.765 0.73 5.965 1.85 ;
        RECT 5.765 2.05 5.965 2.69 ;
        RECT 8.525 0.95 9.07 1.15 ;
        RECT 8.525 1.37 8.815 1.57 ;
        RECT 8.525 2.27 8.815 2.47 ;
        RECT 8.57 1.15 8.77 1.37 ;
        RECT 8.57 1.57 8.77 2.27 ;
        RECT 8.78 0.53 9.07 0.73 ;
        RECT 8.825 0.73 9.025 0.95 ;
        RECT 7.25 0.53 7.54 0.73 ;
        RECT 7.25 0.95 8.305 1.15 ;
        RECT 7.25 2.69 7.54 2.89 ;
        RECT 7.295 0.73 7.495 0.95 ;
        RECT 7.295 1.15 7.495 2.69 ;
        RECT 4.7 1.37 5.5 1.57 ;
        RECT 5.21 3.11 7.03 3.31 ;
        RECT 5.255 1.57 5.455 3.11 ;
        RECT 6.74 1.85 7.03 2.05 ;
        RECT 6.785 2.05 6.985 3.11 ;
        RECT 10.055 0.53 10.345 0.73 ;
        RECT 10.055 1.85 10.345 2.05 ;
        RECT 10.1 0.73 10.3 1.85 ;
        RECT 4.19 0.95 4.735 1.15 ;
        RECT 4.19 2.27 4.735 2.47 ;
        RECT 4.235 1.15 4.435 2.27 ;
        RECT 4.445 0.53 4.735 0.73 ;
        RECT 4.49 0.73 4.69 0.95 ;
        RECT 6.23 0.95 7.03 1.15 ;
        RECT 6.23 2.27 6.52 2.47 ;
        RECT 6.275 1.15 6.475 2.27 ;
  END
END rasinel_sccerrb_1

END LIBRARY
