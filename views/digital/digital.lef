VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO digital
  FOREIGN digital 0 0 ;
  CLASS BLOCK ;
  SIZE 85.89 BY 85.89 ;
  PIN cal
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 11.07 0.8 11.37 ;
    END
  END cal
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  41.56 0 41.7 0.485 ;
    END
  END clk
  PIN d[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 40.99 85.89 41.29 ;
    END
  END d[0]
  PIN d[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 31.47 85.89 31.77 ;
    END
  END d[1]
  PIN d[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 43.71 85.89 44.01 ;
    END
  END d[2]
  PIN d[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 35.55 85.89 35.85 ;
    END
  END d[3]
  PIN d[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 47.79 85.89 48.09 ;
    END
  END d[4]
  PIN gate[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  58.12 0 58.26 0.485 ;
    END
  END gate[0]
  PIN gate[10]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  44.32 0 44.46 0.485 ;
    END
  END gate[10]
  PIN gate[11]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  37.88 0 38.02 0.485 ;
    END
  END gate[11]
  PIN gate[12]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  38.8 0 38.94 0.485 ;
    END
  END gate[12]
  PIN gate[13]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  36.96 0 37.1 0.485 ;
    END
  END gate[13]
  PIN gate[14]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  36.04 0 36.18 0.485 ;
    END
  END gate[14]
  PIN gate[15]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 40.99 0.8 41.29 ;
    END
  END gate[15]
  PIN gate[16]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 43.71 0.8 44.01 ;
    END
  END gate[16]
  PIN gate[17]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  38.8 85.405 38.94 85.89 ;
    END
  END gate[17]
  PIN gate[18]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  39.72 85.405 39.86 85.89 ;
    END
  END gate[18]
  PIN gate[19]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  40.64 85.405 40.78 85.89 ;
    END
  END gate[19]
  PIN gate[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  59.04 0 59.18 0.485 ;
    END
  END gate[1]
  PIN gate[20]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  45.24 85.405 45.38 85.89 ;
    END
  END gate[20]
  PIN gate[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  56.28 0 56.42 0.485 ;
    END
  END gate[2]
  PIN gate[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  65.48 0 65.62 0.485 ;
    END
  END gate[3]
  PIN gate[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 13.79 85.89 14.09 ;
    END
  END gate[4]
  PIN gate[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 20.59 85.89 20.89 ;
    END
  END gate[5]
  PIN gate[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 16.51 85.89 16.81 ;
    END
  END gate[6]
  PIN gate[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  48 0 48.14 0.485 ;
    END
  END gate[7]
  PIN gate[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  47.08 0 47.22 0.485 ;
    END
  END gate[8]
  PIN gate[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  43.4 0 43.54 0.485 ;
    END
  END gate[9]
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 9.71 0.8 10.01 ;
    END
  END pd
  PIN replica
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 70.91 0.8 71.21 ;
    END
  END replica
  PIN tail[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  44.32 85.405 44.46 85.89 ;
    END
  END tail[0]
  PIN tail[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  48 85.405 48.14 85.89 ;
    END
  END tail[1]
  PIN tail[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  48.92 85.405 49.06 85.89 ;
    END
  END tail[2]
  PIN tail[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  50.76 85.405 50.9 85.89 ;
    END
  END tail[3]
  PIN tail[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  58.12 85.405 58.26 85.89 ;
    END
  END tail[4]
  PIN tail[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  59.04 85.405 59.18 85.89 ;
    END
  END tail[5]
  PIN tail[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT  67.32 85.405 67.46 85.89 ;
    END
  END tail[6]
  PIN tail[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 60.03 85.89 60.33 ;
    END
  END tail[7]
  PIN tail[8]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 66.83 85.89 67.13 ;
    END
  END tail[8]
  PIN tail[9]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  85.09 55.95 85.89 56.25 ;
    END
  END tail[9]
  PIN trim[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 47.79 0.8 48.09 ;
    END
  END trim[0]
  PIN trim[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 53.23 0.8 53.53 ;
    END
  END trim[1]
  PIN trim[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 46.43 0.8 46.73 ;
    END
  END trim[2]
  PIN trim[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 65.47 0.8 65.77 ;
    END
  END trim[3]
  PIN trim[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 64.11 0.8 64.41 ;
    END
  END trim[4]
  PIN trim[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  0 54.59 0.8 54.89 ;
    END
  END trim[5]
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met5 ;
        RECT  1.38 69.92 84.64 71.52 ;
        RECT  1.38 42.72 84.64 44.32 ;
        RECT  1.38 15.52 84.64 17.12 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT  1.38 83.52 84.64 85.12 ;
        RECT  1.38 56.32 84.64 57.92 ;
        RECT  1.38 29.12 84.64 30.72 ;
    END
  END VDD
  OBS
    LAYER nwell ;
     RECT  0 0 85.89 85.89 ;
    LAYER pwell ;
     RECT  0 0 85.89 85.89 ;
    LAYER li1 ;
     RECT  0 0 85.89 85.89 ;
    LAYER met1 ;
     RECT  0 0 85.89 85.89 ;
    LAYER met2 ;
     RECT  0 0 85.89 85.89 ;
    LAYER met3 ;
     RECT  0 0 85.89 85.89 ;
    LAYER met4 ;
     RECT  0 0 85.89 85.89 ;
    LAYER met5 ;
     RECT  0 0 85.89 85.89 ;
  END
END digital
END LIBRARY
