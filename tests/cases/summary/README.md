Made-up inputs for tests/test_summary.py. The numbers are test values, not results of any run.
