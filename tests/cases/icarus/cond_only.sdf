// Made by tests/cases/icarus/generate.py: made-up delays, COND entries and no unconditional IOPATH, INTERCONNECT all 0
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "one_xor")
 (DIVIDER /)
 (VOLTAGE 0.700::0.700)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "one_xor")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT b u1/B (0.0000::0.0000) (0.0000::0.0000))
    (INTERCONNECT u1/Y y (0.0000::0.0000) (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "XOR2xp5_ASAP7_75t_R")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b1
     (IOPATH A Y (40.0000::40.0000) (50.0000::50.0000)))
    (COND B == 1'b0
     (IOPATH A Y (60.0000::60.0000) (70.0000::70.0000)))
    (COND A == 1'b1
     (IOPATH B Y (45.0000::45.0000) (55.0000::55.0000)))
    (COND A == 1'b0
     (IOPATH B Y (65.0000::65.0000) (75.0000::75.0000)))
   )
  )
 )
)
