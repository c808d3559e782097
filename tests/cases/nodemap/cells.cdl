* Node map cases, schematic side

.SUBCKT nokit_LAT D CLK Q VDD VSS
MM0 clkb CLK VSS VSS nmos_rvt w=27.0n l=20n nfin=1
MM1 clkb CLK VDD VDD pmos_rvt w=27n l=20n nfin=1
MM6 M CLK D VSS nmos_rvt w=54.0n l=20n nfin=2
MM7 M clkb D VDD pmos_rvt w=54.0n l=20n nfin=2
MM2 Q M VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM3 Q M VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM12 M Q VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM13 M Q VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS

.SUBCKT nokit_SYM VDD VSS
MM0 A B VSS VSS nmos_rvt w=27.0n l=20n nfin=1
MM1 B A VSS VSS nmos_rvt w=27.0n l=20n nfin=1
MM2 A B VDD VDD pmos_rvt w=27n l=20n nfin=1
MM3 B A VDD VDD pmos_rvt w=27n l=20n nfin=1
.ENDS
