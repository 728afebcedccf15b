// Made by tests/cases/sdf/generate.py with OpenSTA from made-up libraries and made_up_sdf_top.v, then changed from good.sdf: TEMPERATURE of the ss corner
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "made_up_sdf_top")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 0.700::0.700)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 100.000::100.000)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "made_up_sdf_top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.0000::0.0000))
    (INTERCONNECT a u4/B (0.0000::0.0000))
    (INTERCONNECT b u1/B (0.0000::0.0000))
    (INTERCONNECT c u3/B (0.0000::0.0000))
    (INTERCONNECT u1/Y u2\[0\]/A (0.0000::0.0000))
    (INTERCONNECT u1/Y u3/A (0.0000::0.0000))
    (INTERCONNECT u2\[0\]/Y y (0.0000::0.0000))
    (INTERCONNECT u3/Y u4/A (0.0000::0.0000))
    (INTERCONNECT u4/Y z (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "MADEUP_XOR2")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0
     (IOPATH A Y (21.1223::21.1223) (18.1595::18.1595)))
    (COND B == 1'b1
     (IOPATH A Y (22.1223::22.1223) (19.1595::19.1595)))
    (IOPATH A Y (23.6223::23.6223) (20.6595::20.6595))
    (COND A == 1'b0
     (IOPATH B Y (21.7223::21.7223) (18.7595::18.7595)))
    (COND A == 1'b1
     (IOPATH B Y (22.7223::22.7223) (19.7595::19.7595)))
    (IOPATH B Y (24.2223::24.2223) (21.2595::21.2595))
   )
  )
 )
 (CELL
  (CELLTYPE "MADEUP_INV")
  (INSTANCE u2\[0\])
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (36.9289::38.1580) (32.5091::33.6142))
   )
  )
 )
 (CELL
  (CELLTYPE "MADEUP_NAND2")
  (INSTANCE u3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (19.8804::20.8049) (18.2484::19.0540))
    (IOPATH B Y (18.7434::18.7434) (16.1620::16.1620))
   )
  )
 )
 (CELL
  (CELLTYPE "MADEUP_XOR2")
  (INSTANCE u4)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0
     (IOPATH A Y (37.9622::39.1467) (30.6001::32.0745)))
    (COND B == 1'b1
     (IOPATH A Y (37.5026::39.1424) (32.9124::33.9774)))
    (IOPATH A Y (39.0026::40.6424) (34.4124::35.4774))
    (COND A == 1'b0
     (IOPATH B Y (36.0868::36.0868) (30.2868::30.2868)))
    (COND A == 1'b1
     (IOPATH B Y (37.0868::37.0868) (31.2868::31.2868)))
    (IOPATH B Y (38.5868::38.5868) (32.7868::32.7868))
   )
  )
 )
)
