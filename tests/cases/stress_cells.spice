* cells of the stress case
.subckt inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=1u l=0.5u
xp y a vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends inv
.subckt bootsw in out vdd vss
Xswitch in gate out vss sg13_hv_nmos w=10u l=0.45u ng=2
Xcharge vdd gate top top sg13_hv_pmos w=1u l=0.45u
Xboot top out cap_cmim w=11.5u l=11.5u
.ends bootsw
