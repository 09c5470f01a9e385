# coil_t4w6r100, written by luncoil draw from tests/cases/coils/coil_t4w6r100.toml
VERSION 5.8 ; 
MACRO coil_t4w6r100 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 204 BY 222 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 82.285 0 88.285 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 99 0 105 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 115.715 0 121.715 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 124.715 8.85 127.395 9.15 ; 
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
END coil_t4w6r100 
END LIBRARY 

