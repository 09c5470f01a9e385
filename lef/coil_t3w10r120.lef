# coil_t3w10r120, written by luncoil draw from tests/cases/coils/coil_t3w10r120.toml
VERSION 5.8 ; 
MACRO coil_t3w10r120 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 244 BY 280 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 91.455 0 101.455 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 117 262 127 280 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 142.545 0 152.545 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 155.545 8.85 158.225 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 244 262 ; 
        LAYER Metal2 ;
            RECT 0 18 244 262 ; 
        LAYER Metal3 ;
            RECT 0 18 244 262 ; 
        LAYER Metal4 ;
            RECT 0 18 244 262 ; 
        LAYER Metal5 ;
            RECT 0 18 244 262 ; 
        LAYER TopMetal1 ;
            RECT 0 18 244 262 ; 
        LAYER TopMetal2 ;
            RECT 0 18 244 262 ; 
    END 
END coil_t3w10r120 
END LIBRARY 

