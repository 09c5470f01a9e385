# coil_t2w29p99s2r198, written by luncoil draw from tests/cases/coils/coil_t2w29p99s2r198.toml
VERSION 5.8 ; 
MACRO coil_t2w29p99s2r198 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 400 BY 418 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 153.015 0 183.005 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 185.005 0 214.995 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 216.995 0 246.985 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 249.985 8.85 252.665 9.15 ; 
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
END coil_t2w29p99s2r198 
END LIBRARY 

