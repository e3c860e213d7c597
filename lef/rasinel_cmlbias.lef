VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rasinel_cmlbias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rasinel_cmlbias 0 0 ;
  SIZE 44.64 BY 3.78 ;
  SYMMETRY X Y ;
  PIN NBIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 44.64 0.94 ;
    END
  END NBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 44.64 4 ;
        RECT 17.705 1.365 19.525 1.575 ;
        RECT 19.235 2.265 23.35 2.475 ;
        RECT 19.3 1.575 19.46 2.265 ;
        RECT 23.04 3.01 23.37 3.56 ;
        RECT 23.06 2.685 23.35 3.01 ;
        RECT 23.125 2.475 23.285 2.685 ;
        RECT 25.08 3.01 25.41 3.56 ;
        RECT 33.515 2.685 33.805 3.56 ;
        RECT 35.045 2.685 35.335 3.56 ;
        RECT 41.165 2.685 41.455 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 44.64 0.22 ;
        RECT 0.09 0.22 0.42 0.765 ;
        RECT 0.6 0.22 0.93 0.765 ;
        RECT 1.11 0.22 1.44 0.765 ;
        RECT 1.62 0.22 1.95 0.765 ;
        RECT 2.13 0.22 2.46 0.765 ;
        RECT 2.64 0.22 2.97 0.765 ;
        RECT 3.15 0.22 3.48 0.765 ;
        RECT 3.66 0.22 3.99 0.765 ;
        RECT 4.17 0.22 4.5 0.765 ;
        RECT 4.68 0.22 5.01 0.765 ;
        RECT 5.19 0.22 5.52 0.765 ;
        RECT 5.7 0.22 6.03 0.765 ;
        RECT 6.21 0.22 6.54 0.765 ;
        RECT 6.72 0.22 7.05 0.765 ;
        RECT 7.23 0.22 7.56 0.765 ;
        RECT 7.74 0.22 8.07 0.765 ;
        RECT 8.25 0.22 8.58 0.765 ;
        RECT 8.76 0.22 9.09 0.765 ;
        RECT 9.27 0.22 9.6 0.765 ;
        RECT 9.78 0.22 10.11 0.765 ;
        RECT 10.29 0.22 10.62 0.765 ;
        RECT 10.8 0.22 11.13 0.765 ;
        RECT 11.31 0.22 11.64 0.765 ;
        RECT 11.82 0.22 12.15 0.765 ;
        RECT 12.33 0.22 12.66 0.765 ;
        RECT 12.84 0.22 13.17 0.765 ;
        RECT 13.35 0.22 13.68 0.765 ;
        RECT 13.86 0.22 14.19 0.765 ;
        RECT 14.37 0.22 14.7 0.765 ;
        RECT 14.88 0.22 15.21 0.765 ;
        RECT 15.9 0.22 16.23 0.765 ;
        RECT 16.92 0.22 17.25 0.765 ;
        RECT 30.18 0.22 30.51 0.765 ;
        RECT 31.2 0.22 31.53 0.765 ;
        RECT 32.22 0.22 32.55 0.765 ;
        RECT 40.4 0.22 40.69 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.365 1.365 0.655 1.68 ;
        RECT 0.875 1.365 1.165 1.68 ;
        RECT 1.385 1.365 1.675 1.68 ;
        RECT 1.895 1.365 2.185 1.68 ;
        RECT 2.405 1.365 2.695 1.68 ;
        RECT 2.915 1.365 3.205 1.68 ;
        RECT 3.425 1.365 3.715 1.68 ;
        RECT 3.935 1.365 4.225 1.68 ;
        RECT 4.445 1.365 4.735 1.68 ;
        RECT 4.955 1.365 5.245 1.68 ;
        RECT 5.465 1.365 5.755 1.68 ;
        RECT 5.975 1.365 6.265 1.68 ;
        RECT 6.485 1.365 6.775 1.68 ;
        RECT 6.995 1.365 7.285 1.68 ;
        RECT 7.505 1.365 7.795 1.68 ;
        RECT 8.015 1.365 8.305 1.68 ;
        RECT 8.525 1.365 8.815 1.68 ;
        RECT 9.035 1.365 9.325 1.68 ;
        RECT 9.545 1.365 9.835 1.68 ;
        RECT 10.055 1.365 10.345 1.68 ;
        RECT 10.565 1.365 10.855 1.68 ;
        RECT 11.075 1.365 11.365 1.68 ;
        RECT 11.585 1.365 11.875 1.68 ;
        RECT 12.095 1.365 12.385 1.68 ;
        RECT 12.605 1.365 12.895 1.68 ;
        RECT 13.115 1.365 13.405 1.68 ;
        RECT 13.625 1.365 13.915 1.68 ;
        RECT 14.135 1.365 14.425 1.68 ;
        RECT 14.645 1.365 14.935 1.68 ;
        RECT 15.155 1.365 15.445 1.68 ;
        RECT 15.665 1.365 15.955 1.68 ;
        RECT 16.175 1.365 16.465 1.68 ;
        RECT 16.685 1.365 16.975 1.68 ;
        RECT 17.195 1.365 17.485 2.055 ;
        RECT 17.195 3.105 21.82 3.315 ;
        RECT 17.26 2.055 17.42 3.105 ;
        RECT 23.315 0.945 25.9 1.155 ;
        RECT 26.12 0.945 26.41 1.155 ;
        RECT 26.12 2.685 26.41 2.895 ;
        RECT 26.185 0.5 26.345 0.945 ;
        RECT 26.185 2.68 26.345 2.685 ;
        RECT 26.185 2.895 26.345 3.28 ;
        RECT 19.98 0.49 20.31 0.525 ;
        RECT 19.98 0.525 21.82 0.735 ;
        RECT 19.98 0.735 20.31 0.765 ;
        RECT 21.53 0.945 23.095 1.155 ;
        RECT 21.595 0.735 21.755 0.945 ;
        RECT 22.805 0.525 25.9 0.735 ;
        RECT 22.87 0.735 23.03 0.945 ;
        RECT 24.06 0.49 24.39 0.525 ;
        RECT 24.06 0.735 24.39 0.765 ;
        RECT 26.63 0.525 28.47 0.735 ;
        RECT 28.14 0.49 28.47 0.525 ;
        RECT 28.14 0.735 28.47 0.765 ;
        RECT 22.02 0.49 22.35 0.525 ;
        RECT 22.02 0.525 22.585 0.735 ;
        RECT 22.02 0.735 22.35 0.765 ;
        RECT 22.02 3.01 22.35 3.285 ;
        RECT 22.04 2.685 22.33 3.01 ;
        RECT 22.295 1.845 26.155 2.055 ;
        RECT 28.415 1.365 43.495 1.575 ;
        RECT 30.69 0.49 31.02 0.765 ;
        RECT 30.71 0.945 32.02 1.155 ;
        RECT 30.775 0.765 30.935 0.945 ;
        RECT 30.775 1.155 30.935 1.365 ;
        RECT 31.71 0.49 32.04 0.765 ;
        RECT 31.795 0.765 31.955 0.945 ;
        RECT 43.205 2.685 43.75 2.895 ;
        RECT 43.27 1.575 43.43 2.685 ;
        RECT 43.46 2.895 43.75 3.01 ;
        RECT 24.335 1.365 28.195 1.575 ;
        RECT 27.905 1.845 34.825 2.055 ;
        RECT 27.97 1.575 28.13 1.845 ;
        RECT 34.535 2.265 35.845 2.475 ;
        RECT 34.6 2.055 34.76 2.265 ;
        RECT 35.555 2.685 36.355 2.895 ;
        RECT 35.62 2.475 35.78 2.685 ;
        RECT 35.81 2.895 36.1 3.01 ;
        RECT 36.065 2.265 36.865 2.475 ;
        RECT 36.13 2.475 36.29 2.685 ;
        RECT 36.575 0.525 36.865 1.155 ;
        RECT 17.94 0.49 18.27 0.765 ;
        RECT 18.96 0.49 19.29 0.765 ;
        RECT 19.745 1.365 24.115 1.575 ;
        RECT 23.825 2.685 24.88 2.895 ;
        RECT 24.59 2.265 34.315 2.475 ;
        RECT 24.655 2.475 24.815 2.685 ;
        RECT 34.025 2.685 34.57 2.895 ;
        RECT 34.09 2.475 34.25 2.685 ;
        RECT 34.28 2.895 34.57 3.01 ;
        RECT 15.39 0.49 15.72 0.765 ;
        RECT 15.41 0.945 19.78 1.155 ;
        RECT 15.475 0.765 15.635 0.945 ;
        RECT 16.41 0.49 16.74 0.765 ;
        RECT 16.495 0.765 16.655 0.945 ;
        RECT 17.43 0.49 17.76 0.765 ;
        RECT 17.515 0.765 17.675 0.945 ;
        RECT 18.45 0.49 18.78 0.765 ;
        RECT 18.535 0.765 18.695 0.945 ;
        RECT 19.47 0.49 19.8 0.765 ;
        RECT 19.555 0.765 19.715 0.945 ;
        RECT 33.515 0.525 34.57 0.95 ;
        RECT 35.045 0.525 36.1 0.95 ;
        RECT 36.575 2.685 37.63 3.01 ;
        RECT 37.34 0.525 38.395 0.95 ;
        RECT 38.105 2.685 39.16 3.01 ;
        RECT 38.87 0.525 39.925 0.95 ;
        RECT 39.635 2.685 40.69 3.01 ;
        RECT 41.165 0.525 42.22 0.95 ;
        RECT 41.93 2.685 42.985 3.01 ;
        RECT 42.695 0.525 43.75 0.95 ;
    LAYER Via1 ;
        RECT 0.415 1.375 0.605 1.565 ;
        RECT 0.925 1.375 1.115 1.565 ;
        RECT 1.435 1.375 1.625 1.565 ;
        RECT 1.945 1.375 2.135 1.565 ;
        RECT 2.455 1.375 2.645 1.565 ;
        RECT 2.965 1.375 3.155 1.565 ;
        RECT 3.475 1.375 3.665 1.565 ;
        RECT 3.985 1.375 4.175 1.565 ;
        RECT 4.495 1.375 4.685 1.565 ;
        RECT 5.005 1.375 5.195 1.565 ;
        RECT 5.515 1.375 5.705 1.565 ;
        RECT 6.025 1.375 6.215 1.565 ;
        RECT 6.535 1.375 6.725 1.565 ;
        RECT 7.045 1.375 7.235 1.565 ;
        RECT 7.555 1.375 7.745 1.565 ;
        RECT 8.065 1.375 8.255 1.565 ;
        RECT 8.575 1.375 8.765 1.565 ;
        RECT 9.085 1.375 9.275 1.565 ;
        RECT 9.595 1.375 9.785 1.565 ;
        RECT 10.105 1.375 10.295 1.565 ;
        RECT 10.615 1.375 10.805 1.565 ;
        RECT 11.125 1.375 11.315 1.565 ;
        RECT 11.635 1.375 11.825 1.565 ;
        RECT 12.145 1.375 12.335 1.565 ;
        RECT 12.655 1.375 12.845 1.565 ;
        RECT 13.165 1.375 13.355 1.565 ;
        RECT 13.675 1.375 13.865 1.565 ;
        RECT 14.185 1.375 14.375 1.565 ;
        RECT 14.695 1.375 14.885 1.565 ;
        RECT 15.205 1.375 15.395 1.565 ;
        RECT 15.715 1.375 15.905 1.565 ;
        RECT 16.225 1.375 16.415 1.565 ;
        RECT 16.735 1.375 16.925 1.565 ;
        RECT 17.245 1.375 17.435 1.565 ;
        RECT 21.58 3.115 21.77 3.305 ;
        RECT 23.365 0.955 23.555 1.145 ;
        RECT 25.66 0.955 25.85 1.145 ;
        RECT 26.17 0.955 26.36 1.145 ;
        RECT 26.17 2.695 26.36 2.885 ;
        RECT 25.66 0.535 25.85 0.725 ;
        RECT 26.68 0.535 26.87 0.725 ;
        RECT 22.09 2.695 22.28 2.885 ;
        RECT 22.345 0.535 22.535 0.725 ;
        RECT 22.345 1.855 22.535 2.045 ;
        RECT 36.625 0.955 36.815 1.145 ;
        RECT 36.625 2.275 36.815 2.465 ;
        RECT 18.01 0.535 18.2 0.725 ;
        RECT 19.03 0.535 19.22 0.725 ;
        RECT 19.795 1.375 19.985 1.565 ;
        RECT 23.875 1.375 24.065 1.565 ;
        RECT 23.875 2.695 24.065 2.885 ;
    LAYER Metal2 ;
        RECT 0.41 0.695 0.61 1.615 ;
        RECT 0.92 0.695 1.12 1.615 ;
        RECT 1.43 0.695 1.63 1.615 ;
        RECT 1.94 0.695 2.14 1.615 ;
        RECT 2.45 0.695 2.65 1.615 ;
        RECT 2.96 0.695 3.16 1.615 ;
        RECT 3.47 0.695 3.67 1.615 ;
        RECT 3.98 0.695 4.18 1.615 ;
        RECT 4.49 0.695 4.69 1.615 ;
        RECT 5 0.695 5.2 1.615 ;
        RECT 5.51 0.695 5.71 1.615 ;
        RECT 6.02 0.695 6.22 1.615 ;
        RECT 6.53 0.695 6.73 1.615 ;
        RECT 7.04 0.695 7.24 1.615 ;
        RECT 7.55 0.695 7.75 1.615 ;
        RECT 8.06 0.695 8.26 1.615 ;
        RECT 8.57 0.695 8.77 1.615 ;
        RECT 9.08 0.695 9.28 1.615 ;
        RECT 9.59 0.695 9.79 1.615 ;
        RECT 10.1 0.695 10.3 1.615 ;
        RECT 10.61 0.695 10.81 1.615 ;
        RECT 11.12 0.695 11.32 1.615 ;
        RECT 11.63 0.695 11.83 1.615 ;
        RECT 12.14 0.695 12.34 1.615 ;
        RECT 12.65 0.695 12.85 1.615 ;
        RECT 13.16 0.695 13.36 1.615 ;
        RECT 13.67 0.695 13.87 1.615 ;
        RECT 14.18 0.695 14.38 1.615 ;
        RECT 14.69 0.695 14.89 1.615 ;
        RECT 15.2 0.695 15.4 1.615 ;
        RECT 15.71 0.695 15.91 1.615 ;
        RECT 16.22 0.695 16.42 1.615 ;
        RECT 16.73 0.695 16.93 1.615 ;
        RECT 17.24 0.695 17.44 1.615 ;
        RECT 21.53 3.11 23.605 3.31 ;
        RECT 23.315 0.95 23.605 1.15 ;
        RECT 23.36 1.15 23.56 3.11 ;
        RECT 25.61 0.95 26.41 1.15 ;
        RECT 26.12 2.69 26.41 2.89 ;
        RECT 26.165 1.15 26.365 2.69 ;
        RECT 25.61 0.53 26.92 0.73 ;
        RECT 22.04 2.69 22.585 2.89 ;
        RECT 22.295 0.53 22.585 0.73 ;
        RECT 22.295 1.85 22.585 2.05 ;
        RECT 22.34 0.73 22.54 1.85 ;
        RECT 22.34 2.05 22.54 2.69 ;
        RECT 36.575 0.95 36.865 1.15 ;
        RECT 36.575 2.27 36.865 2.47 ;
        RECT 36.62 1.15 36.82 2.27 ;
        RECT 17.96 0.53 19.27 0.73 ;
        RECT 18.98 1.37 20.035 1.57 ;
        RECT 19.025 0.73 19.225 1.37 ;
        RECT 23.825 1.37 24.115 1.57 ;
        RECT 23.825 2.69 24.115 2.89 ;
        RECT 23.87 1.57 24.07 2.69 ;
    LAYER Via2 ;
        RECT 0.415 0.745 0.605 0.935 ;
        RECT 0.925 0.745 1.115 0.935 ;
        RECT 1.435 0.745 1.625 0.935 ;
        RECT 1.945 0.745 2.135 0.935 ;
        RECT 2.455 0.745 2.645 0.935 ;
        RECT 2.965 0.745 3.155 0.935 ;
        RECT 3.475 0.745 3.665 0.935 ;
        RECT 3.985 0.745 4.175 0.935 ;
        RECT 4.495 0.745 4.685 0.935 ;
        RECT 5.005 0.745 5.195 0.935 ;
        RECT 5.515 0.745 5.705 0.935 ;
        RECT 6.025 0.745 6.215 0.935 ;
        RECT 6.535 0.745 6.725 0.935 ;
        RECT 7.045 0.745 7.235 0.935 ;
        RECT 7.555 0.745 7.745 0.935 ;
        RECT 8.065 0.745 8.255 0.935 ;
        RECT 8.575 0.745 8.765 0.935 ;
        RECT 9.085 0.745 9.275 0.935 ;
        RECT 9.595 0.745 9.785 0.935 ;
        RECT 10.105 0.745 10.295 0.935 ;
        RECT 10.615 0.745 10.805 0.935 ;
        RECT 11.125 0.745 11.315 0.935 ;
        RECT 11.635 0.745 11.825 0.935 ;
        RECT 12.145 0.745 12.335 0.935 ;
        RECT 12.655 0.745 12.845 0.935 ;
        RECT 13.165 0.745 13.355 0.935 ;
        RECT 13.675 0.745 13.865 0.935 ;
        RECT 14.185 0.745 14.375 0.935 ;
        RECT 14.695 0.745 14.885 0.935 ;
        RECT 15.205 0.745 15.395 0.935 ;
        RECT 15.715 0.745 15.905 0.935 ;
        RECT 16.225 0.745 16.415 0.935 ;
        RECT 16.735 0.745 16.925 0.935 ;
        RECT 17.245 0.745 17.435 0.935 ;
  END
END rasinel_cmlbias

END LIBRARY
