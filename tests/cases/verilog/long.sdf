// Test input for tests/views/proof.test, written for the project:
// case_inv of views.lib with a rise delay longer than the testbench window
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "case_inv")
  (PROGRAM "lacet")
  (DIVIDER /)
  (VOLTAGE 1.8)
  (TEMPERATURE 25.0)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "case_inv")
    (INSTANCE dut)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (20.000000) (0.090000))
      )
    )
  )
)
