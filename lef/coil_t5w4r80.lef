# coil_t5w4r80, written by luncoil draw from tests/cases/coils/coil_t5w4r80.toml
VERSION 5.8 ; 
MACRO coil_t5w4r80 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 164 BY 200 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 67.7 0 71.7 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 80 182 84 200 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 92.3 0 96.3 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 99.3 8.85 101.98 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 164 182 ; 
        LAYER Metal2 ;
            RECT 0 18 164 182 ; 
        LAYER Metal3 ;
            RECT 0 18 164 182 ; 
        LAYER Metal4 ;
            RECT 0 18 164 182 ; 
        LAYER Metal5 ;
            RECT 0 18 164 182 ; 
        LAYER TopMetal1 ;
            RECT 0 18 164 182 ; 
        LAYER TopMetal2 ;
            RECT 0 18 164 182 ; 
    END 
END coil_t5w4r80 
END LIBRARY 

