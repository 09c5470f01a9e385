# coil_t4w2s2r35p48, written by luncoil draw from tests/cases/coils/coil_t4w2s2r35p48.toml
VERSION 5.8 ; 
MACRO coil_t4w2s2r35p48 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 74.96 BY 92.96 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 28.595 0 30.595 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 36.48 0 38.48 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 44.365 0 46.365 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 49.365 8.85 52.045 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 74.96 92.96 ; 
        LAYER Metal2 ;
            RECT 0 18 74.96 92.96 ; 
        LAYER Metal3 ;
            RECT 0 18 74.96 92.96 ; 
        LAYER Metal4 ;
            RECT 0 18 74.96 92.96 ; 
        LAYER Metal5 ;
            RECT 0 18 74.96 92.96 ; 
        LAYER TopMetal1 ;
            RECT 0 18 74.96 92.96 ; 
        LAYER TopMetal2 ;
            RECT 0 18 74.96 92.96 ; 
    END 
END coil_t4w2s2r35p48 
END LIBRARY 

