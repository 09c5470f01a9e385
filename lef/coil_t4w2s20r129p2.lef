# coil_t4w2s20r129p2, written by luncoil draw from tests/cases/coils/coil_t4w2s20r129p2.toml
VERSION 5.8 ; 
MACRO coil_t4w2s20r129p2 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 262.4 BY 280.4 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 105.86 0 107.86 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 130.2 0 132.2 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 154.54 0 156.54 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 159.54 8.85 162.22 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 262.4 280.4 ; 
        LAYER Metal2 ;
            RECT 0 18 262.4 280.4 ; 
        LAYER Metal3 ;
            RECT 0 18 262.4 280.4 ; 
        LAYER Metal4 ;
            RECT 0 18 262.4 280.4 ; 
        LAYER Metal5 ;
            RECT 0 18 262.4 280.4 ; 
        LAYER TopMetal1 ;
            RECT 0 18 262.4 280.4 ; 
        LAYER TopMetal2 ;
            RECT 0 18 262.4 280.4 ; 
    END 
END coil_t4w2s20r129p2 
END LIBRARY 

