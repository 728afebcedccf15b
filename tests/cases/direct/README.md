# Direct-mode test inputs

Made-up indices for tests/test_direct.py, in the form of the models file of a compact build. The cell's indices are 2 by 2, and arc A has indices of its own, 3 by 3, that hold the cell's. Only the fields that direct mode reads are present, and no number here comes from a fit. The test runs ngspice at every point of these indices.
