VERSION 5.8 ;
DESIGN ripple4 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 51840 16800 ) ;
END DESIGN
