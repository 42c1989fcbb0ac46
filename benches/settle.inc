* period, speed_level, lead, stop and ceiling come from the deck that includes this body
.include benches/steps.inc
.csparam stop={stop}
.csparam ceiling={ceiling}

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(xdut.p2) v(p2e) v(outp) v(outn) v(vcm) i(vdd) v(xdut.xcore.foldp) v(xdut.xcore.foldn)
tran 0.1n $&stop 0 $&ceiling
wrdata settle.txt v(xdut.p2) v(p2e) v(outp) v(outn) i(vdd) v(xdut.xcore.foldp) v(xdut.xcore.foldn) v(vcm)
.endc
