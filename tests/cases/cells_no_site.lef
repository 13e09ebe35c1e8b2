VERSION 5.7 ;
SITE OtherSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END OtherSite

MACRO cell_a
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END cell_a

MACRO cell_b
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  PIN VDD
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN VSS
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
END cell_b
END LIBRARY
