# coil_t4w3s6r160, written by luncoil draw from tests/cases/coils/coil_t4w3s6r160.toml
VERSION 5.8 ; 
MACRO coil_t4w3s6r160 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 324 BY 342 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 146.745 0 149.745 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 160.5 0 163.5 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 174.255 0 177.255 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 180.255 8.85 182.935 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 324 342 ; 
        LAYER Metal2 ;
            RECT 0 18 324 342 ; 
        LAYER Metal3 ;
            RECT 0 18 324 342 ; 
        LAYER Metal4 ;
            RECT 0 18 324 342 ; 
        LAYER Metal5 ;
            RECT 0 18 324 342 ; 
        LAYER TopMetal1 ;
            RECT 0 18 324 342 ; 
        LAYER TopMetal2 ;
            RECT 0 18 324 342 ; 
    END 
END coil_t4w3s6r160 
END LIBRARY 

