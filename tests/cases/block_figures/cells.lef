VERSION 5.7 ;
MACRO ru_cnt_bit_1
  SIZE 22.56 BY 3.78 ;
END ru_cnt_bit_1
MACRO ru_culg_nand3_1
  SIZE 5.28 BY 3.78 ;
END ru_culg_nand3_1
MACRO sg13g2_dlhq_1
  SIZE 7.68 BY 3.78 ;
END sg13g2_dlhq_1
MACRO sg13g2_fill_2
  SIZE 0.96 BY 3.78 ;
END sg13g2_fill_2
END LIBRARY
