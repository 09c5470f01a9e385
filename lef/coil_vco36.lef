# coil_vco36, written by luncoil draw from designs/vco36.sized.toml
VERSION 5.8 ; 
MACRO coil_vco36 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 322.54 BY 340.54 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 130.73 0 138.82 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 157.225 0 165.315 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 183.72 0 191.81 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 194.81 8.85 197.49 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 322.54 340.54 ; 
        LAYER Metal2 ;
            RECT 0 18 322.54 340.54 ; 
        LAYER Metal3 ;
            RECT 0 18 322.54 340.54 ; 
        LAYER Metal4 ;
            RECT 0 18 322.54 340.54 ; 
        LAYER Metal5 ;
            RECT 0 18 322.54 340.54 ; 
        LAYER TopMetal1 ;
            RECT 0 18 322.54 340.54 ; 
        LAYER TopMetal2 ;
            RECT 0 18 322.54 340.54 ; 
    END 
END coil_vco36 
END LIBRARY 

