# coil_vco36, written by luncoil draw from designs/vco36.sized.toml
VERSION 5.8 ; 
MACRO coil_vco36 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 335.12 BY 371.12 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 131.12 0 142.7 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 161.77 353.12 173.35 371.12 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 192.42 0 204 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 207 8.85 209.68 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 335.12 353.12 ; 
        LAYER Metal2 ;
            RECT 0 18 335.12 353.12 ; 
        LAYER Metal3 ;
            RECT 0 18 335.12 353.12 ; 
        LAYER Metal4 ;
            RECT 0 18 335.12 353.12 ; 
        LAYER Metal5 ;
            RECT 0 18 335.12 353.12 ; 
        LAYER TopMetal1 ;
            RECT 0 18 335.12 353.12 ; 
        LAYER TopMetal2 ;
            RECT 0 18 335.12 353.12 ; 
    END 
END coil_vco36 
END LIBRARY 

