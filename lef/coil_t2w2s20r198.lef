# coil_t2w2s20r198, written by luncoil draw from tests/cases/coils/coil_t2w2s20r198.toml
VERSION 5.8 ; 
MACRO coil_t2w2s20r198 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 400 BY 418 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 177 0 179 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 199 0 201 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 221 0 223 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 226 8.85 228.68 9.15 ; 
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
END coil_t2w2s20r198 
END LIBRARY 

