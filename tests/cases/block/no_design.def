VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 51840 16800 ) ;
COMPONENTS 1 ;
    - bit0 evt_ema_1 + PLACED ( 6240 4200 ) N ;
END COMPONENTS
END DESIGN
