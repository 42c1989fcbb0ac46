* period, speed_level, idle, start and stop come from the deck that includes this body
* Device parameters need the schematic netlist (signoff sim --schematic).
.include benches/steps.inc
.csparam start={start}
.csparam stop={stop}
.csparam idle={idle}

Ven en 0 pwl(0 0 0.2u 0 0.202u {vdd})

.control
* OUTPUT BRANCH
* PSP gives vds and vdss as positive numbers for both device types, so the
* margin to saturation is vds - vdss for each. A cascode whose folding node sits
* at the clamp is cut off and has no saturation to keep, so the margin counts
* only while a device carries more than idle.
foreach device xmsp xmsn xmcp xmcn
  save @n.xdut.xcore.xota.{$device}.nsg13_hv_nmos[vds] @n.xdut.xcore.xota.{$device}.nsg13_hv_nmos[vdss] @n.xdut.xcore.xota.{$device}.nsg13_hv_nmos[ids]
end
foreach device xmtp xmtn xmpp xmpn
  save @n.xdut.xcore.xota.{$device}.nsg13_hv_pmos[vds] @n.xdut.xcore.xota.{$device}.nsg13_hv_pmos[vdss] @n.xdut.xcore.xota.{$device}.nsg13_hv_pmos[ids]
end
save v(outp) v(outn) v(vcm)
tran 0.1n $&stop 0 5n

let cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
meas tran cm_high max cm_mv from=$&start to=$&stop
meas tran cm_low min cm_mv from=$&start to=$&stop
echo cm_high_mv = $&cm_high
echo cm_low_mv = $&cm_low

let worst = 1e9
foreach device xmsp xmsn xmcp xmcn
  let margin = 1000 * (@n.xdut.xcore.xota.{$device}.nsg13_hv_nmos[vds] - @n.xdut.xcore.xota.{$device}.nsg13_hv_nmos[vdss])
  let margin = margin + 1e6 * (abs(@n.xdut.xcore.xota.{$device}.nsg13_hv_nmos[ids]) lt $&idle)
  meas tran least min margin from=$&start to=$&stop
  echo margin_{$device}_mv = $&least
  if least < worst
    let worst = least
  end
end
foreach device xmtp xmtn xmpp xmpn
  let margin = 1000 * (@n.xdut.xcore.xota.{$device}.nsg13_hv_pmos[vds] - @n.xdut.xcore.xota.{$device}.nsg13_hv_pmos[vdss])
  let margin = margin + 1e6 * (abs(@n.xdut.xcore.xota.{$device}.nsg13_hv_pmos[ids]) lt $&idle)
  meas tran least min margin from=$&start to=$&stop
  echo margin_{$device}_mv = $&least
  if least < worst
    let worst = least
  end
end
echo margin_mv = $&worst
.endc
