ota: enhancer at rest and at its ceiling, dead zone and both boosts, outputs held at 1.5 V, both modes
.include blocks/ota.sp
.include blocks/bias.sp

Vdd vdd 0 {vdd}
Vref vrefs 0 {vdd}
Iref vrefs iref 2u
.param rref=20meg
Rref vrefs iref {rref}
Cref vrefs iref 2p
Ven en 0 {vdd}
Venb enb 0 0
Vspeed speed 0 {vdd}
Xbias iref speed en vbp vbpc vbnc vbn vbcm vdd 0 bias
XMtr replica vbcm vdd vdd sg13_hv_pmos w=30.4u l=1u ng=8 ; vbcm replica of ota_core
XMcr vbcm vbpc replica vdd sg13_hv_pmos w=12.8u l=1u ng=2

* inputs at 1.5 V, then a 0.6 V differential step either way
Vcm cm 0 1.5
Vdm dm 0 pwl(0 0 3u 0 3.01u 0.6 6u 0.6 6.01u -0.6)
Einp inp cm dm 0 0.5
Einn inn cm dm 0 -0.5
Voutp outp 0 1.5
Voutn outn 0 1.5
Xota inp inn outp outn vbcm vbp vbpc vbnc vbn enb foldp foldn vdd 0 ota

.control
set wr_singlescale
save v(foldp) v(foldn) i(voutp) i(voutn) @n.xota.xmsp2.nsg13_hv_nmos[ids] @n.xota.xmkp.nsg13_hv_nmos[ids] @n.xota.xmbp.nsg13_hv_nmos[ids] @n.xota.xmup.nsg13_hv_pmos[ids] @n.xota.xmop.nsg13_hv_pmos[ids] @n.xota.xmlp.nsg13_hv_pmos[ids] @n.xota.xmsp.nsg13_hv_nmos[ids] @n.xota.xmtail.nsg13_hv_pmos[ids]
foreach fast 1 0
  if $fast = 1
    set mode = fast
  else
    set mode = slow
    alter vspeed dc = 0
  end
  tran 1n 9u 0 10n
  let sink = @n.xota.xmsp.nsg13_hv_nmos[ids]
  * clamp, sense and both boosts of one side, with the PMOS that feeds the far-sink mirror
  let rest_boost = abs(@n.xota.xmkp.nsg13_hv_nmos[ids]) + abs(@n.xota.xmsp2.nsg13_hv_nmos[ids]) + abs(@n.xota.xmup.nsg13_hv_pmos[ids]) + abs(@n.xota.xmop.nsg13_hv_pmos[ids]) + abs(@n.xota.xmbp.nsg13_hv_nmos[ids])
  meas tran fold_rest_v find v(foldp) at=2.9u
  meas tran sink_ua find sink at=2.9u
  meas tran tail_ua find @n.xota.xmtail.nsg13_hv_pmos[ids] at=2.9u
  meas tran boost_rest find rest_boost at=2.9u
  meas tran clamp_v find v(foldn) at=5.9u
  meas tran fold_low_v find v(foldp) at=5.9u
  meas tran up_ua find i(voutp) at=5.9u
  meas tran down_ua find i(voutn) at=5.9u
  meas tran boost_top find @n.xota.xmup.nsg13_hv_pmos[ids] at=8.9u
  meas tran boost_sink find @n.xota.xmbp.nsg13_hv_nmos[ids] at=8.9u
  meas tran sense find @n.xota.xmsp2.nsg13_hv_nmos[ids] at=8.9u
  meas tran clamp find @n.xota.xmkp.nsg13_hv_nmos[ids] at=8.9u
  meas tran dead_zone find @n.xota.xmlp.nsg13_hv_pmos[ids] at=8.9u
  meas tran sense_rest find @n.xota.xmsp2.nsg13_hv_nmos[ids] at=2.9u
  let pct = 100 * boost_rest / sink_ua
  let scale = 1e6
  echo fold_rest_v_$mode = $&fold_rest_v
  echo boost_rest_pct_$mode = $&pct
  let value = abs(tail_ua) * scale
  echo tail_ua_$mode = $&value
  let value = abs(sink_ua) * scale
  echo sink_ua_$mode = $&value
  echo clamp_v_$mode = $&clamp_v
  let value = abs(boost_top) * scale
  echo boost_top_ua_$mode = $&value
  let value = abs(boost_sink) * scale
  echo boost_sink_ua_$mode = $&value
  let value = abs(sense) * scale
  echo sense_ua_$mode = $&value
  let value = abs(clamp) * scale
  echo clamp_ua_$mode = $&value
  let value = abs(dead_zone) * scale
  echo dead_zone_ua_$mode = $&value
  let value = abs(sense_rest) * scale * 1000
  echo sense_rest_na_$mode = $&value
  let value = abs(up_ua) * scale
  echo slew_up_ua_$mode = $&value
  let value = abs(down_ua) * scale
  echo slew_down_ua_$mode = $&value
end
.endc
.end
