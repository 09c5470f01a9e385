# coil_t2w6r50, written by luncoil draw from tests/cases/coils/coil_t2w6r50.toml
VERSION 5.8 ; 
MACRO coil_t2w6r50 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 104 BY 122 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 41 0 47 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 49 0 55 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 57 0 63 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 66 8.85 68.68 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 104 122 ; 
        LAYER Metal2 ;
            RECT 0 18 104 122 ; 
        LAYER Metal3 ;
            RECT 0 18 104 122 ; 
        LAYER Metal4 ;
            RECT 0 18 104 122 ; 
        LAYER Metal5 ;
            RECT 0 18 104 122 ; 
        LAYER TopMetal1 ;
            RECT 0 18 104 122 ; 
        LAYER TopMetal2 ;
            RECT 0 18 104 122 ; 
    END 
END coil_t2w6r50 
END LIBRARY 

