// Made by tests/cases/icarus/generate.py: made-up delays, u0 takes 40 ps
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "pulse")
 (DIVIDER /)
 (VOLTAGE 0.700::0.700)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "INVx1_ASAP7_75t_R")
  (INSTANCE u0)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (40.0000::40.0000) (40.0000::40.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "XOR2xp5_ASAP7_75t_R")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (20.0000::20.0000) (30.0000::30.0000))
    (IOPATH B Y (25.0000::25.0000) (35.0000::35.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "INVx1_ASAP7_75t_R")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (7.0000::7.0000) (9.0000::9.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "AOI22xp33_ASAP7_75t_R")
  (INSTANCE u3)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (50.0000::50.0000) (60.0000::60.0000))
    (IOPATH A2 Y (21.0000::21.0000) (22.0000::22.0000))
    (IOPATH B1 Y (11.0000::11.0000) (12.0000::12.0000))
    (IOPATH B2 Y (13.0000::13.0000) (14.0000::14.0000))
   )
  )
 )
)
