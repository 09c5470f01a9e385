# coil, written by luncoil draw from designs/coil.toml
VERSION 5.8 ; 
MACRO coil ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 154 BY 172 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 60 0 70 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 72 0 82 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 84 0 94 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 97 8.85 99.68 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 154 172 ; 
        LAYER Metal2 ;
            RECT 0 18 154 172 ; 
        LAYER Metal3 ;
            RECT 0 18 154 172 ; 
        LAYER Metal4 ;
            RECT 0 18 154 172 ; 
        LAYER Metal5 ;
            RECT 0 18 154 172 ; 
        LAYER TopMetal1 ;
            RECT 0 18 154 172 ; 
        LAYER TopMetal2 ;
            RECT 0 18 154 172 ; 
    END 
END coil 
END LIBRARY 

