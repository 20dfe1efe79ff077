VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN uses_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
COMPONENTS 5 ;
    - counter_bit_0 ru_cnt_bit_1 + PLACED ( 1000 3780 ) N ;
    - counter_bit_1 ru_cnt_bit_1 + PLACED ( 1000 7560 ) FS ;
    - enable_gate ru_culg_nand3_1
      + PLACED ( 24000 3780 ) N ;
    - sync_master sg13g2_dlhq_1 + PLACED ( 24000 7560 ) FS ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 30000 7560 ) FS ;
END COMPONENTS
END DESIGN
