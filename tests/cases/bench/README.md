# Bench test inputs

Made-up test inputs for tests/test_bench.py. TINYx1 is not a kit cell, and no number here comes from a run.
