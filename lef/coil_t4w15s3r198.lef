# coil_t4w15s3r198, written by luncoil draw from tests/cases/coils/coil_t4w15s3r198.toml
VERSION 5.8 ; 
MACRO coil_t4w15s3r198 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 400 BY 404 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 155.005 0 170.005 4 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 192.5 0 207.5 4 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 229.995 0 244.995 4 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 247.995 1.85 250.675 2.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 4 400 404 ; 
        LAYER Metal2 ;
            RECT 0 4 400 404 ; 
        LAYER Metal3 ;
            RECT 0 4 400 404 ; 
        LAYER Metal4 ;
            RECT 0 4 400 404 ; 
        LAYER Metal5 ;
            RECT 0 4 400 404 ; 
        LAYER TopMetal1 ;
            RECT 0 4 400 404 ; 
        LAYER TopMetal2 ;
            RECT 0 4 400 404 ; 
    END 
END coil_t4w15s3r198 
END LIBRARY 

