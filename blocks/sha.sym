v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="tcleval(.include [abs_sym_path sha.sp])"
}
V {}
S {}
E {}
L 4 -130 -110 130 -110 {}
L 4 130 -110 130 110 {}
L 4 130 110 -130 110 {}
L 4 -130 110 -130 -110 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -60 -130 -60 {}
L 4 150 -80 130 -80 {}
L 4 150 -60 130 -60 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 40 -130 40 {}
L 4 -150 60 -130 60 {}
L 4 -150 80 -130 80 {}
L 4 150 40 130 40 {}
L 4 150 60 130 60 {}
L 4 0 -130 0 -110 {}
L 4 0 130 0 110 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=inp dir=in}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inn dir=in}
B 5 147.5 -82.5 152.5 -77.5 {name=outp dir=out}
B 5 147.5 -62.5 152.5 -57.5 {name=outn dir=out}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vcm dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=iref dir=in}
B 5 -152.5 37.5 -147.5 42.5 {name=clk dir=in}
B 5 -152.5 57.5 -147.5 62.5 {name=speed dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=en dir=in}
B 5 147.5 37.5 152.5 42.5 {name=p2e dir=out}
B 5 147.5 57.5 152.5 62.5 {name=p2eb dir=out}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {inp} -125 -80 0 0 0.2 0.2 {vcenter=true}
T {inn} -125 -60 0 0 0.2 0.2 {vcenter=true}
T {outp} 125 -80 0 1 0.2 0.2 {vcenter=true}
T {outn} 125 -60 0 1 0.2 0.2 {vcenter=true}
T {vcm} -125 -20 0 0 0.2 0.2 {vcenter=true}
T {iref} -125 0 0 0 0.2 0.2 {vcenter=true}
T {clk} -125 40 0 0 0.2 0.2 {vcenter=true}
T {speed} -125 60 0 0 0.2 0.2 {vcenter=true}
T {en} -125 80 0 0 0.2 0.2 {vcenter=true}
T {p2e} 125 40 0 1 0.2 0.2 {vcenter=true}
T {p2eb} 125 60 0 1 0.2 0.2 {vcenter=true}
T {vdd} 0 -105 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 95 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 135 -125 0 0 0.2 0.2 {}
