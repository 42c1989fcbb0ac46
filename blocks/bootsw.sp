.subckt bootsw in out p1 p1b vdd vss

* SWITCH AND BOOTSTRAP CAPACITOR
Xswitch in gate out vss sg13_hv_nmos w=10u l=0.45u ng=2 ; hot mobility sets Ron, 320 Ohm worst at ss, 125 C, 3.0 V
Xboot top bottom cap_cmim w=11.5u l=11.5u ; 200 fF, seven times the 25 fF switch gate even at cap_bcs
Xtrack in gate bottom vss sg13_hv_nmos w=2u l=0.45u ng=1 ; puts the input on the bottom plate in about 2 ns

* CHARGE IN HOLD
Xreset bottom p1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; clears the bottom plate in the first ns of hold
Xcharge vdd gate top top sg13_hv_pmos w=1u l=0.45u ng=1 ; refills Cb within 10 ns of hold

* GATE DRIVE IN SAMPLE
* Xlift is kept weak so that the gate falls below the top plate quickly at the start of hold and Xliftoff can open it.
* A wide Xlift drains Cb into the discharge path there and can double the supply current.
Xlift gate drive top top sg13_hv_pmos w=0.5u l=0.45u ng=1
Xliftoff drive gate top top sg13_hv_pmos w=0.5u l=0.45u ng=1 ; only moves the small drive node
Xstart drive p1 bottom vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; starts the loop
Xfollow drive gate bottom vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; keeps drive at the bottom plate above vdd - Vt

* GATE DISCHARGE
Xshield gate vdd stack vss sg13_hv_nmos w=1u l=0.45u ng=1 ; takes the boosted gate so that Xdischarge sees at most vdd
Xdischarge stack p1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; gate at vss in 1 ns, holds it within 8 mV against input edges
* Xclamp holds stack at vdd - Vt during p1. Without it p1b kicks the gate 20 mV below vss at the start of p1.
Xclamp vdd p1 stack vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends bootsw
