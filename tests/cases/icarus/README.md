# Icarus back-annotation cases

Made-up inputs for tests/test_icarus.py. No delay here comes from a characterisation run. The cell models have the form of the built ones (`timescale 1ps/1fs, gate primitives, one parallel path for each input) with made-up specify delays, and every SDF names its own content on its first line.

You make every file here again with `python3 tests/cases/icarus/generate.py`, which needs no tool. tests/test_icarus.py runs the generator into a scratch folder and fails when any file differs from the one committed here.

## COND entries

Icarus 13 parses every COND IOPATH entry, warns "COND not supported" (when vvp runs with -sdf-warn or -sdf-verbose, and silently otherwise) and applies none of them. It annotates the arc's unconditional IOPATH, whether that entry stands before or after the arc's COND entries. On one XOR2xp5_ASAP7_75t_R, A to Y took 20 ps rising and 30 ps falling with B low and with B high, where the COND entries hold 60 and 70 ps for B low and 40 and 50 ps for B high. B to Y took 25 and 35 ps, against COND values of 65 and 75 ps for A low and 45 and 55 ps for A high. Both orders of the entries gave these same delays. With the unconditional entries left out, the cell kept its model's own specify delays (80 and 90 ps for A, 85 and 95 ps for B), so a COND entry never stands in for a missing unconditional one. The back-annotation check therefore sums the unconditional IOPATH values along each path.

## Pulses

Icarus delays a cell's output change by the IOPATH value of the input that changed last, taking the smaller value where several inputs changed at the same time. Every pending output event puts out the value computed last. A pulse that ends before its first event fires is therefore never seen, and when an output changes more than once, its final value appears at its first pending event. In pulse_short.sdf, y = a ^ !a gets no transition when a toggles, and z rises 22 ps after a falls with b high (10 ps through u0, then the 12 ps B1 value of u3), although the change that settles z arrives through u2 and is due at 32 ps. In pulse_long.sdf, y pulses low at 30 ps and back high at 65 ps. The timing evaluation of the check follows the same rule, and the comparison fails on any transition that differs.

## Files

| file | contents |
|---|---|
| one_xor.v | one XOR2xp5_ASAP7_75t_R (u1) between ports a, b and y |
| unconditional_first.sdf | u1 with each unconditional IOPATH ahead of its two COND entries, INTERCONNECT all 0 |
| cond_first.sdf | the same entries with each unconditional IOPATH after its COND entries |
| cond_only.sdf | the COND entries alone |
| interconnect.sdf | unconditional_first.sdf with INTERCONNECT values of 3 and 4 ps (a), 5 and 6 ps (b) and 1 and 2 ps (y), rise and fall |
| pulse.v | u0 (INVx1) on a, u1 (XOR2xp5) on a and its inverse, u2 (INVx1) after u0, u3 (AOI22xp33) on a, b, u0 and u2 |
| pulse_short.sdf, pulse_long.sdf | delays of pulse.v, with u0 at 10 ps and at 40 ps |
| XOR2xp5_ASAP7_75t_R.v, INVx1_ASAP7_75t_R.v, AOI22xp33_ASAP7_75t_R.v | cell models with made-up specify delays |
