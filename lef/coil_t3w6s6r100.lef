# coil_t3w6s6r100, written by luncoil draw from tests/cases/coils/coil_t3w6s6r100.toml
VERSION 5.8 ; 
MACRO coil_t3w6s6r100 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 204 BY 240 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 78.625 0 84.625 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 99 222 105 240 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 119.375 0 125.375 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 128.375 8.85 131.055 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 204 222 ; 
        LAYER Metal2 ;
            RECT 0 18 204 222 ; 
        LAYER Metal3 ;
            RECT 0 18 204 222 ; 
        LAYER Metal4 ;
            RECT 0 18 204 222 ; 
        LAYER Metal5 ;
            RECT 0 18 204 222 ; 
        LAYER TopMetal1 ;
            RECT 0 18 204 222 ; 
        LAYER TopMetal2 ;
            RECT 0 18 204 222 ; 
    END 
END coil_t3w6s6r100 
END LIBRARY 

