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
MACRO minirail__buf_1
    CLASS CORE ;
    FOREIGN minirail__buf_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.84 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 1.84 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 1.84 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 2.03 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.84 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.117 ;
        PORT
            LAYER li1 ;
                RECT 0.915 1.105 1.245 1.275 ;
        END
    END A
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.24115 ;
        PORT
            LAYER li1 ;
                RECT 0.095 0.33 0.425 0.5 ;
                RECT 0.175 1.705 0.345 2.035 ;
                RECT 0.175 0.415 0.345 0.595 ;
                RECT 0.175 0.425 0.345 1.87 ;
                RECT 0.085 0.425 0.415 0.595 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.84 0.085 ;
            RECT 0 2.295 1.84 2.465 ;
            RECT 0.515 1.025 0.685 1.355 ;
            RECT 0.515 1.105 0.685 1.615 ;
            RECT 0.515 1.445 1.585 1.615 ;
            RECT 0.525 1.85 0.855 2.02 ;
            RECT 0.605 0 0.775 0.415 ;
            RECT 0.605 0.25 0.775 0.58 ;
            RECT 0.605 1.935 0.775 2.38 ;
            RECT 1.335 0.33 1.665 0.5 ;
            RECT 1.335 1.85 1.665 2.02 ;
            RECT 1.415 0.415 1.585 1.615 ;
            RECT 1.415 1.445 1.585 1.935 ;
    END
END minirail__buf_1
MACRO minirail__buf_2
    CLASS CORE ;
    FOREIGN minirail__buf_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 2.3 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 2.3 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 2.49 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 2.3 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.1365 ;
        PORT
            LAYER li1 ;
                RECT 1.455 1.105 1.785 1.275 ;
        END
    END A
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.2716 ;
        PORT
            LAYER li1 ;
                RECT 0.715 0.28 0.885 0.61 ;
                RECT 0.715 1.705 0.885 2.035 ;
                RECT 0.715 0.445 0.885 1.275 ;
                RECT 0.715 1.105 0.885 1.87 ;
                RECT 0.555 1.105 0.885 1.275 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ;
            RECT 0 2.295 2.3 2.465 ;
            RECT 0.095 1.785 0.425 1.955 ;
            RECT 0.175 0 0.345 0.445 ;
            RECT 0.175 0.28 0.345 0.61 ;
            RECT 0.175 1.87 0.345 2.38 ;
            RECT 1.055 1.025 1.225 1.355 ;
            RECT 1.055 1.105 1.225 1.615 ;
            RECT 1.055 1.445 2.125 1.615 ;
            RECT 1.065 1.785 1.395 1.955 ;
            RECT 1.145 1.87 1.315 2.38 ;
            RECT 1.525 0 1.695 0.415 ;
            RECT 1.525 0.25 1.695 0.58 ;
            RECT 1.875 0.33 2.205 0.5 ;
            RECT 1.875 1.785 2.205 1.955 ;
            RECT 1.955 0.415 2.125 1.615 ;
            RECT 1.955 1.445 2.125 1.87 ;
    END
END minirail__buf_2
MACRO minirail__buf_4
    CLASS CORE ;
    FOREIGN minirail__buf_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.22 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 3.22 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 3.22 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 3.41 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 3.22 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.1575 ;
        PORT
            LAYER li1 ;
                RECT 2.815 1.025 3.075 1.355 ;
        END
    END A
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.5432 ;
        PORT
            LAYER li1 ;
                RECT 0.64 0.28 0.81 0.61 ;
                RECT 1.5 0.28 1.67 0.61 ;
                RECT 0.64 1.705 0.81 2.035 ;
                RECT 1.5 1.705 1.67 2.035 ;
                RECT 0.64 0.445 0.81 1.275 ;
                RECT 1.5 0.445 1.67 1.275 ;
                RECT 0.64 1.105 0.81 1.87 ;
                RECT 1.5 1.105 1.67 1.87 ;
                RECT 0.64 1.105 1.67 1.275 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0 -0.085 3.22 0.085 ;
            RECT 0 2.295 3.22 2.465 ;
            RECT 0.21 0 0.38 0.445 ;
            RECT 0.21 0.28 0.38 0.61 ;
            RECT 0.21 1.705 0.38 2.035 ;
            RECT 0.21 1.87 0.38 2.38 ;
            RECT 1.07 0 1.24 0.445 ;
            RECT 1.07 0.28 1.24 0.61 ;
            RECT 1.07 1.705 1.24 2.035 ;
            RECT 1.07 1.87 1.24 2.38 ;
            RECT 1.84 1.025 2.01 1.355 ;
            RECT 1.84 1.105 2.01 1.275 ;
            RECT 1.84 1.105 2.645 1.275 ;
            RECT 1.93 0 2.1 0.445 ;
            RECT 1.93 0.28 2.1 0.61 ;
            RECT 1.93 1.705 2.1 2.035 ;
            RECT 1.93 1.87 2.1 2.38 ;
            RECT 2.395 0.36 2.725 0.53 ;
            RECT 2.395 1.745 2.725 1.915 ;
            RECT 2.475 0.445 2.645 1.275 ;
            RECT 2.475 1.105 2.645 1.83 ;
    END
END minirail__buf_4
MACRO minirail__diode_2
    CLASS CORE ANTENNACELL ;
    FOREIGN minirail__diode_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.92 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 0.92 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 0.92 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 1.11 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 0.92 1.1 ;
        END
    END VNB
    PIN DIODE
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.34125 ;
        PORT
            LAYER li1 ;
                RECT 0.095 0.255 0.825 2.125 ;
        END
    END DIODE
    OBS
        LAYER li1 ;
            RECT 0 -0.085 0.92 0.085 ;
            RECT 0 2.295 0.92 2.465 ;
    END
END minirail__diode_2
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
    CLASS CORE ;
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
        ANTENNAGATEAREA 0.1365 ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.025 0.775 1.355 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.24115 ;
        PORT
            LAYER li1 ;
                RECT 0.865 0.33 1.195 0.5 ;
                RECT 0.865 1.785 1.195 1.955 ;
                RECT 0.945 0.415 1.115 1.615 ;
                RECT 0.945 1.445 1.115 1.87 ;
                RECT 0.945 1.445 1.275 1.615 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.095 0.33 0.425 0.5 ;
            RECT 0.175 0 0.345 0.415 ;
            RECT 0.175 1.705 0.345 2.035 ;
            RECT 0.175 1.87 0.345 2.38 ;
    END
END minirail__inv_1
MACRO minirail__inv_2
    CLASS CORE ;
    FOREIGN minirail__inv_2 0 0 ;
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
        ANTENNAGATEAREA 0.291 ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.025 0.435 1.355 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.2716 ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.28 0.775 0.61 ;
                RECT 0.605 1.705 0.775 2.035 ;
                RECT 0.605 0.445 0.775 1.275 ;
                RECT 0.605 1.105 0.775 1.87 ;
                RECT 0.605 1.105 0.935 1.275 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.175 0 0.345 0.445 ;
            RECT 0.175 0.28 0.345 0.61 ;
            RECT 0.175 1.705 0.345 2.035 ;
            RECT 0.175 1.87 0.345 2.38 ;
            RECT 1.035 0 1.205 0.445 ;
            RECT 1.035 0.28 1.205 0.61 ;
            RECT 1.035 1.705 1.205 2.035 ;
            RECT 1.035 1.87 1.205 2.38 ;
    END
END minirail__inv_2
MACRO minirail__inv_4
    CLASS CORE ;
    FOREIGN minirail__inv_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 2.3 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 2.3 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 2.49 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 2.3 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.582 ;
        PORT
            LAYER li1 ;
                RECT 1.025 1.105 1.355 1.275 ;
        END
    END A
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.5432 ;
        PORT
            LAYER li1 ;
                RECT 0.585 0.36 0.915 0.53 ;
                RECT 1.525 0.28 1.695 0.61 ;
                RECT 0.665 1.615 0.835 2.035 ;
                RECT 1.525 1.615 1.695 2.035 ;
                RECT 0.665 0.445 0.835 1.615 ;
                RECT 1.525 0.445 1.695 1.615 ;
                RECT 0.665 1.445 0.835 1.87 ;
                RECT 1.525 1.445 1.695 1.87 ;
                RECT 0.665 1.445 1.695 1.615 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ;
            RECT 0 2.295 2.3 2.465 ;
            RECT 0.175 1.705 0.345 2.035 ;
            RECT 0.175 1.87 0.345 2.38 ;
            RECT 0.235 0 0.405 0.445 ;
            RECT 0.235 0.28 0.405 0.61 ;
            RECT 1.015 1.785 1.345 1.955 ;
            RECT 1.095 0 1.265 0.445 ;
            RECT 1.095 0.28 1.265 0.61 ;
            RECT 1.095 1.87 1.265 2.38 ;
            RECT 1.875 1.785 2.205 1.955 ;
            RECT 1.955 0 2.125 0.445 ;
            RECT 1.955 0.28 2.125 0.61 ;
            RECT 1.955 1.87 2.125 2.38 ;
    END
END minirail__inv_4
MACRO minirail__iso0_1
    CLASS CORE ;
    FOREIGN minirail__iso0_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.3 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 2.3 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 2.3 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 2.49 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 2.3 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.126 ;
        PORT
            LAYER li1 ;
                RECT 1.815 1.105 2.155 1.275 ;
        END
    END A
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.117 ;
        PORT
            LAYER li1 ;
                RECT 0.975 1.105 1.305 1.275 ;
        END
    END EN
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.24115 ;
        PORT
            LAYER li1 ;
                RECT 0.155 0.33 0.485 0.5 ;
                RECT 0.235 1.705 0.405 2.035 ;
                RECT 0.235 0.415 0.405 0.595 ;
                RECT 0.235 0.425 0.405 1.87 ;
                RECT 0.085 0.425 0.415 0.595 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0 -0.085 2.3 0.085 ;
            RECT 0 2.295 2.3 2.465 ;
            RECT 0.575 0.765 0.745 1.275 ;
            RECT 0.575 0.765 2.075 0.935 ;
            RECT 0.575 1.025 0.745 1.355 ;
            RECT 0.665 0 0.835 0.415 ;
            RECT 0.665 0.25 0.835 0.58 ;
            RECT 0.665 1.77 0.835 2.1 ;
            RECT 0.665 1.935 0.835 2.38 ;
            RECT 1.475 0.765 1.645 1.935 ;
            RECT 1.475 1.77 1.645 2.1 ;
            RECT 1.905 0.28 2.075 0.61 ;
            RECT 1.905 0.445 2.075 0.935 ;
            RECT 1.905 1.77 2.075 2.1 ;
            RECT 1.905 1.935 2.075 2.38 ;
    END
END minirail__iso0_1
MACRO minirail__iso1_1
    CLASS CORE ;
    FOREIGN minirail__iso1_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.22 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 3.22 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 3.22 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 3.41 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 3.22 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.117 ;
        PORT
            LAYER li1 ;
                RECT 1.835 1.105 2.165 1.275 ;
        END
    END A
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.117 ;
        PORT
            LAYER li1 ;
                RECT 0.595 1.105 0.925 1.275 ;
        END
    END EN
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.24115 ;
        PORT
            LAYER li1 ;
                RECT 2.795 0.33 3.125 0.5 ;
                RECT 2.875 1.705 3.045 2.035 ;
                RECT 2.875 0.415 3.045 0.595 ;
                RECT 2.875 0.425 3.045 1.87 ;
                RECT 2.745 0.425 3.075 0.595 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0 -0.085 3.22 0.085 ;
            RECT 0 2.295 3.22 2.465 ;
            RECT 0.175 0.33 0.505 0.5 ;
            RECT 0.255 0.415 0.425 0.935 ;
            RECT 0.255 0.765 0.425 1.935 ;
            RECT 0.255 0.765 1.325 0.935 ;
            RECT 0.255 1.77 0.425 2.1 ;
            RECT 0.605 1.85 0.935 2.02 ;
            RECT 0.685 0 0.855 0.415 ;
            RECT 0.685 0.25 0.855 0.58 ;
            RECT 0.685 1.935 0.855 2.38 ;
            RECT 1.155 0.765 1.325 1.275 ;
            RECT 1.155 1.025 1.325 1.355 ;
            RECT 1.415 0.33 1.745 0.5 ;
            RECT 1.495 0.415 1.665 1.615 ;
            RECT 1.495 1.445 2.705 1.615 ;
            RECT 1.845 1.85 2.175 2.02 ;
            RECT 1.925 0.33 2.255 0.5 ;
            RECT 1.925 1.445 2.095 1.935 ;
            RECT 2.005 0 2.175 0.415 ;
            RECT 2.365 1.785 2.695 1.955 ;
            RECT 2.445 1.87 2.615 2.38 ;
            RECT 2.535 1.025 2.705 1.355 ;
            RECT 2.535 1.105 2.705 1.615 ;
    END
END minirail__iso1_1
MACRO minirail__lsbuf_lh_1
    CLASS CORE ;
    FOREIGN minirail__lsbuf_lh_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 8.74 BY 4.76 ;
    SYMMETRY X Y ;
    SITE minirail_dbl_site ;
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 8.74 2.62 ;
        END
    END VPWR
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 8.74 0.24 ;
                RECT 0 4.52 8.74 5 ;
        END
    END VGND
    PIN VDDL
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 1.05 8.74 1.33 ;
        END
    END VDDL
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 8.74 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.405 ;
        PORT
            LAYER li1 ;
                RECT 2.32 1.105 2.65 1.275 ;
        END
    END A
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.26235 ;
        PORT
            LAYER li1 ;
                RECT 8.215 0.33 8.545 0.5 ;
                RECT 8.295 1.665 8.465 1.995 ;
                RECT 8.295 0.415 8.465 0.595 ;
                RECT 8.295 0.425 8.465 1.83 ;
                RECT 8.265 0.425 8.595 0.595 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0 -0.085 8.74 0.085 ;
            RECT 0 4.675 8.74 4.845 ;
            RECT 1.56 2.635 3.155 2.805 ;
            RECT 1.6 1.85 1.93 2.02 ;
            RECT 1.64 1.105 1.81 2.805 ;
            RECT 1.68 1.935 1.85 2.805 ;
            RECT 1.9 0.33 2.23 0.5 ;
            RECT 1.98 0.415 2.15 1.615 ;
            RECT 1.98 1.445 4.595 1.615 ;
            RECT 2.41 0 2.58 0.415 ;
            RECT 2.41 0.25 2.58 0.58 ;
            RECT 2.41 1.445 2.58 1.935 ;
            RECT 2.41 1.77 2.58 2.1 ;
            RECT 2.805 1.85 3.135 2.02 ;
            RECT 2.885 0.32 3.055 0.65 ;
            RECT 2.885 0.485 3.055 0.935 ;
            RECT 2.885 1.935 3.055 2.805 ;
            RECT 3.315 0 3.485 0.485 ;
            RECT 3.315 0.32 3.485 0.65 ;
            RECT 3.745 0.32 3.915 0.65 ;
            RECT 3.745 0.485 3.915 0.935 ;
            RECT 4.425 1.025 4.595 1.355 ;
            RECT 4.425 1.105 4.595 1.615 ;
            RECT 4.545 2.295 8.74 2.465 ;
            RECT 4.595 0.4 4.925 0.57 ;
            RECT 4.675 0 4.845 0.485 ;
            RECT 4.685 1.85 5.015 2.02 ;
            RECT 4.765 0.765 4.935 1.935 ;
            RECT 5.105 0.32 5.275 0.65 ;
            RECT 5.105 0.485 5.275 1.275 ;
            RECT 5.105 1.105 7.515 1.275 ;
            RECT 5.535 0 5.705 0.485 ;
            RECT 5.535 0.32 5.705 0.65 ;
            RECT 5.885 0.4 6.215 0.57 ;
            RECT 5.965 0.485 6.135 1.275 ;
            RECT 6.405 0.33 6.735 0.5 ;
            RECT 6.485 0.415 6.655 0.935 ;
            RECT 6.56 1.105 6.89 1.275 ;
            RECT 6.64 1.105 6.81 1.275 ;
            RECT 6.915 0 7.085 0.415 ;
            RECT 6.915 0.25 7.085 0.58 ;
            RECT 6.915 1.77 7.085 2.1 ;
            RECT 6.915 1.935 7.085 2.38 ;
            RECT 7.265 0.33 7.595 0.5 ;
            RECT 7.265 1.85 7.595 2.02 ;
            RECT 7.345 0.415 7.515 1.275 ;
            RECT 7.345 1.105 7.515 1.935 ;
            RECT 7.685 0.765 7.855 1.275 ;
            RECT 7.685 1.025 7.855 1.355 ;
            RECT 7.865 0 8.035 0.415 ;
            RECT 7.865 0.25 8.035 0.58 ;
            RECT 7.865 1.665 8.035 1.995 ;
            RECT 7.865 1.83 8.035 2.38 ;
            RECT 8.425 2.38 8.595 2.885 ;
        LAYER met1 ;
            RECT 1.215 1.06 1.87 1.32 ;
            RECT 2.825 0.735 7.915 0.965 ;
    END
END minirail__lsbuf_lh_1
MACRO minirail__nand2_1
    CLASS CORE ;
    FOREIGN minirail__nand2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.84 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 1.84 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 1.84 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 2.03 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.84 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.1725 ;
        PORT
            LAYER li1 ;
                RECT 1.355 1.105 1.695 1.275 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.1725 ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.025 0.845 1.355 ;
        END
    END B
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.3142 ;
        PORT
            LAYER li1 ;
                RECT 1.365 0.41 1.695 0.58 ;
                RECT 1.015 1.665 1.185 1.995 ;
                RECT 1.445 0.495 1.615 0.935 ;
                RECT 1.015 0.765 1.185 1.83 ;
                RECT 1.015 0.765 1.615 0.935 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.84 0.085 ;
            RECT 0 2.295 1.84 2.465 ;
            RECT 0.175 0 0.345 0.495 ;
            RECT 0.175 0.33 0.345 0.66 ;
            RECT 0.175 1.665 0.345 1.995 ;
            RECT 0.175 1.83 0.345 2.38 ;
            RECT 1.445 1.665 1.615 1.995 ;
            RECT 1.445 1.83 1.615 2.38 ;
    END
END minirail__nand2_1
MACRO minirail__nor2_1
    CLASS CORE ;
    FOREIGN minirail__nor2_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.84 BY 2.38 ;
    SYMMETRY X Y ;
    SITE minirail_site ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 -0.24 1.84 0.24 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0 2.14 1.84 2.62 ;
        END
    END VPWR
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.19 1.1 2.03 2.57 ;
        END
    END VPB
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 1.84 1.1 ;
        END
    END VNB
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.1485 ;
        PORT
            LAYER li1 ;
                RECT 0.995 1.025 1.235 1.355 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.1485 ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.105 0.485 1.275 ;
        END
    END B
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.26775 ;
        PORT
            LAYER li1 ;
                RECT 0.575 0.33 0.905 0.5 ;
                RECT 0.225 1.665 0.395 1.995 ;
                RECT 0.655 0.415 0.825 1.615 ;
                RECT 0.225 1.445 0.395 1.83 ;
                RECT 0.225 1.445 0.825 1.615 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.84 0.085 ;
            RECT 0 2.295 1.84 2.465 ;
            RECT 0.175 0 0.345 0.415 ;
            RECT 0.175 0.25 0.345 0.58 ;
            RECT 1.085 0 1.255 0.415 ;
            RECT 1.085 0.25 1.255 0.58 ;
            RECT 1.085 1.665 1.255 1.995 ;
            RECT 1.085 1.83 1.255 2.38 ;
    END
END minirail__nor2_1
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
MACRO minirail__tie_1
    CLASS CORE ;
    FOREIGN minirail__tie_1 0 0 ;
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
    PIN HI
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.054 ;
        ANTENNADIFFAREA 0.2919 ;
        PORT
            LAYER li1 ;
                RECT 0.965 1.77 1.135 2.1 ;
                RECT 0.965 1.025 1.135 1.355 ;
                RECT 0.965 1.105 1.135 1.935 ;
                RECT 0.965 1.105 1.135 1.275 ;
                RECT 0.965 1.105 1.295 1.275 ;
        END
    END HI
    PIN LO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.063 ;
        ANTENNADIFFAREA 0.225 ;
        PORT
            LAYER li1 ;
                RECT 0.095 0.33 0.425 0.5 ;
                RECT 0.235 1.025 0.405 1.355 ;
                RECT 0.175 0.415 0.345 0.595 ;
                RECT 0.235 0.425 0.405 1.275 ;
                RECT 0.085 0.425 0.415 0.595 ;
        END
    END LO
    OBS
        LAYER li1 ;
            RECT 0 -0.085 1.38 0.085 ;
            RECT 0 2.295 1.38 2.465 ;
            RECT 0.175 1.77 0.345 2.1 ;
            RECT 0.175 1.935 0.345 2.38 ;
            RECT 0.965 0 1.135 0.415 ;
            RECT 0.965 0.25 1.135 0.58 ;
    END
END minirail__tie_1
END LIBRARY

