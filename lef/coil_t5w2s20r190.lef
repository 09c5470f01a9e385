# coil_t5w2s20r190, written by luncoil draw from tests/cases/coils/coil_t5w2s20r190.toml
VERSION 5.8 ; 
MACRO coil_t5w2s20r190 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 384 BY 420 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 166.66 0 168.66 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 191 402 193 420 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 215.34 0 217.34 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 220.34 8.85 223.02 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 384 402 ; 
        LAYER Metal2 ;
            RECT 0 18 384 402 ; 
        LAYER Metal3 ;
            RECT 0 18 384 402 ; 
        LAYER Metal4 ;
            RECT 0 18 384 402 ; 
        LAYER Metal5 ;
            RECT 0 18 384 402 ; 
        LAYER TopMetal1 ;
            RECT 0 18 384 402 ; 
        LAYER TopMetal2 ;
            RECT 0 18 384 402 ; 
    END 
END coil_t5w2s20r190 
END LIBRARY 

