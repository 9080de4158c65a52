(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "release_top")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (TIMESCALE 100ps)
 (CELL
  (CELLTYPE "release_top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT rst_n flop/RESET_B (0.000000::0.000000))
    (INTERCONNECT set_n flop/SET_B (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_sdfbbp_1")
  (INSTANCE flop)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (3.27794::3.27794) (2.80204::2.80204))
    (IOPATH SET_B Q (1.67939::1.67939))
   )
  )
  (TIMINGCHECK
    (RECOVERY (posedge SET_B) (posedge CLK) (0.29396::0.29396))
    (WIDTH (negedge SET_B) (1.39013::1.39013))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbp_2")
  (INSTANCE plain)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (2.44944::2.44944) (2.13127::2.13127))
   )
  )
 )
)
