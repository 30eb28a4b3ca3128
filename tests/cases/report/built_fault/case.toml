[[fault]]
name = "mux2i_1_tables_swapped"
patch = "tests/faults/mux2i_swapped.patch"
fails = "arcs"
