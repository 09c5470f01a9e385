# coil_t3w2s2r31p47, written by luncoil draw from tests/cases/coils/coil_t3w2s2r31p47.toml
VERSION 5.8 ; 
MACRO coil_t3w2s2r31p47 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 66.94 BY 102.94 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 24.585 0 26.585 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 32.47 84.94 34.47 102.94 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 40.355 0 42.355 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 45.355 8.85 48.035 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 66.94 84.94 ; 
        LAYER Metal2 ;
            RECT 0 18 66.94 84.94 ; 
        LAYER Metal3 ;
            RECT 0 18 66.94 84.94 ; 
        LAYER Metal4 ;
            RECT 0 18 66.94 84.94 ; 
        LAYER Metal5 ;
            RECT 0 18 66.94 84.94 ; 
        LAYER TopMetal1 ;
            RECT 0 18 66.94 84.94 ; 
        LAYER TopMetal2 ;
            RECT 0 18 66.94 84.94 ; 
    END 
END coil_t3w2s2r31p47 
END LIBRARY 

