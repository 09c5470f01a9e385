# coil_t2w2s2r20p01, written by luncoil draw from tests/cases/coils/coil_t2w2s2r20p01.toml
VERSION 5.8 ; 
MACRO coil_t2w2s2r20p01 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 44.02 BY 62.02 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 17.01 0 19.01 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 21.01 0 23.01 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 25.01 0 27.01 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 30.01 8.85 32.69 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 44.02 62.02 ; 
        LAYER Metal2 ;
            RECT 0 18 44.02 62.02 ; 
        LAYER Metal3 ;
            RECT 0 18 44.02 62.02 ; 
        LAYER Metal4 ;
            RECT 0 18 44.02 62.02 ; 
        LAYER Metal5 ;
            RECT 0 18 44.02 62.02 ; 
        LAYER TopMetal1 ;
            RECT 0 18 44.02 62.02 ; 
        LAYER TopMetal2 ;
            RECT 0 18 44.02 62.02 ; 
    END 
END coil_t2w2s2r20p01 
END LIBRARY 

