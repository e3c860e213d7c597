VERSION 5.8 ;
DESIGN rasinel_case_block ;
UNITS DISTANCE MICRONS 1000 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 17760 18900 ) N ;
    - _10_ sg13g2_nand2_1 + PLACED ( 18720 18900 ) N ;
    - _11_ sg13g2_decap_4 + SOURCE DIST + PLACED ( 20640 18900 ) N ;
    - first.flop rasinel_sccerrb_1 + PLACED ( 22560 18900 ) N ;
    - second.flop rasinel_sccerrb_1 + PLACED ( 22560 22680 ) FS ;
END DESIGN
