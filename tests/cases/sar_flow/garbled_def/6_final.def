VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sar ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 80000 80000 ) ;
NETS 5 ;
    - _000_ ( trim\[0\]$_DFFE_PN0P_ D ) ( _064_ Y ) + USE SIGNAL
      + ROUTED met2 ( 43010 33490 ) ( * 36210 )
      NEW li1 ( 43010 33490 ) L1M1_PR_MR
      NEW met1 ( 43010 36210 ) M1M2_PR ;
    - _001_ ( trial_bit\[0\]$_DFFE_PN0N_ D ) ( _066_ X ) ( _070_ A ) + USE SIGNAL ;
    - cal_done ( PIN cal_done ) ( output10 X ) + USE SIGNAL ;
    - sar_clk ( PIN sar_clk ) ( clkbuf_0_sar_clk A ) + USE CLOCK
      + ROUTED met3 ( 40000 0 ) ( * 20000 )
      NEW met2 ( 40000 20000 ) M2M3_PR ;
END NETS
END DESIGN
