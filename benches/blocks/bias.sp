Bias generator testbench
.include blocks/bias.sp

.param speed_bit=1 ramp=0 t_enable=2u t_edge=1n
.param scale='speed_bit > 0.5 ? 1 : 0.125'

* SUPPLIES
* ramp=1 brings both supplies and iref up from zero for the start-up runs
Vdd vdd 0 PWL(0 {vdd*(1-ramp)} 10u {vdd})
Vdd_bias vdd_bias 0 PWL(0 {vdd*(1-ramp)} 10u {vdd}) ; bias supply alone, for idd

* REFERENCE CURRENT
Iref vdd iref_source PWL(0 {2u*(1-ramp)} 10u 2u)
.param rref=20meg
Rref_source iref_source vdd {rref}
Cref_source iref_source vdd 2p
Vref_meter iref_source iref 0

* CONTROLS
Ven en 0 PWL(0 0 {t_enable} 0 {t_enable+t_edge} {vdd})
Espeed speed 0 vdd 0 {speed_bit}

Xbias iref speed en vbp vbpc vbnc vbn vbcm vdd_bias 0 bias

* VBCM REPLICA OF OTA_CORE
* It carries the bias branch that sets vbcm and vbpc, so it is fed from vdd_bias.
Xtop_replica replica vbcm vdd_bias vdd_bias sg13_hv_pmos w=30.4u l=1u ng=8
Xtop_cascode_replica vbcm vbpc replica vdd_bias sg13_hv_pmos w=12.8u l=1u ng=2

* OTA TAIL
Xtail tail vbp vdd vdd sg13_hv_pmos w=36u l=2u ng=4
Vtail tail 0 2.4

* OTA FOLDING SINKS
* The input pair is an ideal source, so the sink and its cascode sit as in the OTA at rest.
Xsink sink vbn 0 0 sg13_hv_nmos w=42u l=3u ng=4
Vsink_meter fold sink 0
Ipair vdd fold {9u*scale}
Xcascode_n out_n vbnc fold 0 sg13_hv_nmos w=20u l=1u ng=2
Xsink_2 fold_2 vbn 0 0 sg13_hv_nmos w=42u l=3u ng=4
Ipair_2 vdd fold_2 {9u*scale}
Xcascode_n_2 out_n vbnc fold_2 0 sg13_hv_nmos w=20u l=1u ng=2
Vout_n out_n 0 1.5

* OTA TOP SOURCES
Xtop top vbcm vdd vdd sg13_hv_pmos w=40u l=1u ng=8
Xcascode_p out_p vbpc top vdd sg13_hv_pmos w=16u l=1u ng=2
Xtop_2 top_2 vbcm vdd vdd sg13_hv_pmos w=40u l=1u ng=8
Vtop_meter top_2 top_fixed 0
Vtop_fixed vdd top_fixed 0.3
Xcascode_p_2 out_p vbpc top_fixed vdd sg13_hv_pmos w=16u l=1u ng=2
Vout_p out_p 0 1.5

.control
* ENABLE STEP
* PMOS gate errors are taken against vdd, which is the gate drive of the OTA device.
foreach speed_bit 1 0
  alterparam speed_bit = $speed_bit
  alterparam ramp = 0
  alterparam t_enable = 2u
  alterparam t_edge = 1n
  reset
  if $speed_bit = 1
    set mode = fast
    tran 2n 8u
  else
    set mode = slow
    tran 5n 40u
  end

  let last = length(time) - 1
  let vdd_end = v(vdd)[last]
  let vbn_end = v(vbn)[last]
  let vbnc_end = v(vbnc)[last]
  let vbp_end = vdd_end - v(vbp)[last]
  let vbcm_end = vdd_end - v(vbcm)[last]
  let vbpc_end = vdd_end - v(vbpc)[last]
  if $speed_bit = 1
    set vbn_fast = "$&vbn_end"
    set vbnc_fast = "$&vbnc_end"
    set vbp_fast = "$&vbp_end"
    set vbcm_fast = "$&vbcm_end"
    set vbpc_fast = "$&vbpc_end"
  else
    set vbn_slow = "$&vbn_end"
    set vbnc_slow = "$&vbnc_end"
    set vbp_slow = "$&vbp_end"
    set vbcm_slow = "$&vbcm_end"
    set vbpc_slow = "$&vbpc_end"
  end

  let error_vbn = abs(v(vbn) - vbn_end) / vbn_end
  let error_vbnc = abs(v(vbnc) - vbnc_end) / vbnc_end
  let error_vbp = abs(v(vdd) - v(vbp) - vbp_end) / vbp_end
  let error_vbcm = abs(v(vdd) - v(vbcm) - vbcm_end) / vbcm_end
  let error_vbpc = abs(v(vdd) - v(vbpc) - vbpc_end) / vbpc_end
  let t_vbn = -1
  let t_vbnc = -1
  let t_vbp = -1
  let t_vbcm = -1
  let t_vbpc = -1
  let idd_off = 0
  meas tran t_vbn when error_vbn=0.01 cross=last
  meas tran t_vbnc when error_vbnc=0.01 cross=last
  meas tran t_vbp when error_vbp=0.01 cross=last
  meas tran t_vbcm when error_vbcm=0.01 cross=last
  meas tran t_vbpc when error_vbpc=0.01 cross=last
  meas tran idd_off avg i(vdd_bias) from=1.5u to=1.9u

  let t_gates = (t_vbn + t_vbp + abs(t_vbn - t_vbp)) / 2
  let t_cascodes = (t_vbnc + t_vbpc + abs(t_vbnc - t_vbpc)) / 2
  let t_cascodes = (t_cascodes + t_vbcm + abs(t_cascodes - t_vbcm)) / 2
  let t_all = (t_gates + t_cascodes + abs(t_gates - t_cascodes)) / 2
  let t_settle = (t_gates - 2u) * 1e9
  let t_settle_all = (t_all - 2u) * 1e9
  let i_tail = i(vtail)[last] * 1e6
  let i_sink = i(vsink_meter)[last] * 1e6
  let i_top = i(vtop_meter)[last] * 1e6
  let v_fold = v(fold)[last]
  let v_topd = vdd_end - v(top)[last]
  let idd = -i(vdd_bias)[last] * 1e6
  let idd_off_na = -idd_off * 1e9
  let i_ref = i(vref_meter)[last] * 1e6

  echo i_tail_ua_$mode = $&i_tail
  echo i_sink_ua_$mode = $&i_sink
  echo i_top_ua_$mode = $&i_top
  echo v_fold_v_$mode = $&v_fold
  echo v_topd_v_$mode = $&v_topd
  echo idd_ua_$mode = $&idd
  echo t_settle_ns_$mode = $&t_settle
  echo t_settle_all_ns_$mode = $&t_settle_all
  echo idd_off_na_$mode = $&idd_off_na
  echo i_ref_ua_$mode = $&i_ref
end

* START-UP FROM A SUPPLY RAMP
* en and speed follow the 10 us supply ramp, then the biases are compared with the enable runs.
foreach speed_bit 1 0
  alterparam speed_bit = $speed_bit
  alterparam ramp = 1
  alterparam t_enable = 1n
  alterparam t_edge = 10u
  reset
  if $speed_bit = 1
    set mode = fast
    tran 5n 15u
    let vbn_ref = $vbn_fast
    let vbnc_ref = $vbnc_fast
    let vbp_ref = $vbp_fast
    let vbcm_ref = $vbcm_fast
    let vbpc_ref = $vbpc_fast
  else
    set mode = slow
    tran 10n 25u
    let vbn_ref = $vbn_slow
    let vbnc_ref = $vbnc_slow
    let vbp_ref = $vbp_slow
    let vbcm_ref = $vbcm_slow
    let vbpc_ref = $vbpc_slow
  end

  let last = length(time) - 1
  let vdd_end = v(vdd)[last]
  let start_vbn = abs(v(vbn)[last] / vbn_ref - 1)
  let start_vbnc = abs(v(vbnc)[last] / vbnc_ref - 1)
  let start_vbp = abs((vdd_end - v(vbp)[last]) / vbp_ref - 1)
  let start_vbcm = abs((vdd_end - v(vbcm)[last]) / vbcm_ref - 1)
  let start_vbpc = abs((vdd_end - v(vbpc)[last]) / vbpc_ref - 1)
  let start_error = start_vbn
  let start_error = (start_error + start_vbnc + abs(start_error - start_vbnc)) / 2
  let start_error = (start_error + start_vbp + abs(start_error - start_vbp)) / 2
  let start_error = (start_error + start_vbcm + abs(start_error - start_vbcm)) / 2
  let start_error = (start_error + start_vbpc + abs(start_error - start_vbpc)) / 2
  let start_error = 100 * start_error
  echo start_err_pct_$mode = $&start_error
end
.endc

.end
