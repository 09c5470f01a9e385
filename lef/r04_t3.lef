# r04_t3, written by luncoil draw from tests/cases/coils/r04_t3.toml
VERSION 5.8 ; 
MACRO r04_t3 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 366.42 BY 672.92 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 161.845 0 167.045 153.25 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 180.61 519.67 185.81 672.92 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 199.375 0 204.575 153.25 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 207.575 76.475 210.255 76.775 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 153.25 366.42 519.67 ; 
        LAYER Metal2 ;
            RECT 0 153.25 366.42 519.67 ; 
        LAYER Metal3 ;
            RECT 0 153.25 366.42 519.67 ; 
        LAYER Metal4 ;
            RECT 0 153.25 366.42 519.67 ; 
        LAYER Metal5 ;
            RECT 0 153.25 366.42 519.67 ; 
        LAYER TopMetal1 ;
            RECT 0 153.25 366.42 519.67 ; 
        LAYER TopMetal2 ;
            RECT 0 153.25 366.42 519.67 ; 
    END 
END r04_t3 
END LIBRARY 

