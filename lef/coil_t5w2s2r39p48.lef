# coil_t5w2s2r39p48, written by luncoil draw from tests/cases/coils/coil_t5w2s2r39p48.toml
VERSION 5.8 ; 
MACRO coil_t5w2s2r39p48 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 82.96 BY 118.96 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 32.595 0 34.595 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 40.48 100.96 42.48 118.96 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 48.365 0 50.365 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 53.365 8.85 56.045 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 82.96 100.96 ; 
        LAYER Metal2 ;
            RECT 0 18 82.96 100.96 ; 
        LAYER Metal3 ;
            RECT 0 18 82.96 100.96 ; 
        LAYER Metal4 ;
            RECT 0 18 82.96 100.96 ; 
        LAYER Metal5 ;
            RECT 0 18 82.96 100.96 ; 
        LAYER TopMetal1 ;
            RECT 0 18 82.96 100.96 ; 
        LAYER TopMetal2 ;
            RECT 0 18 82.96 100.96 ; 
    END 
END coil_t5w2s2r39p48 
END LIBRARY 

