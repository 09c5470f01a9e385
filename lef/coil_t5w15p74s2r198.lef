# coil_t5w15p74s2r198, written by luncoil draw from tests/cases/coils/coil_t5w15p74s2r198.toml
VERSION 5.8 ; 
MACRO coil_t5w15p74s2r198 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 400 BY 436 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 153.92 0 169.66 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 192.13 418 207.87 436 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 230.34 0 246.08 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 249.08 8.85 251.76 9.15 ; 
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
END coil_t5w15p74s2r198 
END LIBRARY 

