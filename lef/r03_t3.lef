# r03_t3, written by luncoil draw from tests/cases/coils/r03_t3.toml
VERSION 5.8 ; 
MACRO r03_t3 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 178.6 BY 437.76 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 74.55 0 77.18 129.58 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 87.985 308.18 90.615 437.76 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 101.42 0 104.05 129.58 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 107.05 64.64 109.73 64.94 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 129.58 178.6 308.18 ; 
        LAYER Metal2 ;
            RECT 0 129.58 178.6 308.18 ; 
        LAYER Metal3 ;
            RECT 0 129.58 178.6 308.18 ; 
        LAYER Metal4 ;
            RECT 0 129.58 178.6 308.18 ; 
        LAYER Metal5 ;
            RECT 0 129.58 178.6 308.18 ; 
        LAYER TopMetal1 ;
            RECT 0 129.58 178.6 308.18 ; 
        LAYER TopMetal2 ;
            RECT 0 129.58 178.6 308.18 ; 
    END 
END r03_t3 
END LIBRARY 

