MACRO sg13g2_inv_1
  CLASS CORE ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN A
    DIRECTION INPUT ;
  END A
END sg13g2_inv_1
MACRO sg13g2_nand2_1
  CLASS CORE ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
END sg13g2_nand2_1
MACRO sg13g2_lgcp_1
  CLASS CORE ;
  PIN GATE
    DIRECTION INPUT ;
  END GATE
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
  END CLK
  PIN GCLK
    DIRECTION OUTPUT ;
  END GCLK
END sg13g2_lgcp_1
MACRO sg13g2_fill_1
  CLASS CORE SPACER ;
END sg13g2_fill_1
