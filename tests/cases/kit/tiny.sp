* Made-up extracted netlist for the subcircuit reader tests

.subckt PM_TINYINV%DEEP vss 1 2
r1 1 2 3.5 $w=1e-08 $l=2e-08 $layer=M1 $X=0.1 $Y=0.2
.ends

.subckt PM_TINYINV%A vss 3 1 2
c1 1 vss 0.01f $X=0.1 $Y=0.2
r1 3 1 5.0 $w=1e-08 $l=2e-08 $layer=M1
+ $X=0.1 $Y=0.2 $X2=0.1 $Y2=0.3
r2 1 2 7.5
.ends

.subckt PM_TINYINV%Y vss 1 2
+ 3
c1 1 vss 0.02f $X=0.2 $Y=0.1
x_deep 2 3 vss PM_TINYINV%DEEP
.ends

.subckt PM_TINYNAND%A vss 1 2
r1 1 2 9.0
.ends

* Cell with ports in an unusual order and a continued port list
.subckt TINYINV A VSS VDD
+ Y
*
* A A
*
M0 N_Y_1 N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_Y_2 N_M1_g VDD VDD pmos_rvt L=2e-08
+ W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.189
x_PM_TINYINV%A vss A N_M0_g N_M1_g PM_TINYINV%A
x_PM_TINYINV%Y vss Y N_Y_1 N_Y_2
+ PM_TINYINV%Y
cc_1 N_Y_1 N_M0_g 0.002f $X=0.1 $Y=0.1
.ends

.subckt TINYNAND VSS VDD A B Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_TINYNAND%A vss A N_A_1 PM_TINYNAND%A
.ends

.subckt TINYNONFIN VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08
.ends

.subckt TINYLOST VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_TINYLOST%A vss A N_A_1 PM_TINYLOST%A
.ends
