# Histogram test inputs

Made-up test inputs for tests/test_histograms.py. TINYx1 is not a kit cell, and no number here comes from a run or from a kit table.
