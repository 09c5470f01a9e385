# coil_t2w20r150, written by luncoil draw from tests/cases/coils/coil_t2w20r150.toml
VERSION 5.8 ; 
MACRO coil_t2w20r150 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 304 BY 322 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 120 0 140 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 142 0 162 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 164 0 184 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 187 8.85 189.68 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 304 322 ; 
        LAYER Metal2 ;
            RECT 0 18 304 322 ; 
        LAYER Metal3 ;
            RECT 0 18 304 322 ; 
        LAYER Metal4 ;
            RECT 0 18 304 322 ; 
        LAYER Metal5 ;
            RECT 0 18 304 322 ; 
        LAYER TopMetal1 ;
            RECT 0 18 304 322 ; 
        LAYER TopMetal2 ;
            RECT 0 18 304 322 ; 
    END 
END coil_t2w20r150 
END LIBRARY 

