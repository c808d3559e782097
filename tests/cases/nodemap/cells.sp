* Node map cases, extracted side

.subckt PM_nokit_LAT%CLK vss 5 1 2 3 4
c1 4 vss 0.002f
r1 5 4 1.2
r2 1 4 3.5
r3 2 6 3.5
r4 6 4 0.8
r5 3 4 2.1
.ends

.subckt PM_nokit_LAT%3 vss 1 2 3
c1 3 vss 0.001f
r1 1 4 0.5
r2 2 4 0.5
r3 3 4 1.7
.ends

.subckt PM_nokit_LAT%D vss 3 1 2
c1 3 vss 0.002f
r1 3 1 1.9
r2 3 2 1.9
.ends

.subckt PM_nokit_LAT%5 vss 1 2 3 4 5 6 7 8
c1 8 vss 0.003f
c2 9 vss 0.001f
r1 1 9 0.4
r2 2 9 0.4
r3 3 10 0.4
r4 4 10 0.4
r5 9 10 2.2
r6 5 11 1.5
r7 6 11 1.5
r8 7 11 1.5
r9 11 8 0.9
r10 8 9 3.1
.ends

.subckt PM_nokit_LAT%Q vss 7 1 2 3 4 5
c1 6 vss 0.004f
r1 1 6 0.3
r2 2 6 0.3
r3 3 6 0.3
r4 4 8 1.1
r5 5 8 1.1
r6 8 6 2.4
r7 7 6 0.2
.ends

.subckt nokit_LAT VSS VDD CLK D Q
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.216
M2 N_M2_d N_M2_g N_M2_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.027
M3 N_M3_d N_M3_g N_M3_s VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125
+ $Y=0.189
M4 VSS N_M4_g N_M4_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.179 $Y=0.027
M5 N_M5_d N_M5_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.233 $Y=0.027
M6 N_M6_d N_M6_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.179 $Y=0.189
M7 N_M7_d N_M7_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.287 $Y=0.027
M8 N_M8_d N_M8_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.287 $Y=0.216
x_PM_nokit_LAT%CLK vss CLK N_M0_g N_M1_g N_M2_g N_CLK_1 PM_nokit_LAT%CLK
x_PM_nokit_LAT%3 vss N_M0_d N_M1_d N_M3_g PM_nokit_LAT%3
x_PM_nokit_LAT%D vss D N_M2_s N_M3_s PM_nokit_LAT%D
x_PM_nokit_LAT%5 vss N_M2_d N_M3_d N_M7_d N_M8_d N_M4_g N_M5_g N_M6_g N_5_1
+ PM_nokit_LAT%5
cc_1 N_5_1 N_CLK_1 0.0012f
x_PM_nokit_LAT%Q vss Q N_M4_s N_M5_d N_M6_d N_M7_g N_M8_g PM_nokit_LAT%Q
cc_2 N_5_1 Q 0.0009f
.ends

.subckt PM_nokit_SYM%A vss 1 2 3 4
c1 1 vss 0.001f
r1 1 5 0.6
r2 2 5 0.6
r3 3 6 1.3
r4 4 6 1.3
r5 5 6 2.0
.ends

.subckt PM_nokit_SYM%B vss 1 2 3 4
c1 1 vss 0.001f
r1 1 5 0.6
r2 2 5 0.6
r3 3 6 1.3
r4 4 6 1.3
r5 5 6 2.0
.ends

.subckt nokit_SYM VSS VDD
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.125 $Y=0.027
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.216
M3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.125 $Y=0.216
x_PM_nokit_SYM%A vss N_M0_d N_M2_d N_M1_g N_M3_g PM_nokit_SYM%A
x_PM_nokit_SYM%B vss N_M1_d N_M3_d N_M0_g N_M2_g PM_nokit_SYM%B
cc_1 N_M0_d N_M1_d 0.0005f
.ends
