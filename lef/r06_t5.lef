# r06_t5, written by luncoil draw from tests/cases/coils/r06_t5.toml
VERSION 5.8 ; 
MACRO r06_t5 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 261.76 BY 399.12 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 117.515 0 119.935 68.68 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 129.67 330.44 132.09 399.12 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 141.825 0 144.245 68.68 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 147.245 34.19 149.925 34.49 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 68.68 261.76 330.44 ; 
        LAYER Metal2 ;
            RECT 0 68.68 261.76 330.44 ; 
        LAYER Metal3 ;
            RECT 0 68.68 261.76 330.44 ; 
        LAYER Metal4 ;
            RECT 0 68.68 261.76 330.44 ; 
        LAYER Metal5 ;
            RECT 0 68.68 261.76 330.44 ; 
        LAYER TopMetal1 ;
            RECT 0 68.68 261.76 330.44 ; 
        LAYER TopMetal2 ;
            RECT 0 68.68 261.76 330.44 ; 
    END 
END r06_t5 
END LIBRARY 

