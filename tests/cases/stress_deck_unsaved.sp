* stress case at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.param vdd=3.3
.include stress_cells.spice
.subckt top in out vdd vss
XN1 n1d n1g n1s vss sg13_hv_nmos w=1u l=0.5u ; gate-drain case
XP1 p1d p1g vdd vdd sg13_hv_pmos
+ w=2u l=0.5u $ gate-source case, continued
Xinv ia iy vdd vss inv
Xsw in out vdd vss bootsw
XC1 n1d vss cap_cmim w=10u l=10u
XJ jd jd jd vss sg13_hv_nmos w=1u l=0.5u
XN2 n1d n1g spare vss sg13_hv_nmos w=1u l=0.5u
.ends top
.subckt load a b vss
Xhot b b vss vss sg13_hv_nmos w=1u l=0.5u
.ends load
Xdut in out vdd gnd top
Xload out hot 0 load
Vdd vdd 0 {vdd}
.control
save v(in) v(out)
tran 10n 10u
meas tran peak max v(out)
wrdata stress.txt all
.endc
.end
