* Made-up netlist whose last subcircuit has no .ends

.subckt TINYINV VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt TINYBUF VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
