VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rasinel_cml2cmos_1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rasinel_cml2cmos_1 0 0 ;
  SIZE 21.6 BY 3.78 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.915 1.365 7.285 1.575 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.055 1.365 14.425 1.575 ;
    END
  END INN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.45 1.845 18.25 2.055 ;
        RECT 17.96 0.945 18.25 1.155 ;
        RECT 17.96 2.265 18.25 2.475 ;
        RECT 17.96 2.685 18.25 2.895 ;
        RECT 18.025 0.5 18.185 0.945 ;
        RECT 18.025 2.055 18.185 2.265 ;
        RECT 18.025 2.475 18.185 2.685 ;
        RECT 18.025 2.895 18.185 3.28 ;
        RECT 18.98 2.685 19.27 2.895 ;
        RECT 19.045 2.34 19.205 2.685 ;
        RECT 19.045 2.895 19.205 3.28 ;
      LAYER Metal2 ;
        RECT 17.96 0.95 18.25 1.15 ;
        RECT 17.96 1.85 18.25 2.05 ;
        RECT 17.96 2.69 19.27 2.89 ;
        RECT 18.005 1.15 18.205 1.85 ;
    END
  END Y
  PIN NBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 21.6 0.94 ;
    END
  END NBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 21.6 4 ;
        RECT 2.64 3.01 2.97 3.56 ;
        RECT 3.66 3.01 3.99 3.56 ;
        RECT 4.68 3.01 5.01 3.56 ;
        RECT 6.21 3.01 6.54 3.56 ;
        RECT 7.23 3.01 7.56 3.56 ;
        RECT 9.78 3.01 10.11 3.56 ;
        RECT 10.8 3.01 11.13 3.56 ;
        RECT 11.82 3.01 12.15 3.56 ;
        RECT 13.35 3.01 13.68 3.56 ;
        RECT 14.37 3.01 14.7 3.56 ;
        RECT 15.9 3.01 16.23 3.56 ;
        RECT 17.43 3.01 17.76 3.56 ;
        RECT 18.45 3.01 18.78 3.56 ;
        RECT 19.98 3.01 20.31 3.56 ;
        RECT 21 3.01 21.33 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.6 0.22 ;
        RECT 0.09 0.22 0.42 0.765 ;
        RECT 1.62 0.22 1.95 0.765 ;
        RECT 7.74 0.22 8.07 0.765 ;
        RECT 9.27 0.22 9.6 0.765 ;
        RECT 15.39 0.22 15.72 0.765 ;
        RECT 16.92 0.22 17.25 0.765 ;
        RECT 18.45 0.22 18.78 0.765 ;
        RECT 19.98 0.22 20.31 0.765 ;
        RECT 21 0.22 21.33 0.765 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.365 1.365 0.655 1.68 ;
        RECT 1.385 1.365 1.675 1.68 ;
        RECT 1.895 1.365 2.185 1.68 ;
        RECT 7.505 1.365 7.795 1.68 ;
        RECT 8.525 1.365 8.815 1.68 ;
        RECT 9.545 1.365 9.835 1.68 ;
        RECT 15.665 1.365 15.955 1.575 ;
        RECT 15.665 1.845 17.23 2.055 ;
        RECT 15.73 1.575 15.89 1.845 ;
        RECT 19.745 1.365 20.035 1.575 ;
        RECT 19.745 1.845 20.8 2.055 ;
        RECT 19.81 1.575 19.97 1.845 ;
        RECT 20.49 0.49 20.82 0.765 ;
        RECT 20.49 3.01 20.82 3.285 ;
        RECT 20.51 2.685 20.8 3.01 ;
        RECT 16.41 0.49 16.74 0.765 ;
        RECT 16.43 2.685 16.72 2.895 ;
        RECT 16.43 3.105 17.25 3.285 ;
        RECT 16.43 3.285 16.975 3.315 ;
        RECT 16.495 2.895 16.655 3.105 ;
        RECT 16.685 0.945 17.74 1.155 ;
        RECT 16.92 3.01 17.25 3.105 ;
        RECT 17.45 1.365 18.76 1.575 ;
        RECT 17.515 1.155 17.675 1.365 ;
        RECT 18.47 1.845 19.015 2.055 ;
        RECT 18.535 1.575 18.695 1.845 ;
        RECT 19.47 0.49 19.8 0.765 ;
        RECT 19.47 3.01 19.8 3.285 ;
        RECT 19.49 2.685 19.78 3.01 ;
        RECT 5.465 1.845 7.285 2.055 ;
        RECT 10.055 1.845 11.875 2.055 ;
        RECT 10.29 0.49 10.62 0.765 ;
        RECT 10.29 3.01 10.62 3.285 ;
        RECT 10.31 2.685 10.6 3.01 ;
        RECT 11.31 0.49 11.64 0.765 ;
        RECT 11.31 3.01 11.64 3.285 ;
        RECT 11.33 2.685 11.62 3.01 ;
        RECT 2.66 0.525 3.48 0.735 ;
        RECT 2.66 1.845 4.735 2.055 ;
        RECT 3.15 0.49 3.48 0.525 ;
        RECT 3.15 0.735 3.48 0.765 ;
        RECT 3.15 3.01 3.48 3.285 ;
        RECT 3.17 2.685 3.46 3.01 ;
        RECT 3.235 2.055 3.395 2.685 ;
        RECT 4.17 0.49 4.5 0.765 ;
        RECT 4.17 3.01 4.5 3.285 ;
        RECT 4.19 2.265 9.07 2.475 ;
        RECT 4.19 2.685 4.48 3.01 ;
        RECT 4.255 2.055 4.415 2.265 ;
        RECT 4.255 2.475 4.415 2.685 ;
        RECT 12.35 1.845 14.425 2.055 ;
        RECT 5.7 0.49 6.03 0.765 ;
        RECT 5.7 3.01 6.03 3.285 ;
        RECT 5.72 2.685 6.01 3.01 ;
        RECT 6.72 0.49 7.05 0.765 ;
        RECT 6.72 3.01 7.05 3.285 ;
        RECT 6.74 2.685 7.03 3.01 ;
        RECT 7.76 2.685 9.58 2.895 ;
        RECT 9.29 2.265 14.68 2.475 ;
        RECT 9.355 2.475 9.515 2.685 ;
        RECT 14.645 1.365 15.445 1.575 ;
        RECT 12.84 0.49 13.17 0.765 ;
        RECT 12.84 3.01 13.17 3.285 ;
        RECT 12.86 2.685 13.15 3.01 ;
        RECT 13.86 0.49 14.19 0.765 ;
        RECT 13.86 3.01 14.19 3.285 ;
        RECT 13.88 2.685 14.17 3.01 ;
        RECT 14.9 2.265 17.74 2.475 ;
        RECT 14.9 2.685 15.19 2.895 ;
        RECT 14.965 2.475 15.125 2.685 ;
        RECT 19.49 2.265 21.31 2.475 ;
        RECT 20.765 1.365 21.31 1.575 ;
        RECT 21.085 1.575 21.245 2.265 ;
        RECT 5.19 0.49 5.52 0.765 ;
        RECT 5.21 0.945 8.56 1.155 ;
        RECT 5.275 0.765 5.435 0.945 ;
        RECT 6.21 0.49 6.54 0.765 ;
        RECT 6.295 0.765 6.455 0.945 ;
        RECT 7.23 0.49 7.56 0.765 ;
        RECT 7.315 0.765 7.475 0.945 ;
        RECT 8.27 0.525 9.09 0.735 ;
        RECT 8.335 0.735 8.495 0.945 ;
        RECT 8.76 0.49 9.09 0.525 ;
        RECT 8.76 0.735 9.09 0.765 ;
        RECT 8.78 0.945 12.13 1.155 ;
        RECT 8.845 0.765 9.005 0.945 ;
        RECT 9.78 0.49 10.11 0.765 ;
        RECT 9.865 0.765 10.025 0.945 ;
        RECT 10.8 0.49 11.13 0.765 ;
        RECT 10.885 0.765 11.045 0.945 ;
        RECT 11.82 0.49 12.15 0.765 ;
        RECT 11.905 0.765 12.065 0.945 ;
        RECT 0.6 0.49 0.93 0.525 ;
        RECT 0.6 0.525 1.42 0.735 ;
        RECT 0.6 0.735 0.93 0.765 ;
        RECT 0.875 0.945 3.97 1.155 ;
        RECT 0.875 2.265 2.95 2.475 ;
        RECT 0.94 1.155 1.1 2.265 ;
        RECT 1.195 0.735 1.355 0.945 ;
        RECT 2.13 0.49 2.46 0.765 ;
        RECT 2.215 0.765 2.375 0.945 ;
        RECT 3.66 0.49 3.99 0.765 ;
        RECT 3.745 0.765 3.905 0.945 ;
        RECT 4.68 0.49 5.01 0.765 ;
        RECT 7.76 3.105 9.58 3.315 ;
        RECT 12.33 0.49 12.66 0.765 ;
        RECT 13.115 0.945 14.68 1.155 ;
        RECT 13.35 0.49 13.68 0.765 ;
        RECT 13.435 0.765 13.595 0.945 ;
        RECT 14.37 0.49 14.7 0.765 ;
        RECT 14.455 0.765 14.615 0.945 ;
        RECT 14.88 0.49 15.21 0.765 ;
        RECT 14.9 0.945 16.465 1.155 ;
        RECT 14.965 0.765 15.125 0.945 ;
        RECT 15.39 3.01 15.72 3.285 ;
        RECT 15.41 2.685 15.7 3.01 ;
        RECT 15.9 0.49 16.23 0.765 ;
        RECT 15.985 0.765 16.145 0.945 ;
        RECT 16.175 1.365 17.23 1.575 ;
        RECT 16.24 1.155 16.4 1.365 ;
        RECT 18.725 0.945 20.545 1.155 ;
        RECT 20.255 1.365 20.545 1.575 ;
        RECT 20.32 1.155 20.48 1.365 ;
    LAYER Via1 ;
        RECT 18.01 0.955 18.2 1.145 ;
        RECT 18.01 1.855 18.2 2.045 ;
        RECT 18.01 2.695 18.2 2.885 ;
        RECT 19.03 2.695 19.22 2.885 ;
        RECT 0.415 1.375 0.605 1.565 ;
        RECT 1.435 1.375 1.625 1.565 ;
        RECT 1.945 1.375 2.135 1.565 ;
        RECT 7.555 1.375 7.745 1.565 ;
        RECT 8.575 1.375 8.765 1.565 ;
        RECT 9.595 1.375 9.785 1.565 ;
        RECT 16.99 1.855 17.18 2.045 ;
        RECT 20.56 0.535 20.75 0.725 ;
        RECT 20.56 1.855 20.75 2.045 ;
        RECT 20.56 2.695 20.75 2.885 ;
        RECT 16.48 0.535 16.67 0.725 ;
        RECT 16.48 2.695 16.67 2.885 ;
        RECT 16.735 0.955 16.925 1.145 ;
        RECT 19.54 0.535 19.73 0.725 ;
        RECT 19.54 2.695 19.73 2.885 ;
        RECT 7.045 1.855 7.235 2.045 ;
        RECT 10.36 0.535 10.55 0.725 ;
        RECT 10.36 1.855 10.55 2.045 ;
        RECT 10.36 2.695 10.55 2.885 ;
        RECT 11.38 0.535 11.57 0.725 ;
        RECT 11.38 1.855 11.57 2.045 ;
        RECT 11.38 2.695 11.57 2.885 ;
        RECT 2.71 0.535 2.9 0.725 ;
        RECT 2.71 1.855 2.9 2.045 ;
        RECT 4.24 0.535 4.43 0.725 ;
        RECT 4.24 1.855 4.43 2.045 ;
        RECT 8.83 2.275 9.02 2.465 ;
        RECT 12.4 1.855 12.59 2.045 ;
        RECT 5.77 0.535 5.96 0.725 ;
        RECT 5.77 2.695 5.96 2.885 ;
        RECT 6.79 0.535 6.98 0.725 ;
        RECT 6.79 2.695 6.98 2.885 ;
        RECT 7.81 2.695 8 2.885 ;
        RECT 14.44 2.275 14.63 2.465 ;
        RECT 14.695 1.375 14.885 1.565 ;
        RECT 12.91 0.535 13.1 0.725 ;
        RECT 12.91 2.695 13.1 2.885 ;
        RECT 13.93 0.535 14.12 0.725 ;
        RECT 13.93 2.695 14.12 2.885 ;
        RECT 14.95 2.695 15.14 2.885 ;
        RECT 15.97 2.275 16.16 2.465 ;
        RECT 17.5 2.275 17.69 2.465 ;
        RECT 19.54 2.275 19.73 2.465 ;
        RECT 2.71 2.275 2.9 2.465 ;
        RECT 4.75 0.535 4.94 0.725 ;
        RECT 7.81 3.115 8 3.305 ;
        RECT 9.34 3.115 9.53 3.305 ;
        RECT 12.4 0.535 12.59 0.725 ;
        RECT 13.165 0.955 13.355 1.145 ;
        RECT 15.46 0.955 15.65 1.145 ;
        RECT 15.46 2.695 15.65 2.885 ;
        RECT 16.99 1.375 17.18 1.565 ;
        RECT 18.775 0.955 18.965 1.145 ;
    LAYER Metal2 ;
        RECT 0.41 0.695 0.61 1.615 ;
        RECT 1.43 0.695 1.63 1.615 ;
        RECT 1.94 0.695 2.14 1.615 ;
        RECT 7.55 0.695 7.75 1.615 ;
        RECT 8.57 0.695 8.77 1.615 ;
        RECT 9.59 0.695 9.79 1.615 ;
        RECT 16.94 1.85 17.23 2.05 ;
        RECT 16.94 2.69 17.74 2.89 ;
        RECT 16.985 2.05 17.185 2.69 ;
        RECT 17.45 3.11 20.8 3.31 ;
        RECT 17.495 2.89 17.695 3.11 ;
        RECT 20.51 0.53 20.8 0.73 ;
        RECT 20.51 1.85 20.8 2.05 ;
        RECT 20.51 2.69 20.8 2.89 ;
        RECT 20.555 0.73 20.755 1.85 ;
        RECT 20.555 2.05 20.755 2.69 ;
        RECT 20.555 2.89 20.755 3.11 ;
        RECT 16.43 0.53 16.72 0.73 ;
        RECT 16.43 0.95 16.975 1.15 ;
        RECT 16.43 2.69 16.72 2.89 ;
        RECT 16.475 0.73 16.675 0.95 ;
        RECT 16.475 1.15 16.675 2.69 ;
        RECT 19.49 0.53 19.78 0.73 ;
        RECT 19.49 0.95 20.29 1.15 ;
        RECT 19.49 2.69 20.29 2.89 ;
        RECT 19.535 0.73 19.735 0.95 ;
        RECT 20.045 1.15 20.245 2.69 ;
        RECT 6.995 1.85 10.6 2.05 ;
        RECT 10.31 0.53 11.62 0.73 ;
        RECT 10.31 2.69 11.62 2.89 ;
        RECT 10.355 0.73 10.555 1.85 ;
        RECT 11.33 1.85 11.62 2.05 ;
        RECT 11.375 2.05 11.575 2.69 ;
        RECT 2.66 0.53 2.95 0.73 ;
        RECT 2.66 1.85 2.95 2.05 ;
        RECT 2.705 0.73 2.905 1.85 ;
        RECT 4.19 0.53 4.48 0.73 ;
        RECT 4.19 1.85 4.48 2.05 ;
        RECT 4.235 0.73 4.435 1.85 ;
        RECT 8.78 2.27 11.11 2.47 ;
        RECT 10.82 1.37 12.64 1.57 ;
        RECT 10.865 1.57 11.065 2.27 ;
        RECT 12.35 1.85 12.64 2.05 ;
        RECT 12.395 1.57 12.595 1.85 ;
        RECT 5.72 0.53 7.03 0.73 ;
        RECT 5.72 2.69 6.01 2.89 ;
        RECT 5.765 0.73 5.965 2.69 ;
        RECT 6.485 2.69 8.05 2.89 ;
        RECT 6.53 0.73 6.73 2.69 ;
        RECT 14.39 1.85 14.935 2.05 ;
        RECT 14.39 2.27 14.68 2.47 ;
        RECT 14.435 2.05 14.635 2.27 ;
        RECT 14.645 1.37 14.935 1.57 ;
        RECT 14.69 1.57 14.89 1.85 ;
        RECT 12.86 0.53 16.21 0.73 ;
        RECT 12.86 2.69 15.19 2.89 ;
        RECT 15.92 2.27 16.21 2.47 ;
        RECT 15.965 0.73 16.165 2.27 ;
        RECT 17.45 2.27 19.78 2.47 ;
        RECT 2.66 2.27 4.99 2.47 ;
        RECT 4.7 0.53 4.99 0.73 ;
        RECT 4.7 3.11 8.05 3.31 ;
        RECT 4.745 0.73 4.945 2.27 ;
        RECT 4.745 2.47 4.945 3.11 ;
        RECT 9.29 3.11 12.13 3.31 ;
        RECT 11.84 2.69 12.64 2.89 ;
        RECT 11.885 2.89 12.085 3.11 ;
        RECT 12.35 0.53 12.64 0.73 ;
        RECT 12.35 0.95 13.405 1.15 ;
        RECT 12.35 2.27 13.15 2.47 ;
        RECT 12.395 0.73 12.595 0.95 ;
        RECT 12.395 2.47 12.595 2.69 ;
        RECT 12.905 1.15 13.105 2.27 ;
        RECT 15.41 0.95 15.7 1.15 ;
        RECT 15.41 2.69 15.7 2.89 ;
        RECT 15.455 1.15 15.655 2.69 ;
        RECT 16.94 1.37 17.485 1.57 ;
        RECT 17.195 0.53 19.015 0.73 ;
        RECT 17.24 0.73 17.44 1.37 ;
        RECT 18.725 0.95 19.015 1.15 ;
        RECT 18.77 0.73 18.97 0.95 ;
    LAYER Via2 ;
        RECT 0.415 0.745 0.605 0.935 ;
        RECT 1.435 0.745 1.625 0.935 ;
        RECT 1.945 0.745 2.135 0.935 ;
        RECT 7.555 0.745 7.745 0.935 ;
        RECT 8.575 0.745 8.765 0.935 ;
        RECT 9.595 0.745 9.785 0.935 ;
  END
END rasinel_cml2cmos_1

END LIBRARY
