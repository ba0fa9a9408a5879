VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ripple4 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 51840 16800 ) ;
COMPONENTS 1 ;
    - bit0 evt_ema_1 + PLACED ( 6240 4200 ) N ;
END COMPONENTS
END DESIGN
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN ripple8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 62400 25200 ) ;
COMPONENTS 1 ;
    - bit0 evt_ema_1 + PLACED ( 6240 4200 ) N ;
END COMPONENTS
END DESIGN
