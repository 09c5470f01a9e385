# coil_t4w17p42s2r198, written by luncoil draw from tests/cases/coils/coil_t4w17p42s2r198.toml
VERSION 5.8 ; 
MACRO coil_t4w17p42s2r198 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 400 BY 418 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 149.37 0 166.79 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 191.29 0 208.71 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 233.21 0 250.63 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 253.63 8.85 256.31 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 400 418 ; 
        LAYER Metal2 ;
            RECT 0 18 400 418 ; 
        LAYER Metal3 ;
            RECT 0 18 400 418 ; 
        LAYER Metal4 ;
            RECT 0 18 400 418 ; 
        LAYER Metal5 ;
            RECT 0 18 400 418 ; 
        LAYER TopMetal1 ;
            RECT 0 18 400 418 ; 
        LAYER TopMetal2 ;
            RECT 0 18 400 418 ; 
    END 
END coil_t4w17p42s2r198 
END LIBRARY 

