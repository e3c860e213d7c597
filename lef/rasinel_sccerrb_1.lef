VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rasinel_sccerrb_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rasinel_sccerrb_1 0 0 ;
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.365 4.225 1.575 ;
        RECT 3.935 1.845 4.48 2.055 ;
        RECT 4 1.39 4.16 1.55 ;
        RECT 4 1.39 4.16 2.03 ;
        RECT 4 1.87 4.16 2.03 ;
        RECT 4 1.87 4.415 2.03 ;
        RECT 4.16 1.845 4.19 2.03 ;
        RECT 4.16 1.87 4.19 2.03 ;
        RECT 4.16 1.87 4.255 2.03 ;
        RECT 4.19 1.845 4.735 2.055 ;
        RECT 4.255 1.87 4.415 2.03 ;
        RECT 4.255 1.87 4.67 2.03 ;
        RECT 4.415 1.87 4.445 2.03 ;
        RECT 4.415 1.87 4.51 2.03 ;
        RECT 4.445 1.845 4.99 2.055 ;
        RECT 4.48 1.87 4.51 2.03 ;
        RECT 4.51 1.87 4.67 2.03 ;
        RECT 4.51 1.87 4.925 2.03 ;
        RECT 4.67 1.87 4.7 2.03 ;
        RECT 4.67 1.87 4.765 2.03 ;
        RECT 4.7 1.845 5.245 2.055 ;
        RECT 4.735 1.87 4.765 2.03 ;
        RECT 4.765 1.87 4.925 2.03 ;
        RECT 4.765 1.87 5.18 2.03 ;
        RECT 4.925 1.87 4.955 2.03 ;
        RECT 4.925 1.87 5.02 2.03 ;
        RECT 4.955 1.845 5.5 2.055 ;
        RECT 4.99 1.87 5.02 2.03 ;
        RECT 5.02 1.87 5.18 2.03 ;
        RECT 5.02 1.87 5.435 2.03 ;
        RECT 5.18 1.87 5.21 2.03 ;
        RECT 5.18 1.87 5.275 2.03 ;
        RECT 5.21 1.845 5.755 2.055 ;
        RECT 5.245 1.87 5.275 2.03 ;
        RECT 5.275 1.87 5.435 2.03 ;
        RECT 5.275 1.87 5.69 2.03 ;
        RECT 5.435 1.87 5.53 2.03 ;
        RECT 5.465 1.365 5.755 1.575 ;
        RECT 5.5 1.845 5.53 2.03 ;
        RECT 5.5 1.87 5.53 2.03 ;
        RECT 5.53 1.39 5.69 1.55 ;
        RECT 5.53 1.39 5.69 2.03 ;
        RECT 5.53 1.87 5.69 2.03 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.895 1.365 2.185 1.575 ;
        RECT 2.15 1.365 2.44 1.575 ;
        RECT 2.185 1.39 2.215 1.55 ;
        RECT 2.215 1.39 2.375 1.55 ;
        RECT 2.375 1.39 2.405 1.55 ;
        RECT 2.405 1.365 2.695 1.575 ;
        RECT 2.66 1.365 2.95 1.575 ;
        RECT 2.695 1.39 2.725 1.55 ;
        RECT 2.725 1.39 2.885 1.55 ;
        RECT 2.885 1.39 2.915 1.55 ;
        RECT 2.915 1.365 3.205 1.575 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.975 1.365 6.265 1.575 ;
        RECT 5.975 1.365 6.52 1.575 ;
        RECT 6.04 1.39 6.2 1.55 ;
        RECT 6.04 1.39 6.455 1.55 ;
        RECT 6.2 1.39 6.23 1.55 ;
        RECT 6.2 1.39 6.295 1.55 ;
        RECT 6.23 1.365 6.52 1.575 ;
        RECT 6.265 1.39 6.295 1.55 ;
        RECT 6.295 1.39 6.455 1.55 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.84 0.945 12.13 1.155 ;
        RECT 11.84 2.265 12.13 2.475 ;
        RECT 11.905 0.5 12.065 1.1 ;
        RECT 11.905 0.97 12.065 1.13 ;
        RECT 11.905 2.29 12.065 2.45 ;
        RECT 11.905 2.34 12.065 3.28 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.31 0.525 10.6 0.735 ;
        RECT 10.31 0.525 10.855 0.735 ;
        RECT 10.31 2.685 10.6 2.895 ;
        RECT 10.375 0.55 10.535 0.71 ;
        RECT 10.375 0.55 10.79 0.71 ;
        RECT 10.375 2.68 10.535 3.28 ;
        RECT 10.375 2.71 10.535 2.87 ;
        RECT 10.535 0.55 10.565 0.71 ;
        RECT 10.535 0.55 10.63 0.71 ;
        RECT 10.565 0.525 10.855 0.735 ;
        RECT 10.6 0.55 10.63 0.71 ;
        RECT 10.63 0.55 10.79 0.71 ;
        RECT 10.79 0.55 10.8 0.71 ;
        RECT 10.8 0.49 11.13 0.765 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
        RECT 0.6 3.01 0.93 3.78 ;
        RECT 2.13 3.01 2.46 3.78 ;
        RECT 5.7 3.01 6.03 3.78 ;
        RECT 8.76 3.01 9.09 3.78 ;
        RECT 10.8 3.01 11.13 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 0.6 0 0.93 0.765 ;
        RECT 2.405 0.525 2.695 0.735 ;
        RECT 2.405 1.845 2.695 2.055 ;
        RECT 2.405 1.845 2.95 2.055 ;
        RECT 2.47 0.55 2.63 0.71 ;
        RECT 2.47 1.87 2.63 2.03 ;
        RECT 2.63 0.55 2.64 0.71 ;
        RECT 2.63 1.87 2.66 2.03 ;
        RECT 2.63 1.87 2.725 2.03 ;
        RECT 2.64 0 2.97 0.765 ;
        RECT 2.66 1.845 2.95 2.055 ;
        RECT 2.695 1.87 2.725 2.03 ;
        RECT 2.725 1.87 2.885 2.03 ;
        RECT 2.885 1.87 2.915 2.03 ;
        RECT 2.915 1.845 3.205 2.055 ;
        RECT 5.7 0 6.03 0.765 ;
        RECT 8.25 0 8.58 0.765 ;
        RECT 9.78 0 10.11 0.765 ;
        RECT 11.31 0 11.64 0.765 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.09 0.49 0.42 0.765 ;
        RECT 0.09 3.01 0.42 3.285 ;
        RECT 0.11 0.525 0.4 0.735 ;
        RECT 0.11 0.945 0.655 1.155 ;
        RECT 0.11 2.685 0.4 2.895 ;
        RECT 0.11 2.895 0.4 3.01 ;
        RECT 0.175 0.55 0.335 0.71 ;
        RECT 0.175 0.55 0.335 1.13 ;
        RECT 0.175 0.97 0.335 1.13 ;
        RECT 0.175 0.97 0.59 1.13 ;
        RECT 0.175 2.71 0.335 2.87 ;
        RECT 0.175 2.87 0.335 2.895 ;
        RECT 0.175 2.87 0.335 3.01 ;
        RECT 0.335 0.945 0.365 1.13 ;
        RECT 0.335 0.97 0.365 1.13 ;
        RECT 0.335 0.97 0.43 1.13 ;
        RECT 0.365 0.945 0.655 1.155 ;
        RECT 0.365 0.945 0.91 1.155 ;
        RECT 0.365 1.365 0.655 1.575 ;
        RECT 0.365 1.845 0.91 2.055 ;
        RECT 0.43 0.97 0.59 1.13 ;
        RECT 0.43 0.97 0.845 1.13 ;
        RECT 0.43 1.39 0.59 1.55 ;
        RECT 0.43 1.39 0.59 2.03 ;
        RECT 0.43 1.87 0.59 2.03 ;
        RECT 0.43 1.87 0.845 2.03 ;
        RECT 0.59 0.97 0.62 1.13 ;
        RECT 0.59 0.97 0.685 1.13 ;
        RECT 0.59 1.845 0.62 2.03 ;
        RECT 0.59 1.87 0.62 2.03 ;
        RECT 0.59 1.87 0.685 2.03 ;
        RECT 0.62 0.945 1.165 1.155 ;
        RECT 0.62 1.845 1.165 2.055 ;
        RECT 0.655 0.97 0.685 1.13 ;
        RECT 0.685 0.97 0.845 1.13 ;
        RECT 0.685 0.97 1.1 1.13 ;
        RECT 0.685 1.87 0.845 2.03 ;
        RECT 0.685 1.87 1.1 2.03 ;
        RECT 0.845 0.97 0.94 1.13 ;
        RECT 0.845 1.87 0.875 2.03 ;
        RECT 0.845 1.87 0.94 2.03 ;
        RECT 0.875 1.365 1.165 1.575 ;
        RECT 0.875 1.845 1.42 2.055 ;
        RECT 0.91 0.97 0.94 1.13 ;
        RECT 0.91 0.97 0.94 1.155 ;
        RECT 0.91 1.87 0.94 2.03 ;
        RECT 0.94 0.97 1.1 1.13 ;
        RECT 0.94 0.97 1.1 1.55 ;
        RECT 0.94 1.39 1.1 1.55 ;
        RECT 0.94 1.87 1.1 2.03 ;
        RECT 0.94 1.87 1.355 2.03 ;
        RECT 1.1 1.87 1.13 2.03 ;
        RECT 1.1 1.87 1.195 2.03 ;
        RECT 1.11 0.49 1.44 0.765 ;
        RECT 1.11 3.01 1.44 3.285 ;
        RECT 1.13 0.525 1.42 0.735 ;
        RECT 1.13 1.845 1.675 2.055 ;
        RECT 1.13 2.685 1.42 2.895 ;
        RECT 1.13 2.895 1.42 3.01 ;
        RECT 1.165 1.87 1.195 2.03 ;
        RECT 1.195 0.55 1.355 0.71 ;
        RECT 1.195 1.87 1.355 2.03 ;
        RECT 1.195 1.87 1.61 2.03 ;
        RECT 1.195 2.71 1.355 2.87 ;
        RECT 1.195 2.87 1.355 2.895 ;
        RECT 1.195 2.87 1.355 3.01 ;
        RECT 1.355 1.87 1.385 2.03 ;
        RECT 1.355 1.87 1.45 2.03 ;
        RECT 1.385 1.845 1.93 2.055 ;
        RECT 1.42 1.87 1.45 2.03 ;
        RECT 1.45 1.87 1.61 2.03 ;
        RECT 1.45 1.87 1.865 2.03 ;
        RECT 1.61 1.87 1.64 2.03 ;
        RECT 1.61 1.87 1.705 2.03 ;
        RECT 1.62 0.49 1.95 0.765 ;
        RECT 1.62 3.01 1.95 3.285 ;
        RECT 1.64 0.525 1.93 0.735 ;
        RECT 1.64 1.845 1.93 2.055 ;
        RECT 1.64 2.685 1.93 2.895 ;
        RECT 1.64 2.895 1.93 3.01 ;
        RECT 1.675 1.87 1.705 2.03 ;
        RECT 1.675 1.87 1.705 2.055 ;
        RECT 1.705 0.55 1.865 0.71 ;
        RECT 1.705 1.87 1.865 2.03 ;
        RECT 1.705 1.87 1.865 2.45 ;
        RECT 1.705 2.29 1.865 2.45 ;
        RECT 1.705 2.29 1.865 2.87 ;
        RECT 1.705 2.71 1.865 2.87 ;
        RECT 1.705 2.87 1.865 2.895 ;
        RECT 1.705 2.87 1.865 3.01 ;
        RECT 2.915 2.265 3.205 2.475 ;
        RECT 2.915 2.265 3.46 2.475 ;
        RECT 2.98 2.29 3.14 2.45 ;
        RECT 2.98 2.29 3.395 2.45 ;
        RECT 3.14 2.29 3.17 2.45 ;
        RECT 3.14 2.29 3.235 2.45 ;
        RECT 3.15 3.01 3.48 3.285 ;
        RECT 3.17 2.265 3.715 2.475 ;
        RECT 3.17 2.685 3.46 2.895 ;
        RECT 3.17 2.895 3.46 3.01 ;
        RECT 3.205 2.29 3.235 2.45 ;
        RECT 3.235 2.29 3.395 2.45 ;
        RECT 3.235 2.29 3.65 2.45 ;
        RECT 3.235 2.71 3.395 2.87 ;
        RECT 3.235 2.87 3.395 2.895 ;
        RECT 3.235 2.87 3.395 3.01 ;
        RECT 3.395 2.29 3.49 2.45 ;
        RECT 3.425 1.365 3.715 1.575 ;
        RECT 3.46 2.265 3.49 2.45 ;
        RECT 3.46 2.29 3.49 2.45 ;
        RECT 3.49 1.39 3.65 1.55 ;
        RECT 3.49 1.39 3.65 2.03 ;
        RECT 3.49 1.87 3.65 2.03 ;
        RECT 3.49 1.87 3.65 2.45 ;
        RECT 3.49 2.29 3.65 2.45 ;
        RECT 3.66 0.49 3.99 0.765 ;
        RECT 3.68 0.945 3.97 1.155 ;
        RECT 3.68 0.945 4.225 1.155 ;
        RECT 3.745 0.97 3.905 1.13 ;
        RECT 3.745 0.97 4.16 1.13 ;
        RECT 3.905 0.97 3.935 1.13 ;
        RECT 3.905 0.97 4 1.13 ;
        RECT 3.935 0.525 4.225 0.735 ;
        RECT 3.935 0.945 4.48 1.155 ;
        RECT 3.97 0.97 4 1.13 ;
        RECT 3.99 0.55 4 0.71 ;
        RECT 4 0.55 4.16 0.71 ;
        RECT 4 0.97 4.16 1.13 ;
        RECT 4 0.97 4.415 1.13 ;
        RECT 4.16 0.97 4.19 1.13 ;
        RECT 4.16 0.97 4.255 1.13 ;
        RECT 4.19 0.945 4.735 1.155 ;
        RECT 4.19 2.265 4.48 2.475 ;
        RECT 4.19 2.265 4.735 2.475 ;
        RECT 4.225 0.97 4.255 1.13 ;
        RECT 4.255 0.97 4.415 1.13 ;
        RECT 4.255 0.97 4.67 1.13 ;
        RECT 4.255 2.29 4.415 2.45 ;
        RECT 4.255 2.29 4.67 2.45 ;
        RECT 4.415 0.97 4.51 1.13 ;
        RECT 4.415 2.29 4.445 2.45 ;
        RECT 4.415 2.29 4.51 2.45 ;
        RECT 4.445 0.525 4.735 0.735 ;
        RECT 4.445 1.365 4.735 1.575 ;
        RECT 4.445 1.365 4.99 1.575 ;
        RECT 4.445 2.265 4.99 2.475 ;
        RECT 4.48 0.945 4.51 1.13 ;
        RECT 4.48 0.97 4.51 1.13 ;
        RECT 4.48 2.29 4.51 2.45 ;
        RECT 4.51 0.55 4.67 0.71 ;
        RECT 4.51 0.55 4.67 1.13 ;
        RECT 4.51 0.97 4.67 1.13 ;
        RECT 4.51 1.39 4.67 1.55 ;
        RECT 4.51 1.39 4.925 1.55 ;
        RECT 4.51 2.29 4.67 2.45 ;
        RECT 4.51 2.29 4.925 2.45 ;
        RECT 4.67 0.55 4.68 0.71 ;
        RECT 4.67 0.55 4.68 0.765 ;
        RECT 4.67 1.39 4.7 1.55 ;
        RECT 4.67 1.39 4.765 1.55 ;
        RECT 4.67 2.29 4.7 2.45 ;
        RECT 4.67 2.29 4.765 2.45 ;
        RECT 4.68 0.49 5.01 0.765 ;
        RECT 4.7 1.365 4.99 1.575 ;
        RECT 4.7 2.265 5.245 2.475 ;
        RECT 4.735 1.39 4.765 1.55 ;
        RECT 4.735 2.29 4.765 2.45 ;
        RECT 4.765 1.39 4.925 1.55 ;
        RECT 4.765 2.29 4.925 2.45 ;
        RECT 4.765 2.29 5.18 2.45 ;
        RECT 4.925 2.29 4.955 2.45 ;
        RECT 4.925 2.29 5.02 2.45 ;
        RECT 4.955 0.945 5.245 1.155 ;
        RECT 4.955 0.945 5.5 1.155 ;
        RECT 4.955 2.265 5.5 2.475 ;
        RECT 4.99 2.29 5.02 2.45 ;
        RECT 5.02 0.97 5.18 1.13 ;
        RECT 5.02 0.97 5.435 1.13 ;
        RECT 5.02 2.29 5.18 2.45 ;
        RECT 5.02 2.29 5.435 2.45 ;
        RECT 5.18 0.97 5.21 1.13 ;
        RECT 5.18 0.97 5.275 1.13 ;
        RECT 5.18 2.29 5.21 2.45 ;
        RECT 5.18 2.29 5.275 2.45 ;
        RECT 5.19 0.49 5.52 0.765 ;
        RECT 5.19 3.01 5.52 3.285 ;
        RECT 5.21 0.525 5.5 0.735 ;
        RECT 5.21 0.945 5.755 1.155 ;
        RECT 5.21 2.265 5.755 2.475 ;
        RECT 5.21 2.685 5.5 2.895 ;
        RECT 5.21 2.895 5.5 3.01 ;
        RECT 5.245 0.97 5.275 1.13 ;
        RECT 5.245 2.29 5.275 2.45 ;
        RECT 5.275 0.55 5.435 0.71 ;
        RECT 5.275 0.97 5.435 1.13 ;
        RECT 5.275 0.97 5.69 1.13 ;
        RECT 5.275 2.29 5.435 2.45 ;
        RECT 5.275 2.29 5.69 2.45 ;
        RECT 5.275 2.71 5.435 2.87 ;
        RECT 5.275 2.87 5.435 2.895 ;
        RECT 5.275 2.87 5.435 3.01 ;
        RECT 5.435 0.97 5.465 1.13 ;
        RECT 5.435 0.97 5.53 1.13 ;
        RECT 5.435 2.29 5.465 2.45 ;
        RECT 5.435 2.29 5.53 2.45 ;
        RECT 5.465 0.945 6.01 1.155 ;
        RECT 5.465 2.265 6.01 2.475 ;
        RECT 5.5 0.97 5.53 1.13 ;
        RECT 5.5 2.29 5.53 2.45 ;
        RECT 5.53 0.97 5.69 1.13 ;
        RECT 5.53 0.97 5.945 1.13 ;
        RECT 5.53 2.29 5.69 2.45 ;
        RECT 5.53 2.29 5.945 2.45 ;
        RECT 5.69 0.97 5.72 1.13 ;
        RECT 5.69 0.97 5.785 1.13 ;
        RECT 5.69 2.29 5.72 2.45 ;
        RECT 5.69 2.29 5.785 2.45 ;
        RECT 5.72 0.945 6.265 1.155 ;
        RECT 5.72 2.265 6.265 2.475 ;
        RECT 5.755 0.97 5.785 1.13 ;
        RECT 5.755 2.29 5.785 2.45 ;
        RECT 5.785 0.97 5.945 1.13 ;
        RECT 5.785 0.97 6.2 1.13 ;
        RECT 5.785 2.29 5.945 2.45 ;
        RECT 5.785 2.29 6.2 2.45 ;
        RECT 5.945 0.97 5.975 1.13 ;
        RECT 5.945 0.97 6.04 1.13 ;
        RECT 5.945 2.29 5.975 2.45 ;
        RECT 5.945 2.29 6.04 2.45 ;
        RECT 5.975 0.945 6.52 1.155 ;
        RECT 5.975 2.265 6.52 2.475 ;
        RECT 6.01 0.97 6.04 1.13 ;
        RECT 6.01 2.29 6.04 2.45 ;
        RECT 6.04 0.97 6.2 1.13 ;
        RECT 6.04 0.97 6.455 1.13 ;
        RECT 6.04 2.29 6.2 2.45 ;
        RECT 6.04 2.29 6.455 2.45 ;
        RECT 6.2 0.97 6.23 1.13 ;
        RECT 6.2 0.97 6.295 1.13 ;
        RECT 6.2 2.29 6.23 2.45 ;
        RECT 6.2 2.29 6.295 2.45 ;
        RECT 6.21 0.49 6.54 0.765 ;
        RECT 6.21 3.01 6.54 3.285 ;
        RECT 6.23 0.525 6.52 0.735 ;
        RECT 6.23 0.945 6.775 1.155 ;
        RECT 6.23 2.265 6.775 2.475 ;
        RECT 6.265 0.97 6.295 1.13 ;
        RECT 6.265 2.29 6.295 2.45 ;
        RECT 6.295 0.55 6.455 0.71 ;
        RECT 6.295 0.97 6.455 1.13 ;
        RECT 6.295 0.97 6.71 1.13 ;
        RECT 6.295 2.29 6.455 2.45 ;
        RECT 6.295 2.29 6.71 2.45 ;
        RECT 6.455 0.97 6.485 1.13 ;
        RECT 6.455 0.97 6.55 1.13 ;
        RECT 6.455 2.29 6.485 2.45 ;
        RECT 6.455 2.29 6.55 2.45 ;
        RECT 6.485 0.945 7.03 1.155 ;
        RECT 6.485 2.265 7.03 2.475 ;
        RECT 6.485 3.105 6.775 3.315 ;
        RECT 6.52 0.97 6.55 1.13 ;
        RECT 6.52 2.29 6.55 2.45 ;
        RECT 6.54 3.13 6.55 3.285 ;
        RECT 6.55 0.97 6.71 1.13 ;
        RECT 6.55 0.97 6.965 1.13 ;
        RECT 6.55 2.29 6.71 2.45 ;
        RECT 6.55 2.29 6.965 2.45 ;
        RECT 6.55 3.13 6.71 3.29 ;
        RECT 6.71 0.97 6.805 1.13 ;
        RECT 6.71 2.29 6.74 2.45 ;
        RECT 6.71 2.29 6.805 2.45 ;
        RECT 6.72 0.49 7.05 0.765 ;
        RECT 6.74 0.525 7.03 0.735 ;
        RECT 6.74 1.365 7.03 1.575 ;
        RECT 6.74 2.265 7.285 2.475 ;
        RECT 6.775 0.945 6.805 1.13 ;
        RECT 6.775 0.97 6.805 1.13 ;
        RECT 6.775 2.29 6.805 2.45 ;
        RECT 6.805 0.55 6.965 0.71 ;
        RECT 6.805 0.55 6.965 1.13 ;
        RECT 6.805 0.97 6.965 1.13 ;
        RECT 6.805 1.39 6.965 1.55 ;
        RECT 6.805 2.29 6.965 2.45 ;
        RECT 6.805 2.29 7.22 2.45 ;
        RECT 6.965 1.39 6.995 1.55 ;
        RECT 6.965 2.29 6.995 2.45 ;
        RECT 6.965 2.29 7.06 2.45 ;
        RECT 6.995 1.365 7.285 1.575 ;
        RECT 6.995 2.265 7.54 2.475 ;
        RECT 7.03 2.29 7.06 2.45 ;
        RECT 7.06 2.29 7.22 2.45 ;
        RECT 7.06 2.29 7.475 2.45 ;
        RECT 7.22 2.29 7.25 2.45 ;
        RECT 7.22 2.29 7.315 2.45 ;
        RECT 7.23 0.49 7.56 0.765 ;
        RECT 7.23 3.01 7.56 3.285 ;
        RECT 7.25 2.265 7.54 2.475 ;
        RECT 7.25 3.105 7.54 3.315 ;
        RECT 7.285 2.29 7.315 2.45 ;
        RECT 7.315 2.29 7.475 2.45 ;
        RECT 7.315 3.13 7.475 3.29 ;
        RECT 7.505 0.525 7.795 0.735 ;
        RECT 7.505 0.525 8.05 0.735 ;
        RECT 7.505 0.945 8.05 1.155 ;
        RECT 7.505 1.365 7.795 1.575 ;
        RECT 7.56 0.55 7.57 0.71 ;
        RECT 7.57 0.55 7.73 0.71 ;
        RECT 7.57 0.55 7.985 0.71 ;
        RECT 7.57 0.97 7.73 1.13 ;
        RECT 7.57 0.97 7.73 1.55 ;
        RECT 7.57 0.97 7.985 1.13 ;
        RECT 7.57 1.39 7.73 1.55 ;
        RECT 7.73 0.55 7.76 0.71 ;
        RECT 7.73 0.55 7.825 0.71 ;
        RECT 7.73 0.97 7.76 1.13 ;
        RECT 7.73 0.97 7.76 1.155 ;
        RECT 7.73 0.97 7.825 1.13 ;
        RECT 7.74 3.01 8.07 3.285 ;
        RECT 7.76 0.525 8.05 0.735 ;
        RECT 7.76 0.945 8.305 1.155 ;
        RECT 7.76 2.265 8.305 2.475 ;
        RECT 7.76 2.685 8.05 2.895 ;
        RECT 7.76 2.895 8.05 3.01 ;
        RECT 7.795 0.55 7.825 0.71 ;
        RECT 7.825 0.55 7.985 0.71 ;
        RECT 7.825 0.97 7.985 1.13 ;
        RECT 7.825 0.97 8.24 1.13 ;
        RECT 7.825 2.29 7.985 2.45 ;
        RECT 7.825 2.29 7.985 2.87 ;
        RECT 7.825 2.29 8.24 2.45 ;
        RECT 7.825 2.71 7.985 2.87 ;
        RECT 7.825 2.87 7.985 2.895 ;
        RECT 7.825 2.87 7.985 3.01 ;
        RECT 7.985 0.97 8.015 1.13 ;
        RECT 7.985 0.97 8.08 1.13 ;
        RECT 7.985 2.29 8.015 2.45 ;
        RECT 7.985 2.29 8.015 2.475 ;
        RECT 7.985 2.29 8.08 2.45 ;
        RECT 8.015 0.945 8.56 1.155 ;
        RECT 8.015 1.365 8.305 1.575 ;
        RECT 8.015 2.265 8.56 2.475 ;
        RECT 8.05 0.97 8.08 1.13 ;
        RECT 8.08 0.97 8.24 1.13 ;
        RECT 8.08 0.97 8.495 1.13 ;
        RECT 8.08 1.39 8.24 1.55 ;
        RECT 8.08 1.39 8.24 2.03 ;
        RECT 8.08 1.87 8.24 2.03 ;
        RECT 8.08 2.29 8.24 2.45 ;
        RECT 8.08 2.29 8.495 2.45 ;
        RECT 8.24 0.97 8.27 1.13 ;
        RECT 8.24 0.97 8.335 1.13 ;
        RECT 8.24 2.29 8.27 2.45 ;
        RECT 8.24 2.29 8.335 2.45 ;
        RECT 8.25 3.01 8.58 3.285 ;
        RECT 8.27 0.945 8.815 1.155 ;
        RECT 8.27 2.265 8.815 2.475 ;
        RECT 8.27 3.105 8.56 3.315 ;
        RECT 8.305 0.97 8.335 1.13 ;
        RECT 8.305 2.29 8.335 2.45 ;
        RECT 8.335 0.97 8.495 1.13 ;
        RECT 8.335 0.97 8.75 1.13 ;
        RECT 8.335 2.29 8.495 2.45 ;
        RECT 8.335 2.29 8.75 2.45 ;
        RECT 8.335 3.13 8.495 3.29 ;
        RECT 8.495 0.97 8.525 1.13 ;
        RECT 8.495 0.97 8.59 1.13 ;
        RECT 8.495 2.29 8.525 2.45 ;
        RECT 8.495 2.29 8.59 2.45 ;
        RECT 8.525 0.945 9.07 1.155 ;
        RECT 8.525 1.365 8.815 1.575 ;
        RECT 8.525 2.265 8.815 2.475 ;
        RECT 8.56 0.97 8.59 1.13 ;
        RECT 8.56 2.29 8.59 2.45 ;
        RECT 8.59 0.97 8.75 1.13 ;
        RECT 8.59 0.97 9.005 1.13 ;
        RECT 8.59 2.29 8.75 2.45 ;
        RECT 8.75 0.97 8.78 1.13 ;
        RECT 8.75 0.97 8.845 1.13 ;
        RECT 8.76 0.49 9.09 0.765 ;
        RECT 8.78 0.525 9.07 0.735 ;
        RECT 8.78 0.945 9.325 1.155 ;
        RECT 8.78 1.365 9.07 1.575 ;
        RECT 8.78 1.845 9.325 2.055 ;
        RECT 8.815 0.97 8.845 1.13 ;
        RECT 8.815 1.39 8.845 1.55 ;
        RECT 8.815 1.39 8.845 1.575 ;
        RECT 8.845 0.55 9.005 0.71 ;
        RECT 8.845 0.97 9.005 1.13 ;
        RECT 8.845 0.97 9.26 1.13 ;
        RECT 8.845 1.39 9.005 1.55 ;
        RECT 8.845 1.39 9.005 2.03 ;
        RECT 8.845 1.87 9.005 2.03 ;
        RECT 8.845 1.87 9.26 2.03 ;
        RECT 9.005 0.97 9.035 1.13 ;
        RECT 9.005 0.97 9.1 1.13 ;
        RECT 9.005 1.87 9.1 2.03 ;
        RECT 9.035 0.945 9.58 1.155 ;
        RECT 9.035 2.265 9.325 2.475 ;
        RECT 9.07 0.97 9.1 1.13 ;
        RECT 9.1 0.97 9.26 1.13 ;
        RECT 9.1 0.97 9.515 1.13 ;
        RECT 9.1 1.87 9.26 2.03 ;
        RECT 9.1 1.87 9.26 2.45 ;
        RECT 9.1 2.29 9.26 2.45 ;
        RECT 9.26 0.97 9.29 1.13 ;
        RECT 9.26 0.97 9.355 1.13 ;
        RECT 9.27 0.49 9.6 0.765 ;
        RECT 9.29 0.525 9.58 0.735 ;
        RECT 9.29 0.945 9.835 1.155 ;
        RECT 9.29 1.365 9.58 1.575 ;
        RECT 9.325 0.945 9.355 1.13 ;
        RECT 9.325 0.97 9.355 1.13 ;
        RECT 9.355 0.55 9.515 0.71 ;
        RECT 9.355 0.55 9.515 1.13 ;
        RECT 9.355 0.97 9.515 1.13 ;
        RECT 9.355 0.97 9.77 1.13 ;
        RECT 9.355 1.39 9.515 1.55 ;
        RECT 9.515 0.945 9.545 1.13 ;
        RECT 9.515 0.97 9.545 1.13 ;
        RECT 9.515 0.97 9.61 1.13 ;
        RECT 9.515 1.39 9.545 1.55 ;
        RECT 9.545 0.945 10.09 1.155 ;
        RECT 9.545 1.365 9.835 1.575 ;
        RECT 9.58 0.97 9.61 1.13 ;
        RECT 9.61 0.97 9.77 1.13 ;
        RECT 9.61 0.97 10.025 1.13 ;
        RECT 9.77 0.97 9.8 1.13 ;
        RECT 9.77 0.97 9.865 1.13 ;
        RECT 9.78 3.01 10.11 3.285 ;
        RECT 9.8 0.945 10.09 1.155 ;
        RECT 9.8 0.945 10.345 1.155 ;
        RECT 9.8 1.365 10.09 1.575 ;
        RECT 9.8 1.365 10.345 1.575 ;
        RECT 9.8 2.685 10.09 2.895 ;
        RECT 9.8 2.895 10.09 3.01 ;
        RECT 9.835 0.97 9.865 1.13 ;
        RECT 9.835 1.39 9.865 1.55 ;
        RECT 9.865 0.97 10.025 1.13 ;
        RECT 9.865 0.97 10.28 1.13 ;
        RECT 9.865 1.39 10.025 1.55 ;
        RECT 9.865 1.39 10.28 1.55 ;
        RECT 9.865 2.71 10.025 2.87 ;
        RECT 9.865 2.87 10.025 2.895 ;
        RECT 9.865 2.87 10.025 3.01 ;
        RECT 10.025 0.97 10.055 1.13 ;
        RECT 10.025 0.97 10.12 1.13 ;
        RECT 10.025 1.39 10.055 1.55 ;
        RECT 10.025 1.39 10.12 1.55 ;
        RECT 10.055 0.945 10.6 1.155 ;
        RECT 10.055 1.365 10.6 1.575 ;
        RECT 10.09 0.97 10.12 1.13 ;
        RECT 10.09 1.39 10.12 1.55 ;
        RECT 10.12 0.97 10.28 1.13 ;
        RECT 10.12 0.97 10.535 1.13 ;
        RECT 10.12 1.39 10.28 1.55 ;
        RECT 10.12 1.39 10.535 1.55 ;
        RECT 10.28 0.97 10.31 1.13 ;
        RECT 10.28 0.97 10.375 1.13 ;
        RECT 10.28 1.39 10.31 1.55 ;
        RECT 10.28 1.39 10.375 1.55 ;
        RECT 10.31 0.945 10.855 1.155 ;
        RECT 10.31 1.365 10.6 1.575 ;
        RECT 10.345 0.97 10.375 1.13 ;
        RECT 10.345 1.39 10.375 1.55 ;
        RECT 10.375 0.97 10.535 1.13 ;
        RECT 10.375 0.97 10.79 1.13 ;
        RECT 10.375 1.39 10.535 1.55 ;
        RECT 10.535 0.97 10.565 1.13 ;
        RECT 10.535 0.97 10.63 1.13 ;
        RECT 10.535 1.39 10.565 1.55 ;
        RECT 10.565 0.945 11.11 1.155 ;
        RECT 10.565 1.365 10.855 1.575 ;
        RECT 10.6 0.97 10.63 1.13 ;
        RECT 10.63 0.97 10.79 1.13 ;
        RECT 10.63 0.97 11.045 1.13 ;
        RECT 10.79 0.97 10.82 1.13 ;
        RECT 10.79 0.97 10.885 1.13 ;
        RECT 10.82 0.945 11.365 1.155 ;
        RECT 10.855 0.97 10.885 1.13 ;
        RECT 10.885 0.97 11.045 1.13 ;
        RECT 10.885 0.97 11.3 1.13 ;
        RECT 11.045 0.97 11.075 1.13 ;
        RECT 11.045 0.97 11.14 1.13 ;
        RECT 11.075 0.945 11.62 1.155 ;
        RECT 11.11 0.97 11.14 1.13 ;
        RECT 11.14 0.97 11.3 1.13 ;
        RECT 11.14 0.97 11.555 1.13 ;
        RECT 11.3 0.97 11.395 1.13 ;
        RECT 11.33 1.365 11.62 1.575 ;
        RECT 11.365 0.97 11.395 1.13 ;
        RECT 11.365 0.97 11.395 1.155 ;
        RECT 11.395 0.97 11.555 1.13 ;
        RECT 11.395 0.97 11.555 1.55 ;
        RECT 11.395 1.39 11.555 1.55 ;
        RECT 11.555 1.365 11.585 1.55 ;
        RECT 11.555 1.39 11.585 1.55 ;
        RECT 11.585 1.365 11.875 1.575 ;
    LAYER Metal2 ;
        RECT 0.11 1.85 0.655 2.05 ;
        RECT 0.11 2.69 0.4 2.89 ;
        RECT 0.155 1.85 0.355 2.05 ;
        RECT 0.155 1.85 0.355 2.47 ;
        RECT 0.155 1.85 0.61 2.05 ;
        RECT 0.155 2.27 0.355 2.47 ;
        RECT 0.155 2.27 0.355 2.89 ;
        RECT 0.155 2.69 0.355 2.89 ;
        RECT 0.355 1.85 0.41 2.05 ;
        RECT 0.365 0.95 0.655 1.15 ;
        RECT 0.41 0.95 0.61 1.15 ;
        RECT 0.41 0.95 0.61 1.57 ;
        RECT 0.41 1.37 0.61 1.57 ;
        RECT 0.41 1.37 0.61 2.05 ;
        RECT 0.41 1.85 0.61 2.05 ;
        RECT 1.13 0.53 1.42 0.73 ;
        RECT 1.13 2.27 1.675 2.47 ;
        RECT 1.13 2.69 1.42 2.89 ;
        RECT 1.175 0.53 1.375 0.73 ;
        RECT 1.175 0.53 1.375 1.15 ;
        RECT 1.175 0.95 1.375 1.15 ;
        RECT 1.175 0.95 1.375 1.57 ;
        RECT 1.175 1.37 1.375 1.57 ;
        RECT 1.175 1.37 1.375 2.05 ;
        RECT 1.175 1.85 1.375 2.05 ;
        RECT 1.175 1.85 1.375 2.47 ;
        RECT 1.175 2.27 1.375 2.47 ;
        RECT 1.175 2.27 1.375 2.89 ;
        RECT 1.175 2.27 1.63 2.47 ;
        RECT 1.175 2.69 1.375 2.89 ;
        RECT 1.375 2.27 1.385 2.47 ;
        RECT 1.375 2.27 1.43 2.47 ;
        RECT 1.385 2.27 1.93 2.47 ;
        RECT 1.43 2.27 1.63 2.47 ;
        RECT 1.43 2.27 1.885 2.47 ;
        RECT 1.63 2.27 1.64 2.47 ;
        RECT 1.63 2.27 1.685 2.47 ;
        RECT 1.64 0.53 1.93 0.73 ;
        RECT 1.64 1.85 1.93 2.05 ;
        RECT 1.64 2.27 2.185 2.47 ;
        RECT 1.675 2.27 1.685 2.47 ;
        RECT 1.685 0.53 1.885 0.73 ;
        RECT 1.685 0.53 1.885 1.15 ;
        RECT 1.685 0.95 1.885 1.15 ;
        RECT 1.685 0.95 1.885 1.57 ;
        RECT 1.685 1.37 1.885 1.57 ;
        RECT 1.685 1.37 1.885 2.05 ;
        RECT 1.685 1.85 1.885 2.05 ;
        RECT 1.685 2.27 1.885 2.47 ;
        RECT 1.685 2.27 2.14 2.47 ;
        RECT 1.885 2.27 1.895 2.47 ;
        RECT 1.885 2.27 1.94 2.47 ;
        RECT 1.895 2.27 2.44 2.47 ;
        RECT 1.93 2.27 1.94 2.47 ;
        RECT 1.94 2.27 2.14 2.47 ;
        RECT 1.94 2.27 2.395 2.47 ;
        RECT 2.14 2.27 2.15 2.47 ;
        RECT 2.14 2.27 2.195 2.47 ;
        RECT 2.15 2.27 2.695 2.47 ;
        RECT 2.185 2.27 2.195 2.47 ;
        RECT 2.195 2.27 2.395 2.47 ;
        RECT 2.195 2.27 2.65 2.47 ;
        RECT 2.395 2.27 2.405 2.47 ;
        RECT 2.395 2.27 2.45 2.47 ;
        RECT 2.405 0.53 2.695 0.73 ;
        RECT 2.405 1.85 2.695 2.05 ;
        RECT 2.405 2.27 2.95 2.47 ;
        RECT 2.44 2.27 2.45 2.47 ;
        RECT 2.45 0.53 2.65 0.73 ;
        RECT 2.45 0.53 2.65 1.15 ;
        RECT 2.45 0.95 2.65 1.15 ;
        RECT 2.45 0.95 2.65 1.57 ;
        RECT 2.45 1.37 2.65 1.57 ;
        RECT 2.45 1.37 2.65 2.05 ;
        RECT 2.45 1.85 2.65 2.05 ;
        RECT 2.45 2.27 2.65 2.47 ;
        RECT 2.45 2.27 2.905 2.47 ;
        RECT 2.65 2.27 2.66 2.47 ;
        RECT 2.65 2.27 2.705 2.47 ;
        RECT 2.66 2.27 3.205 2.47 ;
        RECT 2.695 2.27 2.705 2.47 ;
        RECT 2.705 2.27 2.905 2.47 ;
        RECT 2.705 2.27 3.16 2.47 ;
        RECT 2.905 2.27 2.915 2.47 ;
        RECT 2.905 2.27 2.96 2.47 ;
        RECT 2.915 2.27 3.205 2.47 ;
        RECT 2.95 2.27 2.96 2.47 ;
        RECT 2.96 2.27 3.16 2.47 ;
        RECT 3.17 2.69 3.46 2.89 ;
        RECT 3.17 2.69 3.715 2.89 ;
        RECT 3.215 2.69 3.415 2.89 ;
        RECT 3.215 2.69 3.67 2.89 ;
        RECT 3.415 2.69 3.47 2.89 ;
        RECT 3.425 1.37 3.97 1.57 ;
        RECT 3.425 2.27 3.97 2.47 ;
        RECT 3.46 2.69 3.47 2.89 ;
        RECT 3.47 1.37 3.67 1.57 ;
        RECT 3.47 1.37 3.67 2.05 ;
        RECT 3.47 1.37 3.925 1.57 ;
        RECT 3.47 1.85 3.67 2.05 ;
        RECT 3.47 1.85 3.67 2.47 ;
        RECT 3.47 2.27 3.67 2.47 ;
        RECT 3.47 2.27 3.67 2.89 ;
        RECT 3.47 2.27 3.925 2.47 ;
        RECT 3.47 2.69 3.67 2.89 ;
        RECT 3.67 1.37 3.725 1.57 ;
        RECT 3.67 2.27 3.68 2.47 ;
        RECT 3.67 2.27 3.725 2.47 ;
        RECT 3.68 0.95 3.97 1.15 ;
        RECT 3.68 2.27 4.225 2.47 ;
        RECT 3.725 0.95 3.925 1.15 ;
        RECT 3.725 0.95 3.925 1.57 ;
        RECT 3.725 1.37 3.925 1.57 ;
        RECT 3.725 2.27 3.925 2.47 ;
        RECT 3.725 2.27 4.18 2.47 ;
        RECT 3.925 2.27 3.935 2.47 ;
        RECT 3.925 2.27 3.98 2.47 ;
        RECT 3.935 0.53 4.225 0.73 ;
        RECT 3.935 0.53 4.48 0.73 ;
        RECT 3.935 2.27 4.48 2.47 ;
        RECT 3.97 2.27 3.98 2.47 ;
        RECT 3.98 0.53 4.18 0.73 ;
        RECT 3.98 0.53 4.435 0.73 ;
        RECT 3.98 2.27 4.18 2.47 ;
        RECT 3.98 2.27 4.435 2.47 ;
        RECT 4.18 0.53 4.19 0.73 ;
        RECT 4.18 0.53 4.235 0.73 ;
        RECT 4.18 2.27 4.19 2.47 ;
        RECT 4.18 2.27 4.235 2.47 ;
        RECT 4.19 0.53 4.735 0.73 ;
        RECT 4.19 2.27 4.48 2.47 ;
        RECT 4.225 0.53 4.235 0.73 ;
        RECT 4.225 2.27 4.235 2.47 ;
        RECT 4.235 0.53 4.435 0.73 ;
        RECT 4.235 0.53 4.69 0.73 ;
        RECT 4.235 2.27 4.435 2.47 ;
        RECT 4.435 0.53 4.445 0.73 ;
        RECT 4.435 0.53 4.49 0.73 ;
        RECT 4.445 0.53 4.99 0.73 ;
        RECT 4.445 1.37 4.735 1.57 ;
        RECT 4.445 1.85 4.99 2.05 ;
        RECT 4.48 0.53 4.49 0.73 ;
        RECT 4.49 0.53 4.69 0.73 ;
        RECT 4.49 0.53 4.945 0.73 ;
        RECT 4.49 1.37 4.69 1.57 ;
        RECT 4.49 1.37 4.69 2.05 ;
        RECT 4.49 1.85 4.69 2.05 ;
        RECT 4.49 1.85 4.945 2.05 ;
        RECT 4.69 0.53 4.745 0.73 ;
        RECT 4.69 1.85 4.745 2.05 ;
        RECT 4.7 0.95 5.245 1.15 ;
        RECT 4.7 3.11 5.245 3.31 ;
        RECT 4.735 0.53 4.745 0.73 ;
        RECT 4.745 0.53 4.945 0.73 ;
        RECT 4.745 0.53 4.945 1.15 ;
        RECT 4.745 0.95 4.945 1.15 ;
        RECT 4.745 0.95 5.2 1.15 ;
        RECT 4.745 1.85 4.945 2.05 ;
        RECT 4.745 1.85 4.945 2.47 ;
        RECT 4.745 2.27 4.945 2.47 ;
        RECT 4.745 2.27 4.945 2.89 ;
        RECT 4.745 2.69 4.945 2.89 ;
        RECT 4.745 2.69 4.945 3.31 ;
        RECT 4.745 3.11 4.945 3.31 ;
        RECT 4.745 3.11 5.2 3.31 ;
        RECT 4.945 0.95 4.955 1.15 ;
        RECT 4.945 0.95 5 1.15 ;
        RECT 4.945 3.11 4.955 3.31 ;
        RECT 4.945 3.11 5 3.31 ;
        RECT 4.955 0.95 5.245 1.15 ;
        RECT 4.955 3.11 5.5 3.31 ;
        RECT 5 0.95 5.2 1.15 ;
        RECT 5 3.11 5.2 3.31 ;
        RECT 5 3.11 5.455 3.31 ;
        RECT 5.2 3.11 5.21 3.31 ;
        RECT 5.2 3.11 5.255 3.31 ;
        RECT 5.21 0.53 5.5 0.73 ;
        RECT 5.21 0.53 5.755 0.73 ;
        RECT 5.21 2.27 5.755 2.47 ;
        RECT 5.21 2.69 5.5 2.89 ;
        RECT 5.21 3.11 5.755 3.31 ;
        RECT 5.245 3.11 5.255 3.31 ;
        RECT 5.255 0.53 5.455 0.73 ;
        RECT 5.255 0.53 5.71 0.73 ;
        RECT 5.255 2.27 5.455 2.47 ;
        RECT 5.255 2.27 5.455 2.89 ;
        RECT 5.255 2.27 5.71 2.47 ;
        RECT 5.255 2.69 5.455 2.89 ;
        RECT 5.255 3.11 5.455 3.31 ;
        RECT 5.255 3.11 5.71 3.31 ;
        RECT 5.455 0.53 5.51 0.73 ;
        RECT 5.455 2.27 5.51 2.47 ;
        RECT 5.455 3.11 5.465 3.31 ;
        RECT 5.455 3.11 5.51 3.31 ;
        RECT 5.465 0.95 6.01 1.15 ;
        RECT 5.465 3.11 6.01 3.31 ;
        RECT 5.5 0.53 5.51 0.73 ;
        RECT 5.5 3.11 5.51 3.31 ;
        RECT 5.51 0.53 5.71 0.73 ;
        RECT 5.51 0.53 5.71 1.15 ;
        RECT 5.51 0.95 5.71 1.15 ;
        RECT 5.51 0.95 5.71 1.57 ;
        RECT 5.51 0.95 5.965 1.15 ;
        RECT 5.51 1.37 5.71 1.57 ;
        RECT 5.51 1.37 5.71 2.05 ;
        RECT 5.51 1.85 5.71 2.05 ;
        RECT 5.51 1.85 5.71 2.47 ;
        RECT 5.51 2.27 5.71 2.47 ;
        RECT 5.51 3.11 5.71 3.31 ;
        RECT 5.51 3.11 5.965 3.31 ;
        RECT 5.71 0.95 5.72 1.15 ;
        RECT 5.71 0.95 5.765 1.15 ;
        RECT 5.71 3.11 5.765 3.31 ;
        RECT 5.72 0.95 6.265 1.15 ;
        RECT 5.72 2.69 6.265 2.89 ;
        RECT 5.755 3.11 5.765 3.31 ;
        RECT 5.765 0.95 5.965 1.15 ;
        RECT 5.765 0.95 6.22 1.15 ;
        RECT 5.765 2.69 5.965 2.89 ;
        RECT 5.765 2.69 5.965 3.31 ;
        RECT 5.765 2.69 6.22 2.89 ;
        RECT 5.765 3.11 5.965 3.31 ;
        RECT 5.965 0.95 5.975 1.15 ;
        RECT 5.965 0.95 6.02 1.15 ;
        RECT 5.965 2.69 6.02 2.89 ;
        RECT 5.975 0.95 6.52 1.15 ;
        RECT 5.975 2.27 6.52 2.47 ;
        RECT 6.01 0.95 6.02 1.15 ;
        RECT 6.02 0.95 6.22 1.15 ;
        RECT 6.02 0.95 6.475 1.15 ;
        RECT 6.02 2.27 6.22 2.47 ;
        RECT 6.02 2.27 6.22 2.89 ;
        RECT 6.02 2.27 6.475 2.47 ;
        RECT 6.02 2.69 6.22 2.89 ;
        RECT 6.22 0.95 6.23 1.15 ;
        RECT 6.22 0.95 6.275 1.15 ;
        RECT 6.22 2.27 6.23 2.47 ;
        RECT 6.22 2.27 6.275 2.47 ;
        RECT 6.23 0.53 6.52 0.73 ;
        RECT 6.23 0.53 6.775 0.73 ;
        RECT 6.23 0.95 6.775 1.15 ;
        RECT 6.23 2.27 6.775 2.47 ;
        RECT 6.265 0.95 6.275 1.15 ;
        RECT 6.275 0.53 6.475 0.73 ;
        RECT 6.275 0.53 6.73 0.73 ;
        RECT 6.275 0.95 6.475 1.15 ;
        RECT 6.275 0.95 6.73 1.15 ;
        RECT 6.275 2.27 6.475 2.47 ;
        RECT 6.275 2.27 6.73 2.47 ;
        RECT 6.475 0.53 6.485 0.73 ;
        RECT 6.475 0.53 6.53 0.73 ;
        RECT 6.475 0.95 6.53 1.15 ;
        RECT 6.475 2.27 6.53 2.47 ;
        RECT 6.485 0.53 7.03 0.73 ;
        RECT 6.485 1.37 7.03 1.57 ;
        RECT 6.485 1.85 7.03 2.05 ;
        RECT 6.485 2.69 7.03 2.89 ;
        RECT 6.485 3.11 6.775 3.31 ;
        RECT 6.52 0.53 6.53 0.73 ;
        RECT 6.52 0.95 6.53 1.15 ;
        RECT 6.52 2.27 6.53 2.47 ;
        RECT 6.53 0.53 6.73 0.73 ;
        RECT 6.53 0.53 6.985 0.73 ;
        RECT 6.53 0.95 6.73 1.15 ;
        RECT 6.53 0.95 6.73 1.57 ;
        RECT 6.53 1.37 6.73 1.57 ;
        RECT 6.53 1.37 6.985 1.57 ;
        RECT 6.53 1.85 6.73 2.05 ;
        RECT 6.53 1.85 6.73 2.47 ;
        RECT 6.53 1.85 6.985 2.05 ;
        RECT 6.53 2.27 6.73 2.47 ;
        RECT 6.53 2.69 6.73 2.89 ;
        RECT 6.53 2.69 6.73 3.31 ;
        RECT 6.53 2.69 6.985 2.89 ;
        RECT 6.53 3.11 6.73 3.31 ;
        RECT 6.73 0.53 6.74 0.73 ;
        RECT 6.73 0.53 6.785 0.73 ;
        RECT 6.73 1.37 6.74 1.57 ;
        RECT 6.73 1.37 6.785 1.57 ;
        RECT 6.73 1.85 6.74 2.05 ;
        RECT 6.73 1.85 6.785 2.05 ;
        RECT 6.73 2.69 6.74 2.89 ;
        RECT 6.73 2.69 6.785 2.89 ;
        RECT 6.74 0.53 7.285 0.73 ;
        RECT 6.74 1.37 7.03 1.57 ;
        RECT 6.74 1.85 7.285 2.05 ;
        RECT 6.74 2.69 7.285 2.89 ;
        RECT 6.775 0.53 6.785 0.73 ;
        RECT 6.785 0.53 6.985 0.73 ;
        RECT 6.785 0.53 7.24 0.73 ;
        RECT 6.785 1.37 6.985 1.57 ;
        RECT 6.785 1.85 6.985 2.05 ;
        RECT 6.785 1.85 7.24 2.05 ;
        RECT 6.785 2.69 6.985 2.89 ;
        RECT 6.785 2.69 7.24 2.89 ;
        RECT 6.985 0.53 6.995 0.73 ;
        RECT 6.985 0.53 7.04 0.73 ;
        RECT 6.985 1.85 6.995 2.05 ;
        RECT 6.985 1.85 7.04 2.05 ;
        RECT 6.985 2.69 6.995 2.89 ;
        RECT 6.985 2.69 7.04 2.89 ;
        RECT 6.995 0.53 7.54 0.73 ;
        RECT 6.995 1.85 7.54 2.05 ;
        RECT 6.995 2.69 7.54 2.89 ;
        RECT 7.03 0.53 7.04 0.73 ;
        RECT 7.03 1.85 7.04 2.05 ;
        RECT 7.03 2.69 7.04 2.89 ;
        RECT 7.04 0.53 7.24 0.73 ;
        RECT 7.04 0.53 7.495 0.73 ;
        RECT 7.04 1.85 7.24 2.05 ;
        RECT 7.04 1.85 7.495 2.05 ;
        RECT 7.04 2.69 7.24 2.89 ;
        RECT 7.04 2.69 7.495 2.89 ;
        RECT 7.24 0.53 7.295 0.73 ;
        RECT 7.24 1.85 7.295 2.05 ;
        RECT 7.24 2.69 7.25 2.89 ;
        RECT 7.24 2.69 7.295 2.89 ;
        RECT 7.25 0.95 7.795 1.15 ;
        RECT 7.25 1.37 7.795 1.57 ;
        RECT 7.25 2.27 7.54 2.47 ;
        RECT 7.25 2.27 7.795 2.47 ;
        RECT 7.25 2.69 7.795 2.89 ;
        RECT 7.25 3.11 7.54 3.31 ;
        RECT 7.25 3.11 7.795 3.31 ;
        RECT 7.285 0.53 7.295 0.73 ;
        RECT 7.285 1.85 7.295 2.05 ;
        RECT 7.285 2.69 7.295 2.89 ;
        RECT 7.295 0.53 7.495 0.73 ;
        RECT 7.295 0.53 7.495 1.15 ;
        RECT 7.295 0.95 7.495 1.15 ;
        RECT 7.295 0.95 7.75 1.15 ;
        RECT 7.295 1.37 7.495 1.57 ;
        RECT 7.295 1.37 7.495 2.05 ;
        RECT 7.295 1.37 7.75 1.57 ;
        RECT 7.295 1.85 7.495 2.05 ;
        RECT 7.295 2.27 7.495 2.47 ;
        RECT 7.295 2.27 7.75 2.47 ;
        RECT 7.295 2.69 7.495 2.89 ;
        RECT 7.295 2.69 7.75 2.89 ;
        RECT 7.295 3.11 7.495 3.31 ;
        RECT 7.295 3.11 7.75 3.31 ;
        RECT 7.495 0.95 7.505 1.15 ;
        RECT 7.495 0.95 7.55 1.15 ;
        RECT 7.495 1.37 7.505 1.57 ;
        RECT 7.495 1.37 7.55 1.57 ;
        RECT 7.495 2.27 7.505 2.47 ;
        RECT 7.495 2.27 7.55 2.47 ;
        RECT 7.495 2.69 7.505 2.89 ;
        RECT 7.495 2.69 7.55 2.89 ;
        RECT 7.495 3.11 7.505 3.31 ;
        RECT 7.495 3.11 7.55 3.31 ;
        RECT 7.505 0.95 8.05 1.15 ;
        RECT 7.505 1.37 7.795 1.57 ;
        RECT 7.505 2.27 8.05 2.47 ;
        RECT 7.505 2.69 8.05 2.89 ;
        RECT 7.505 3.11 8.05 3.31 ;
        RECT 7.54 2.27 7.55 2.47 ;
        RECT 7.54 2.69 7.55 2.89 ;
        RECT 7.54 3.11 7.55 3.31 ;
        RECT 7.55 0.95 7.75 1.15 ;
        RECT 7.55 0.95 8.005 1.15 ;
        RECT 7.55 1.37 7.75 1.57 ;
        RECT 7.55 2.27 7.75 2.47 ;
        RECT 7.55 2.27 8.005 2.47 ;
        RECT 7.55 2.69 7.75 2.89 ;
        RECT 7.55 2.69 8.005 2.89 ;
        RECT 7.55 3.11 7.75 3.31 ;
        RECT 7.55 3.11 8.005 3.31 ;
        RECT 7.75 0.95 7.76 1.15 ;
        RECT 7.75 0.95 7.805 1.15 ;
        RECT 7.75 2.27 7.76 2.47 ;
        RECT 7.75 2.27 7.805 2.47 ;
        RECT 7.75 2.69 7.76 2.89 ;
        RECT 7.75 2.69 7.805 2.89 ;
        RECT 7.75 3.11 7.76 3.31 ;
        RECT 7.75 3.11 7.805 3.31 ;
        RECT 7.76 0.53 8.05 0.73 ;
        RECT 7.76 0.53 8.305 0.73 ;
        RECT 7.76 0.95 8.305 1.15 ;
        RECT 7.76 2.27 8.305 2.47 ;
        RECT 7.76 2.69 8.305 2.89 ;
        RECT 7.76 3.11 8.305 3.31 ;
        RECT 7.795 0.95 7.805 1.15 ;
        RECT 7.795 2.27 7.805 2.47 ;
        RECT 7.795 2.69 7.805 2.89 ;
        RECT 7.795 3.11 7.805 3.31 ;
        RECT 7.805 0.53 8.005 0.73 ;
        RECT 7.805 0.53 8.26 0.73 ;
        RECT 7.805 0.95 8.005 1.15 ;
        RECT 7.805 0.95 8.26 1.15 ;
        RECT 7.805 2.27 8.005 2.47 ;
        RECT 7.805 2.27 8.26 2.47 ;
        RECT 7.805 2.69 8.005 2.89 ;
        RECT 7.805 2.69 8.26 2.89 ;
        RECT 7.805 3.11 8.005 3.31 ;
        RECT 7.805 3.11 8.26 3.31 ;
        RECT 8.005 0.53 8.015 0.73 ;
        RECT 8.005 0.53 8.06 0.73 ;
        RECT 8.005 0.95 8.015 1.15 ;
        RECT 8.005 0.95 8.06 1.15 ;
        RECT 8.005 2.27 8.06 2.47 ;
        RECT 8.005 2.69 8.015 2.89 ;
        RECT 8.005 2.69 8.06 2.89 ;
        RECT 8.005 3.11 8.015 3.31 ;
        RECT 8.005 3.11 8.06 3.31 ;
        RECT 8.015 0.53 8.56 0.73 ;
        RECT 8.015 0.95 8.56 1.15 ;
        RECT 8.015 1.37 8.305 1.57 ;
        RECT 8.015 2.69 8.56 2.89 ;
        RECT 8.015 3.11 8.56 3.31 ;
        RECT 8.05 0.53 8.06 0.73 ;
        RECT 8.05 0.95 8.06 1.15 ;
        RECT 8.05 2.27 8.06 2.47 ;
        RECT 8.05 2.69 8.06 2.89 ;
        RECT 8.05 3.11 8.06 3.31 ;
        RECT 8.06 0.53 8.26 0.73 ;
        RECT 8.06 0.53 8.515 0.73 ;
        RECT 8.06 0.95 8.26 1.15 ;
        RECT 8.06 0.95 8.515 1.15 ;
        RECT 8.06 1.37 8.26 1.57 ;
        RECT 8.06 1.37 8.26 2.05 ;
        RECT 8.06 1.85 8.26 2.05 ;
        RECT 8.06 1.85 8.26 2.47 ;
        RECT 8.06 2.27 8.26 2.47 ;
        RECT 8.06 2.69 8.26 2.89 ;
        RECT 8.06 2.69 8.515 2.89 ;
        RECT 8.06 3.11 8.26 3.31 ;
        RECT 8.06 3.11 8.515 3.31 ;
        RECT 8.26 0.53 8.27 0.73 ;
        RECT 8.26 0.53 8.315 0.73 ;
        RECT 8.26 0.95 8.27 1.15 ;
        RECT 8.26 0.95 8.315 1.15 ;
        RECT 8.26 2.69 8.27 2.89 ;
        RECT 8.26 2.69 8.315 2.89 ;
        RECT 8.26 3.11 8.27 3.31 ;
        RECT 8.26 3.11 8.315 3.31 ;
        RECT 8.27 0.53 8.815 0.73 ;
        RECT 8.27 0.95 8.815 1.15 ;
        RECT 8.27 2.69 8.815 2.89 ;
        RECT 8.27 3.11 8.56 3.31 ;
        RECT 8.305 0.53 8.315 0.73 ;
        RECT 8.305 0.95 8.315 1.15 ;
        RECT 8.305 2.69 8.315 2.89 ;
        RECT 8.305 3.11 8.315 3.31 ;
        RECT 8.315 0.53 8.515 0.73 ;
        RECT 8.315 0.53 8.77 0.73 ;
        RECT 8.315 0.95 8.515 1.15 ;
        RECT 8.315 0.95 8.77 1.15 ;
        RECT 8.315 2.69 8.515 2.89 ;
        RECT 8.315 2.69 8.77 2.89 ;
        RECT 8.315 3.11 8.515 3.31 ;
        RECT 8.515 0.53 8.525 0.73 ;
        RECT 8.515 0.53 8.57 0.73 ;
        RECT 8.515 0.95 8.525 1.15 ;
        RECT 8.515 0.95 8.57 1.15 ;
        RECT 8.515 2.69 8.525 2.89 ;
        RECT 8.515 2.69 8.57 2.89 ;
        RECT 8.525 0.53 9.07 0.73 ;
        RECT 8.525 0.95 9.07 1.15 ;
        RECT 8.525 1.85 9.07 2.05 ;
        RECT 8.525 2.27 8.815 2.47 ;
        RECT 8.525 2.69 9.07 2.89 ;
        RECT 8.56 0.53 8.57 0.73 ;
        RECT 8.56 0.95 8.57 1.15 ;
        RECT 8.56 2.69 8.57 2.89 ;
        RECT 8.57 0.53 8.77 0.73 ;
        RECT 8.57 0.53 9.025 0.73 ;
        RECT 8.57 0.95 8.77 1.15 ;
        RECT 8.57 0.95 9.025 1.15 ;
        RECT 8.57 1.85 8.77 2.05 ;
        RECT 8.57 1.85 8.77 2.47 ;
        RECT 8.57 1.85 9.025 2.05 ;
        RECT 8.57 2.27 8.77 2.47 ;
        RECT 8.57 2.69 8.77 2.89 ;
        RECT 8.57 2.69 9.025 2.89 ;
        RECT 8.77 0.53 8.78 0.73 ;
        RECT 8.77 0.53 8.825 0.73 ;
        RECT 8.77 0.95 8.825 1.15 ;
        RECT 8.77 1.85 8.78 2.05 ;
        RECT 8.77 1.85 8.825 2.05 ;
        RECT 8.77 2.69 8.78 2.89 ;
        RECT 8.77 2.69 8.825 2.89 ;
        RECT 8.78 0.53 9.07 0.73 ;
        RECT 8.78 0.53 9.325 0.73 ;
        RECT 8.78 1.37 9.07 1.57 ;
        RECT 8.78 1.85 9.325 2.05 ;
        RECT 8.78 2.69 9.325 2.89 ;
        RECT 8.815 0.53 8.825 0.73 ;
        RECT 8.815 0.95 8.825 1.15 ;
        RECT 8.815 2.69 8.825 2.89 ;
        RECT 8.825 0.53 9.025 0.73 ;
        RECT 8.825 0.53 9.28 0.73 ;
        RECT 8.825 0.95 9.025 1.15 ;
        RECT 8.825 0.95 9.025 1.57 ;
        RECT 8.825 1.37 9.025 1.57 ;
        RECT 8.825 1.85 9.025 2.05 ;
        RECT 8.825 1.85 9.28 2.05 ;
        RECT 8.825 2.69 9.025 2.89 ;
        RECT 8.825 2.69 9.28 2.89 ;
        RECT 9.025 0.53 9.035 0.73 ;
        RECT 9.025 0.53 9.08 0.73 ;
        RECT 9.025 1.85 9.035 2.05 ;
        RECT 9.025 1.85 9.08 2.05 ;
        RECT 9.025 2.69 9.08 2.89 ;
        RECT 9.035 0.53 9.58 0.73 ;
        RECT 9.035 1.85 9.58 2.05 ;
        RECT 9.035 2.27 9.325 2.47 ;
        RECT 9.07 0.53 9.08 0.73 ;
        RECT 9.07 1.85 9.08 2.05 ;
        RECT 9.07 2.69 9.08 2.89 ;
        RECT 9.08 0.53 9.28 0.73 ;
        RECT 9.08 0.53 9.535 0.73 ;
        RECT 9.08 1.85 9.28 2.05 ;
        RECT 9.08 1.85 9.535 2.05 ;
        RECT 9.08 2.27 9.28 2.47 ;
        RECT 9.08 2.27 9.28 2.89 ;
        RECT 9.08 2.69 9.28 2.89 ;
        RECT 9.28 0.53 9.335 0.73 ;
        RECT 9.28 1.85 9.335 2.05 ;
        RECT 9.29 1.37 9.58 1.57 ;
        RECT 9.325 0.53 9.335 0.73 ;
        RECT 9.325 1.85 9.335 2.05 ;
        RECT 9.335 0.53 9.535 0.73 ;
        RECT 9.335 0.53 9.535 1.15 ;
        RECT 9.335 0.95 9.535 1.15 ;
        RECT 9.335 0.95 9.535 1.57 ;
        RECT 9.335 1.37 9.535 1.57 ;
        RECT 9.335 1.37 9.535 2.05 ;
        RECT 9.335 1.85 9.535 2.05 ;
        RECT 9.8 0.95 10.09 1.15 ;
        RECT 9.8 2.69 10.09 2.89 ;
        RECT 9.845 0.95 10.045 1.15 ;
        RECT 9.845 0.95 10.045 1.57 ;
        RECT 9.845 1.37 10.045 1.57 ;
        RECT 9.845 1.37 10.045 2.05 ;
        RECT 9.845 1.85 10.045 2.05 ;
        RECT 9.845 1.85 10.045 2.47 ;
        RECT 9.845 2.27 10.045 2.47 ;
        RECT 9.845 2.27 10.045 2.89 ;
        RECT 9.845 2.69 10.045 2.89 ;
        RECT 10.31 0.53 10.6 0.73 ;
        RECT 10.31 2.69 10.6 2.89 ;
        RECT 10.355 0.53 10.555 0.73 ;
        RECT 10.355 0.53 10.555 1.15 ;
        RECT 10.355 0.95 10.555 1.15 ;
        RECT 10.355 0.95 10.555 1.57 ;
        RECT 10.355 1.37 10.555 1.57 ;
        RECT 10.355 1.37 10.555 2.05 ;
        RECT 10.355 1.85 10.555 2.05 ;
        RECT 10.355 1.85 10.555 2.47 ;
        RECT 10.355 2.27 10.555 2.47 ;
        RECT 10.355 2.27 10.555 2.89 ;
        RECT 10.355 2.69 10.555 2.89 ;
        RECT 11.84 0.95 12.13 1.15 ;
        RECT 11.84 2.27 12.13 2.47 ;
        RECT 11.885 0.95 12.085 1.15 ;
        RECT 11.885 0.95 12.085 1.57 ;
        RECT 11.885 1.37 12.085 1.57 ;
        RECT 11.885 1.37 12.085 2.05 ;
        RECT 11.885 1.85 12.085 2.05 ;
        RECT 11.885 1.85 12.085 2.47 ;
        RECT 11.885 2.27 12.085 2.47 ;
  END
END rasinel_sccerrb_1

END LIBRARY
