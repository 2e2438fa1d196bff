VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE minirail_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.46 BY 2.38 ;
END minirail_site
SITE minirail_dbl_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.46 BY 4.76 ;
END minirail_dbl_site
MACRO minirail__fill_1
    CLASS CORE SPACER ;
    FOREIGN minirail__fill_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.46 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 0.46 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 0.46 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 0.65 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 0.46 1.1 ;
        END
    END VNB
    OBS
        LAYER li1 ;
            RECT 0 -0.085 0.46 0.085 ;
            RECT 0 2.295 0.46 2.465 ;
    END
END minirail__fill_1
MACRO minirail__inv_1
    CLASS CORE  ;
    FOREIGN minirail__inv_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.38 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 1.38 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 1.38 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 1.57 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.38 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.025 0.85 1.355 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.815 0.33 1.145 0.5 ;
                RECT 1.02 1.705 1.19 2.035 ;
                RECT 0.895 0.415 1.065 0.595 ;
                RECT 1.02 0.425 1.19 1.87 ;
                RECT 0.895 0.425 1.235 0.595 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.095 1.785 0.425 1.955 ;
            RECT 0.175 0 0.345 0.415 ;
            RECT 0.175 0.25 0.345 0.58 ;
            RECT 0.175 1.87 0.345 2.38 ;
    END
END minirail__inv_1
MACRO minirail__tap_1
    CLASS CORE WELLTAP ;
    FOREIGN minirail__tap_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.46 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 0.46 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 0.46 2.62 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0 -0.085 0.46 0.085 ;
            RECT 0 2.295 0.46 2.465 ;
            RECT 0.145 0 0.315 0.505 ;
            RECT 0.145 1.875 0.315 2.38 ;
    END
END minirail__tap_1
END LIBRARY

