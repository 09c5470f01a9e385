# coil_t2w4s8r100, written by luncoil draw from tests/cases/coils/coil_t2w4s8r100.toml
VERSION 5.8 ; 
MACRO coil_t2w4s8r100 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 204 BY 222 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 88 0 92 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 100 0 104 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 112 0 116 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 119 8.85 121.68 9.15 ; 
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
END coil_t2w4s8r100 
END LIBRARY 

