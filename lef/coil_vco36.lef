# coil_vco36, written by luncoil draw from designs/vco36.sized.toml
VERSION 5.8 ; 
MACRO coil_vco36 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 395.3 BY 413.3 ;
    PIN LA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 154.905 0 166.605 18 ; 
        END 
    END LA 
    PIN LC 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 191.8 0 203.5 18 ; 
        END 
    END LC 
    PIN LB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 228.695 0 240.395 18 ; 
        END 
    END LB 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 243.395 8.85 246.075 9.15 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0 18 395.3 413.3 ; 
        LAYER Metal2 ;
            RECT 0 18 395.3 413.3 ; 
        LAYER Metal3 ;
            RECT 0 18 395.3 413.3 ; 
        LAYER Metal4 ;
            RECT 0 18 395.3 413.3 ; 
        LAYER Metal5 ;
            RECT 0 18 395.3 413.3 ; 
        LAYER TopMetal1 ;
            RECT 0 18 395.3 413.3 ; 
        LAYER TopMetal2 ;
            RECT 0 18 395.3 413.3 ; 
    END 
END coil_vco36 
END LIBRARY 

