# coil_vco36, written by luncoil draw from designs/vco36.sized.toml
VERSION 5.8 ; 
MACRO coil_vco36 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 386.32 BY 404.32 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 154.405 0 166.835 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 186.945 0 199.375 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 219.485 0 231.915 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 234.915 8.85 237.595 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 386.32 404.32 ; 
        LAYER Metal2 ;
            RECT 0 18 386.32 404.32 ; 
        LAYER Metal3 ;
            RECT 0 18 386.32 404.32 ; 
        LAYER Metal4 ;
            RECT 0 18 386.32 404.32 ; 
        LAYER Metal5 ;
            RECT 0 18 386.32 404.32 ; 
        LAYER TopMetal1 ;
            RECT 0 18 386.32 404.32 ; 
        LAYER TopMetal2 ;
            RECT 0 18 386.32 404.32 ; 
    END 
END coil_vco36 
END LIBRARY 

