clkgen testbench
.include blocks/clkgen.sp
.csparam vsup={vdd}

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 0.25u 2n 2n 498n 1u)
xclk_source clk_source clk 0 rppd w=1u l=3.6u $ about 1 kOhm
ven en 0 pwl(0 0 1.5u 0 1.502u {vdd})

xdut clk en p1 p1b p1e p1eb p2 p2b p2e p2eb rdy rdyb vdd 0 clkgen

* The NAND loop has too much gain for a plain Newton start at ss_cold, so the outputs are
* preset to the en low state (rest in p1).
.nodeset v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd} v(p2e)={vdd} v(p2eb)=0 v(rdy)=0 v(rdyb)={vdd}

* SWITCH GATE LOADS
* Each load returns through a 0 V source so that its charging current can be integrated.
vload_p1 p1 load_p1 0
vload_p1b p1b load_p1b 0
vload_p1e p1e load_p1e 0
vload_p1eb p1eb load_p1eb 0
vload_p2 p2 load_p2 0
vload_p2b p2b load_p2b 0
vload_p2e p2e load_p2e 0
vload_p2eb p2eb load_p2eb 0
xcap_p1 load_p1 0 cap_cmim w=11.5u l=11.5u
xcap_p1b load_p1b 0 cap_cmim w=11.5u l=11.5u
xcap_p1e load_p1e 0 cap_cmim w=11.5u l=11.5u
xcap_p1eb load_p1eb 0 cap_cmim w=11.5u l=11.5u
xcap_p2 load_p2 0 cap_cmim w=11.5u l=11.5u
xcap_p2b load_p2b 0 cap_cmim w=11.5u l=11.5u
xcap_p2e load_p2e 0 cap_cmim w=11.5u l=11.5u
xcap_p2eb load_p2eb 0 cap_cmim w=11.5u l=11.5u

.control
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup
set outputs = ( p1 p1b p1e p1eb p2 p2b p2e p2eb )
set phases = ( p1 p1e p2 p2e )
let missing_measures = 0

* 1 MHZ RUN
* en is low until 1.5 us, through one clk high and one clk low. rdy follows on the
* second rising clk edge after en, at 3.25 us, and the measured period starts at 4.25 us.
tran 1n 5.4u

* EN LOW CHECK
let p1_en_low_v = -1
let p1e_en_low_v = -1
let p2_en_low_v = -1
meas tran p1_en_low_v min v(p1) from=0.3u to=1.4u
meas tran p1e_en_low_v min v(p1e) from=0.3u to=1.4u
meas tran p2_en_low_v max v(p2) from=0.3u to=1.4u
let rdy_en_low_v = -1
meas tran rdy_en_low_v max v(rdy) from=0.3u to=1.4u

* WAIT FOR RDY
let p1_wait_v = -1
let p2_wait_v = -1
let rdy_at = -1
meas tran p1_wait_v min v(p1) from=1.6u to=3.2u
meas tran p2_wait_v max v(p2) from=1.6u to=3.2u
meas tran rdy_at when v(rdy)=$&half rise=1
let rdy_delay_ns = (rdy_at - 1.501u)*1e9

* GAPS
let gap_p1e_p1 = -1e-9
let gap_p1_p2 = -1e-9
let gap_p2_p1 = -1e-9
let gap_p2_p1e = -1e-9
let gap_p2_p2e = -1e-9
let gap_p2e_p2 = -1e-9
let skew_p2eb_p2e = -1e-9
meas tran gap_p1e_p1 trig v(p1e) val=$&half td=4.5u fall=1 targ v(p1) val=$&half td=4.5u fall=1
meas tran gap_p1_p2 trig v(p1) val=$&half td=4.5u fall=1 targ v(p2) val=$&half td=4.5u rise=1
meas tran gap_p2_p2e trig v(p2) val=$&half td=4.5u rise=1 targ v(p2e) val=$&half td=4.5u rise=1
meas tran gap_p2e_p2 trig v(p2e) val=$&half td=5.0u fall=1 targ v(p2) val=$&half td=5.0u fall=1
meas tran skew_p2eb_p2e trig v(p2eb) val=$&half td=5.0u rise=1 targ v(p2e) val=$&half td=5.0u fall=1
meas tran gap_p2_p1 trig v(p2) val=$&half td=5.0u fall=1 targ v(p1) val=$&half td=5.0u rise=1
meas tran gap_p2_p1e trig v(p2) val=$&half td=5.0u fall=1 targ v(p1e) val=$&half td=5.0u rise=1
let gap_p1e_p1_ns = gap_p1e_p1*1e9
let gap_p1_p2_ns = gap_p1_p2*1e9
let gap_p2_p2e_ns = gap_p2_p2e*1e9
let gap_p2e_p2_ns = gap_p2e_p2*1e9
let skew_p2eb_p2e_ns = skew_p2eb_p2e*1e9
let gap_p2_p1_ns = gap_p2_p1*1e9
let gap_p2_p1e_ns = gap_p2_p1e*1e9

* EDGES, 10 TO 90 PERCENT
let edge_worst_ns = 0
foreach out $outputs
  let edge = -1
  meas tran edge trig v($out) val=$&low td=4.2u rise=1 targ v($out) val=$&high td=4.2u rise=1
  if edge < 0
    let missing_measures = missing_measures + 1
  end
  let edge_worst_ns = max(edge_worst_ns, edge*1e9)
  let edge = -1
  meas tran edge trig v($out) val=$&high td=4.2u fall=1 targ v($out) val=$&low td=4.2u fall=1
  if edge < 0
    let missing_measures = missing_measures + 1
  end
  let edge_worst_ns = max(edge_worst_ns, edge*1e9)
end

* COMPLEMENT SKEW
let skew_ns = 0
foreach phase $phases
  let true_at = -1
  let complement_at = -1
  meas tran true_at when v($phase)=$&half td=4.2u rise=1
  meas tran complement_at when v({$phase}b)=$&half td=4.2u fall=1
  if true_at < 0 or complement_at < 0
    let missing_measures = missing_measures + 1
  end
  let skew_ns = max(skew_ns, abs(true_at - complement_at)*1e9)
  let true_at = -1
  let complement_at = -1
  meas tran true_at when v($phase)=$&half td=4.2u fall=1
  meas tran complement_at when v({$phase}b)=$&half td=4.2u rise=1
  if true_at < 0 or complement_at < 0
    let missing_measures = missing_measures + 1
  end
  let skew_ns = max(skew_ns, abs(true_at - complement_at)*1e9)
end

* SUPPLY CURRENT
* The load share is the charge taken by each load cap over its rising edge.
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=4.25u to=5.25u
let idd_ua = -idd_avg*1e6
let load_charge = 0
foreach out $outputs
  let rise_at = -1
  meas tran rise_at when v($out)=$&half td=4.2u rise=1
  let window_start = rise_at - 10e-9
  let window_stop = rise_at + 10e-9
  let charge = -1
  meas tran charge integ i(vload_$out) from=$&window_start to=$&window_stop
  if charge < 0
    let missing_measures = missing_measures + 1
  end
  let load_charge = load_charge + charge
end
let idd_load_ua = load_charge/1e-6*1e6

echo "gap_p1e_p1_ns = $&gap_p1e_p1_ns"
echo "gap_p1_p2_ns = $&gap_p1_p2_ns"
echo "gap_p2_p1_ns = $&gap_p2_p1_ns"
echo "gap_p2_p2e_ns = $&gap_p2_p2e_ns"
echo "gap_p2e_p2_ns = $&gap_p2e_p2_ns"
echo "gap_p2_p1e_ns = $&gap_p2_p1e_ns"
echo "skew_p2eb_p2e_ns = $&skew_p2eb_p2e_ns"
echo "edge_worst_ns = $&edge_worst_ns"
echo "skew_ns = $&skew_ns"
echo "idd_ua = $&idd_ua"
echo "idd_load_ua = $&idd_load_ua"
echo "p1_en_low_v = $&p1_en_low_v"
echo "p1e_en_low_v = $&p1e_en_low_v"
echo "p2_en_low_v = $&p2_en_low_v"
echo "rdy_en_low_v = $&rdy_en_low_v"
echo "p1_wait_v = $&p1_wait_v"
echo "p2_wait_v = $&p2_wait_v"
echo "rdy_delay_ns = $&rdy_delay_ns"
echo "missing_measures = $&missing_measures"

* 125 KHZ RUN
alter @vclk[pulse] = [ 0 $&vsup 0.25e-6 2e-9 2e-9 3.998e-6 8e-6 ]
tran 1n 32.5u
let idd_slow_avg = 1
meas tran idd_slow_avg avg i(vdd) from=24.25u to=32.25u
let idd_slow_ua = -idd_slow_avg*1e6

echo "idd_slow_ua = $&idd_slow_ua"
.endc
.end
