VERSION 5.7 ;

MACRO kit_nand2
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END kit_nand2

MACRO kit_nosize
  CLASS CORE ;
END kit_nosize

MACRO kit_badsize
  CLASS CORE ;
  SIZE 1.92 BY wide ;
END kit_badsize

END LIBRARY
