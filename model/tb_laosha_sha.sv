`timescale 1ns / 1ps

module tb_laosha_sha;

  localparam real FAST_NS = 1000.0;   // clock periods
  localparam real SLOW_NS = 8000.0;
  localparam real READ_NS = 0.05;     // reads fall between model steps
  localparam real ZERO = 0.0;

  real  inp = 1.5, inn = 1.5;
  logic clk, speed, en;
  real  outp, outn;
  logic p2e;

  // The turn-on at the full-scale start error of about 1.82 V stays near 37 ns.
  // The 1 MS/s pole falls from TAU_NS at 0.30 V of start error to 8 ns at 0.40 V.
  laosha_sha #(.NOISE_UV_FAST(0.0), .NOISE_UV_SLOW(0.0), .T_START_NS_FAST(4.0), .T_START_NS_SLOW(20.0),
               .T_ON_NS_FAST(55.0), .T_ON_SLOPE_FAST(10.0), .ERR_SENSE_FAST(0.30), .ERR_SENSED_FAST(0.40),
               .TAU_SENSE_NS_FAST(8.0)) dut (
    .inp(inp), .inn(inn), .clk(clk), .speed(speed), .en(en),
    .outp(outp), .outn(outn), .p2e(p2e)
  );

  // Noise is checked on its own instance with the default 150 uV.
  logic noise_clk = 1'b1, noise_en = 1'b0;
  real  noise_outp, noise_outn;
  logic noise_p2e;

  laosha_sha #(.SEED(5)) noisy (
    .inp(ZERO), .inn(ZERO), .clk(noise_clk), .speed(1'b1), .en(noise_en),
    .outp(noise_outp), .outn(noise_outn), .p2e(noise_p2e)
  );

  real    held_inputs [4] = '{1.0, -0.5, 0.25, -1.0};   // held-value cases
  integer checks = 0, failures = 0;
  real    hold_begin;

  // HELPERS
  task automatic check(input string name, input logic pass, input string detail);
    checks = checks + 1;
    if (pass !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic real difference();
    return outp - outn;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real closed_loop(input real vid, input logic fast);
    real loop_gain;
    loop_gain = fast ? dut.A0_FAST * dut.BETA_FAST : dut.A0_SLOW * dut.BETA_SLOW;
    return vid * loop_gain / (1.0 + loop_gain);
  endfunction

  // Boosted rate and start of a hold that starts start_error away
  function automatic real boosted_rate(input real start_error, input logic fast);
    real plain, boosted;
    plain = fast ? dut.SR_PLAIN_FAST : dut.SR_PLAIN_SLOW;
    boosted = fast ? dut.SR_BOOST_FAST : dut.SR_BOOST_SLOW;
    return plain + (boosted - plain) *
           (1.0 - $exp(-(start_error - (fast ? dut.ERR_ON_FAST : dut.ERR_ON_SLOW)) / (fast ? dut.ERR_PUSH_FAST : dut.ERR_PUSH_SLOW)));
  endfunction

  function automatic real boosted_start(input real last_held, input real target, input logic fast);
    return (fast ? dut.SHARE_HELD_FAST : dut.SHARE_HELD_SLOW) * last_held +
           (fast ? dut.SHARE_TARGET_FAST : dut.SHARE_TARGET_SLOW) * target;
  endfunction

  function automatic real linear_error(input real last_held, input real target, input logic fast);
    return magnitude(target - (fast ? dut.SHARE_LIN_FAST : dut.SHARE_LIN_SLOW) * last_held);
  endfunction

  function automatic logic near(input real value, input real expected, input real tolerance);
    return magnitude(value - expected) <= tolerance;
  endfunction

  function automatic logic finite(input real value);
    return value == value && magnitude(value) < 1e30;
  endfunction

  // Sample phase of half a period with the differential input vid, then the falling edge.
  task automatic sample(input real vid, input real period_ns);
    clk = 1'b1;
    inp = 1.5 + vid / 2.0;
    inn = 1.5 - vid / 2.0;
    #(period_ns / 2.0) clk = 1'b0;
    hold_begin = $realtime;
  endtask

  task automatic read_at(input real offset_ns, output real value);
    if (hold_begin + offset_ns < $realtime)
      $fatal(1, "tb_laosha_sha: read at %g ns into the hold lies in the past", offset_ns);
    #(hold_begin + offset_ns - $realtime);
    value = difference();
  endtask

  // Differential value 1 ps before the hold of half a period ends.
  task automatic read_held(input real period_ns, output real value);
    read_at(period_ns / 2.0 - 0.001, value);
    #0.001;
  endtask

  // Plain hold of half a period, returning the held value.
  task automatic hold(input real vid, input real period_ns, output real value);
    sample(vid, period_ns);
    read_held(period_ns, value);
  endtask

  function automatic logic at_vcm();
    return near(outp, dut.VCM, 1e-12) && near(outn, dut.VCM, 1e-12);
  endfunction

  // A step from last_vid to vid, with the error at its start just below or just
  // above err_on. The hold is read every 1 ns over its first reach_ns for the largest
  // excursion past the final value, and the error ratio over span_ns from 5 span_ns.
  task automatic threshold_step(input real last_vid, input real vid, input real period_ns, input integer span_ns,
                                input integer reach_ns, input integer dead_ns, output real start_error,
                                output real largest, output real ratio, output real start_share, output real moved);
    real    value, first, early, late, final_value, last_held, earlier;
    integer tick;
    logic   fast;
    fast = period_ns == FAST_NS;
    hold(last_vid, period_ns, last_held);
    sample(vid, period_ns);
    final_value = closed_loop(vid, fast);
    start_error = magnitude(final_value - (fast ? dut.SHARE_LIN_FAST : dut.SHARE_LIN_SLOW) * last_held);
    read_at(READ_NS, first);
    start_share = first / last_held;
    largest = 0.0;
    for (tick = 1; tick <= reach_ns; tick = tick + 1) begin
      read_at(tick + READ_NS, value);
      if ((value - final_value) * (first - final_value) < 0.0 && magnitude(value - final_value) > largest)
        largest = magnitude(value - final_value);
      if (tick == dead_ns - 1)
        earlier = value;
      if (tick == dead_ns + 1)
        moved = magnitude(value - earlier);
      if (tick == 5 * span_ns)
        early = value;
      if (tick == 6 * span_ns)
        late = value;
    end
    ratio = (late - final_value) / (early - final_value);
    read_held(period_ns, value);
  endtask

  // The two clock periods after en rises, with clk high as en rises. No hold may
  // start before the second rising clk edge.
  task automatic wait_ready(input real vid, input real period_ns);
    integer count;
    real    value;
    for (count = 1; count <= 2; count = count + 1) begin
      sample(vid, period_ns);
      #READ_NS;
      check($sformatf("no hold in clock period %0d after en rises", count), at_vcm() && p2e === 1'b0,
            $sformatf("outp %g outn %g p2e %b", outp, outn, p2e));
      read_held(period_ns, value);
      check($sformatf("outputs stay at VCM through clock period %0d after en rises", count), at_vcm(),
            $sformatf("outp %g outn %g", outp, outn));
    end
  endtask

  // RESET MONITOR
  // Once en has been low, p2e must be known whenever clk is, and the outputs must
  // never be NaN. The check runs after the continuous assignments have settled.
  logic  watching = 1'b0;
  string nan_seen = "", unknown_seen = "";

  always @(p2e or clk or en or outp or outn) begin
    #0;
    if ((!finite(outp) || !finite(outn)) && nan_seen == "")
      nan_seen = $sformatf("outp %g outn %g at %0t ps", outp, outn, $time);
    if (watching && (clk === 1'b0 || clk === 1'b1) && p2e !== 1'b0 && p2e !== 1'b1 && unknown_seen == "")
      unknown_seen = $sformatf("p2e %b with clk %b en %b at %0t ps", p2e, clk, en, $time);
  end

  // TESTS
  initial begin : tests
    real value, early, late, slope, ratio, previous, start, final_value, fast_error, slow_error, rate;
    real at_8, at_20, at_24, at_40, at_56, at_120, at_150, at_160, at_250, at_320, at_480, at_2000;
    integer index;

    // Power-up with unknown controls
    #1;
    check("outputs are at VCM with clk and en unknown", near(outp, dut.VCM, 1e-12) && near(outn, dut.VCM, 1e-12),
          $sformatf("outp %g outn %g", outp, outn));
    clk = 1'bz;
    #1;
    check("outputs are at VCM with clk high-impedance", near(outp, dut.VCM, 1e-12) && near(outn, dut.VCM, 1e-12),
          $sformatf("outp %g outn %g", outp, outn));
    en = 1'b0;
    watching = 1'b1;
    #1;
    check("p2e is low once en is low, with clk high-impedance", p2e === 1'b0, $sformatf("p2e %b", p2e));
    clk = 1'b1;
    speed = 1'b1;
    #10 en = 1'b1;
    #1;
    check("p2e is low in the sample phase after en rises", p2e === 1'b0, $sformatf("p2e %b", p2e));
    wait_ready(0.5, FAST_NS);

    // Held value against the input, both speeds
    for (index = 0; index < 8; index = index + 1) begin
      speed = index < 4;
      hold(held_inputs[index % 4], speed ? FAST_NS : SLOW_NS, value);
      check($sformatf("%s hold of %g V ends at vid*A0*BETA/(1+A0*BETA) within 1 uV", speed ? "1 MS/s" : "125 kS/s",
                      held_inputs[index % 4]),
            near(value, closed_loop(held_inputs[index % 4], speed), 1e-6),
            $sformatf("held %.9f V, expected %.9f V", value, closed_loop(held_inputs[index % 4], speed)));
    end

    // End of hold
    clk = 1'b1;
    #READ_NS;
    check("p2e falls with clk and the output is still held",
          p2e === 1'b0 && near(difference(), value, 1e-9), $sformatf("p2e %b, %.9f V against %.9f V", p2e, difference(), value));
    #(dut.P2E_LEAD_NS - 2.0 * READ_NS);
    check("the output is still held just before P2E_LEAD_NS", near(difference(), value, 1e-9),
          $sformatf("%.9f V against %.9f V", difference(), value));
    #(2.0 * READ_NS);
    check("outputs are at VCM and p2e low P2E_LEAD_NS into the sample phase", at_vcm() && p2e === 1'b0,
          $sformatf("outp %g outn %g p2e %b", outp, outn, p2e));

    // Full-scale step at 1 MS/s, from +1 V to -1 V
    speed = 1'b1;
    hold(1.0, FAST_NS, previous);
    sample(-1.0, FAST_NS);
    final_value = closed_loop(-1.0, 1'b1);
    read_at(READ_NS, start);
    check("p2e is high in the hold", p2e === 1'b1, $sformatf("p2e %b", p2e));
    check("1 MS/s boosted hold starts at SHARE_HELD times the last held value and SHARE_TARGET times the target",
          near(start, boosted_start(previous, final_value, 1'b1), 1e-12),
          $sformatf("start %.9f V, last held %.9f V", start, previous));
    read_at(8.0 + READ_NS, at_8);
    read_at(20.0 + READ_NS, at_20);
    read_at(24.0 + READ_NS, at_24);
    read_at(40.0 + READ_NS, at_40);
    read_at(56.0 + READ_NS, at_56);
    read_at(120.0 + READ_NS, at_120);
    read_at(150.0 + READ_NS, at_150);
    read_at(250.0 + READ_NS, at_250);
    read_held(FAST_NS, value);

    slope = (at_24 - at_8) / 16e-3;
    check("1 MS/s output slews at SR_PLAIN before T_ON", near(slope, -dut.SR_PLAIN_FAST, 0.01 * dut.SR_PLAIN_FAST),
          $sformatf("%.4f V/us from 8 ns to 24 ns", slope));
    check("1 MS/s full-scale step is still slewing 20 ns into the hold", magnitude(at_20 - final_value) > 1.0,
          $sformatf("error %.4f V", at_20 - final_value));
    slope = (at_56 - at_40) / 16e-3;
    rate = boosted_rate(linear_error(previous, final_value, 1'b1), 1'b1);
    check("1 MS/s output slews at the boosted rate of its start error after T_ON with the error above ERR_TH",
          near(slope, -rate, 0.01 * rate), $sformatf("%.4f V/us from 40 ns to 56 ns against %.4f V/us", slope, rate));
    check("1 MS/s boost runs T_OFF past the threshold, so the output passes its final value",
          (at_120 - final_value) * (at_20 - final_value) < 0.0,
          $sformatf("error %.4f V at 20 ns, %.4f V at 120 ns", at_20 - final_value, at_120 - final_value));
    ratio = (at_150 - final_value) / (at_120 - final_value);
    check("1 MS/s tail after the boost decays with TAU_REC",
          near(ratio, $exp(-30.0 / dut.TAU_REC_NS_FAST), 0.01 * $exp(-30.0 / dut.TAU_REC_NS_FAST)),
          $sformatf("error ratio %.5f from 120 ns to 150 ns", ratio));
    check("1 MS/s error 250 ns into the hold is under a thousandth of that at 20 ns",
          magnitude(at_250 - final_value) < magnitude(at_20 - final_value) / 1000.0,
          $sformatf("%.3g V at 250 ns, %.3g V at 20 ns", at_250 - final_value, at_20 - final_value));

    // Full-scale step at 125 kS/s
    speed = 1'b0;
    hold(1.0, SLOW_NS, previous);
    sample(-1.0, SLOW_NS);
    final_value = closed_loop(-1.0, 1'b0);
    read_at(READ_NS, start);
    check("125 kS/s boosted hold starts at SHARE_HELD times the last held value and SHARE_TARGET times the target",
          near(start, boosted_start(previous, final_value, 1'b0), 1e-12),
          $sformatf("start %.9f V, last held %.9f V", start, previous));
    read_at(8.0 + READ_NS, at_8);
    read_at(24.0 + READ_NS, at_24);
    read_at(160.0 + READ_NS, at_160);
    read_at(320.0 + READ_NS, at_320);
    read_at(480.0 + READ_NS, at_480);
    read_at(2000.0 + READ_NS, at_2000);
    read_held(SLOW_NS, value);

    slope = (at_24 - at_8) / 16e-3;
    check("125 kS/s output slews at SR_PLAIN before T_ON", near(slope, -dut.SR_PLAIN_SLOW, 0.01 * dut.SR_PLAIN_SLOW),
          $sformatf("%.4f V/us from 8 ns to 24 ns", slope));
    check("125 kS/s full-scale step is still slewing 160 ns into the hold", magnitude(at_160 - final_value) > 1.0,
          $sformatf("error %.4f V", at_160 - final_value));
    slope = (at_480 - at_320) / 160e-3;
    rate = boosted_rate(linear_error(previous, final_value, 1'b0), 1'b0);
    check("125 kS/s output slews at the boosted rate of its start error after T_ON with the error above ERR_TH",
          near(slope, -rate, 0.01 * rate), $sformatf("%.4f V/us from 320 ns to 480 ns against %.4f V/us", slope, rate));
    check("125 kS/s error 2 us into the hold is under a thousandth of that at 160 ns",
          magnitude(at_2000 - final_value) < magnitude(at_160 - final_value) / 1000.0,
          $sformatf("%.3g V at 2 us, %.3g V at 160 ns", at_2000 - final_value, at_160 - final_value));

    // Enhancer threshold, below and above ERR_ON in both modes
    for (index = 0; index < 4; index = index + 1) begin : threshold
      real  start_error, largest, ratio, tau, err_on, period, vid, start_share, moved;
      real  dead;
      logic fast, above;
      fast = index < 2;
      above = index % 2;
      speed = fast;
      period = fast ? FAST_NS : SLOW_NS;
      tau = fast ? dut.TAU_NS_FAST : dut.TAU_NS_SLOW;
      dead = fast ? dut.T_START_NS_FAST : dut.T_START_NS_SLOW;
      err_on = fast ? dut.ERR_ON_FAST : dut.ERR_ON_SLOW;
      // From +0.1 V held, a step to -vid starts vid + SHARE_LIN * 0.1 away. At 1 MS/s the
      // step below ERR_ON lies between ERR_SENSE and ERR_SENSED, a third of the way.
      vid = (above ? 1.2 : (fast ? 0.7 : 0.8)) * err_on - (fast ? dut.SHARE_LIN_FAST : dut.SHARE_LIN_SLOW) * 0.1;
      if (fast && !above)
        tau = dut.TAU_NS_FAST + (dut.TAU_SENSE_NS_FAST - dut.TAU_NS_FAST) *
              (0.7 * err_on - dut.ERR_SENSE_FAST) / (dut.ERR_SENSED_FAST - dut.ERR_SENSE_FAST);
      threshold_step(0.1, -vid, period, $rtoi(tau), fast ? 300 : 2400, $rtoi(dead), start_error, largest, ratio,
                     start_share, moved);
      if (above) begin
        check($sformatf("%s step starting %.3f V from its final value, above ERR_ON, fires the boost and overshoots",
                        fast ? "1 MS/s" : "125 kS/s", start_error),
              start_error >= err_on && largest > 1e-3, $sformatf("overshoot %.4g V", largest));
        check($sformatf("%s boosted hold starts at SHARE_HELD and SHARE_TARGET", fast ? "1 MS/s" : "125 kS/s"),
              near(start_share * closed_loop(0.1, fast), boosted_start(closed_loop(0.1, fast), closed_loop(-vid, fast), fast), 1e-9),
              $sformatf("%.6f V", start_share * closed_loop(0.1, fast)));
        check($sformatf("%s boosted hold moves before T_START", fast ? "1 MS/s" : "125 kS/s"), moved > 1e-3,
              $sformatf("%.4g V over 2 ns", moved));
      end else begin
        check($sformatf("%s step starting %.3f V from its final value, below ERR_ON, does not overshoot",
                        fast ? "1 MS/s" : "125 kS/s", start_error),
              start_error < err_on && largest == 0.0, $sformatf("overshoot %.4g V", largest));
        check($sformatf("%s hold without a boost starts at SHARE_LIN times the last held value", fast ? "1 MS/s" : "125 kS/s"),
              near(start_share, fast ? dut.SHARE_LIN_FAST : dut.SHARE_LIN_SLOW, 1e-9), $sformatf("%.6f", start_share));
        check($sformatf("%s hold without a boost stays still until T_START", fast ? "1 MS/s" : "125 kS/s"),
              moved < 1e-3 * (fast ? dut.SR_PLAIN_FAST : dut.SR_PLAIN_SLOW) * 1.01,
              $sformatf("%.4g V over 2 ns about T_START", moved));
        // The tail is taken ten steps at a time, which the reads between them see at 125 kS/s.
        check($sformatf("%s step below ERR_ON settles with TAU, or at 1 MS/s with the pole between TAU and TAU_SENSE_NS",
                        fast ? "1 MS/s" : "125 kS/s"),
              near(ratio, $exp(-$rtoi(tau) / tau), (fast ? 0.01 : 0.15) * $exp(-$rtoi(tau) / tau)),
              $sformatf("error ratio %.5f over %0d ns", ratio, $rtoi(tau)));
      end
    end

    // Later turn-on for a smaller step, 1 MS/s
    begin : later_turn_on
      real start_error, turn_on, at_plain, at_boost, before_plain, before_boost;
      speed = 1'b1;
      hold(0.1, FAST_NS, previous);
      sample(-0.8, FAST_NS);
      start_error = magnitude(closed_loop(-0.8, 1'b1) - dut.SHARE_LIN_FAST * previous);
      turn_on = dut.T_ON_NS_FAST - dut.T_ON_SLOPE_FAST * start_error;
      read_at(turn_on - 14.0, before_plain);
      read_at(turn_on - 2.0, at_plain);
      read_at(turn_on + 2.0, before_boost);
      read_at(turn_on + 12.0, at_boost);
      read_held(FAST_NS, value);
      check("1 MS/s step of 0.88 V slews at SR_PLAIN until T_ON less T_ON_SLOPE times its start error",
            near((at_plain - before_plain) / 12e-3, -dut.SR_PLAIN_FAST, 0.01 * dut.SR_PLAIN_FAST),
            $sformatf("%.4f V/us before %.1f ns", (at_plain - before_plain) / 12e-3, turn_on));
      check("1 MS/s step of 0.88 V slews at the boosted rate of its start error from there",
            near((at_boost - before_boost) / 10e-3, -boosted_rate(start_error, 1'b1), 0.01 * boosted_rate(start_error, 1'b1)),
            $sformatf("%.4f V/us after %.1f ns", (at_boost - before_boost) / 10e-3, turn_on));
    end

    // Weak boost just above ERR_ON, 1 MS/s
    // Its push balances the pole closer to the target than the full-scale ERR_TH, so
    // only a threshold scaled with the push turns it off.
    begin : weak_boost
      real vid;
      speed = 1'b1;
      hold(0.1, FAST_NS, previous);
      vid = 1.02 * dut.ERR_ON_FAST - dut.SHARE_LIN_FAST * previous;
      sample(-vid, FAST_NS);
      read_held(FAST_NS, value);
      check("1 MS/s weak boost turns off and the hold settles within 1 uV", near(value, closed_loop(-vid, 1'b1), 1e-6),
            $sformatf("held %.9f V against %.9f V", value, closed_loop(-vid, 1'b1)));
    end

    // Speed change at 1 MS/s clocking
    speed = 1'b1;
    hold(1.0, FAST_NS, value);
    sample(-1.0, FAST_NS);
    #4 speed = 1'b0;
    read_at(8.0 + READ_NS, early);
    read_at(24.0 + READ_NS, late);
    slope = (late - early) / 16e-3;
    check("speed falling within a hold leaves that hold on the 1 MS/s set", near(slope, -dut.SR_PLAIN_FAST, 0.01 * dut.SR_PLAIN_FAST),
          $sformatf("%.4f V/us from 8 ns to 24 ns", slope));
    read_at(100.0 + READ_NS, fast_error);
    fast_error = magnitude(fast_error - closed_loop(-1.0, 1'b1));
    read_held(FAST_NS, value);
    sample(1.0, FAST_NS);
    read_at(8.0 + READ_NS, early);
    read_at(24.0 + READ_NS, late);
    slope = (late - early) / 16e-3;
    check("the hold after speed falls slews at the 125 kS/s SR_PLAIN", near(slope, dut.SR_PLAIN_SLOW, 0.01 * dut.SR_PLAIN_SLOW),
          $sformatf("%.4f V/us from 8 ns to 24 ns", slope));
    read_at(100.0 + READ_NS, slow_error);
    slow_error = magnitude(slow_error - closed_loop(1.0, 1'b0));
    check("the 125 kS/s set leaves ten times the 1 MS/s error 100 ns into the hold", slow_error > 10.0 * fast_error,
          $sformatf("%.4g V against %.4g V", slow_error, fast_error));
    read_held(FAST_NS, value);
    speed = 1'b1;
    sample(-1.0, FAST_NS);
    read_at(8.0 + READ_NS, early);
    read_at(24.0 + READ_NS, late);
    slope = (late - early) / 16e-3;
    check("the hold after speed rises slews at the 1 MS/s SR_PLAIN", near(slope, -dut.SR_PLAIN_FAST, 0.01 * dut.SR_PLAIN_FAST),
          $sformatf("%.4f V/us from 8 ns to 24 ns", slope));
    read_held(FAST_NS, value);

    // en low
    hold(1.0, FAST_NS, value);
    sample(-1.0, FAST_NS);
    #30 en = 1'b0;
    #READ_NS;
    check("en falling within a hold puts the outputs at VCM and p2e low", at_vcm() && p2e === 1'b0,
          $sformatf("outp %g outn %g p2e %b", outp, outn, p2e));
    sample(0.5, FAST_NS);
    read_at(100.0, value);
    check("with en low a clock period starts no hold",
          at_vcm() && p2e === 1'b0, $sformatf("outp %g outn %g p2e %b", outp, outn, p2e));
    read_held(FAST_NS, value);
    clk = 1'b1;
    #10 en = 1'b1;
    wait_ready(-0.5, FAST_NS);
    sample(0.5, FAST_NS);
    #READ_NS;
    check("p2e rises with the first hold after the second rising clk edge after en", p2e === 1'b1,
          $sformatf("p2e %b", p2e));
    check("the first hold after en rises starts from a held value of zero",
          near(difference(), boosted_start(0.0, closed_loop(0.5, 1'b1), 1'b1), 1e-12), $sformatf("start %.9f V", difference()));
    read_held(FAST_NS, value);
    check("the first hold after en rises ends at vid*A0*BETA/(1+A0*BETA) within 1 uV",
          near(value, closed_loop(0.5, 1'b1), 1e-6), $sformatf("held %.9f V", value));

    // Unknown clk within a hold
    sample(-0.5, FAST_NS);
    #50 clk = 1'bx;
    #READ_NS;
    check("clk unknown within a hold puts the outputs at VCM", near(outp, dut.VCM, 1e-12) && near(outn, dut.VCM, 1e-12),
          $sformatf("outp %g outn %g", outp, outn));
    clk = 1'b1;
    hold(0.25, FAST_NS, value);
    check("holds after an unknown clk end at vid*A0*BETA/(1+A0*BETA) within 1 uV",
          near(value, closed_loop(0.25, 1'b1), 1e-6), $sformatf("held %.9f V", value));

    // Noise
    begin : noise
      integer count, seed, draw;
      real held, power, worst;

      seed = noisy.SEED;
      power = 0.0;
      worst = 0.0;
      noise_en = 1'b1;
      repeat (2) begin
        #(FAST_NS / 2.0) noise_clk = 1'b0;
        #(FAST_NS / 2.0) noise_clk = 1'b1;
      end
      for (count = 0; count < 256; count = count + 1) begin
        #(FAST_NS / 2.0) noise_clk = 1'b0;
        #(FAST_NS / 2.0 - 0.001) held = noise_outp - noise_outn;
        #0.001 noise_clk = 1'b1;
        draw = $dist_normal(seed, 0, $rtoi(noisy.NOISE_UV_FAST * 1e3 + 0.5));
        worst = magnitude(held - 1e-9 * draw) > worst ? magnitude(held - 1e-9 * draw) : worst;
        power = power + held * held;
      end
      check("held noise repeats the $dist_normal sequence of SEED within 2 nV", worst <= 2e-9,
            $sformatf("largest difference %.3g V", worst));
      check("held noise is NOISE_UV rms within 15 % over 256 holds",
            near(1e6 * $sqrt(power / 256.0), noisy.NOISE_UV_FAST, 0.15 * noisy.NOISE_UV_FAST),
            $sformatf("%.1f uV rms", 1e6 * $sqrt(power / 256.0)));
    end

    // Reset monitor
    check("outputs are never NaN", nan_seen == "", nan_seen);
    check("p2e is known once en has been low and clk is known", unknown_seen == "", unknown_seen);

    // SUMMARY
    if (failures == 0)
      $display("tb_laosha_sha: PASS, %0d checks", checks);
    else
      $fatal(1, "tb_laosha_sha: FAIL, %0d of %0d checks", failures, checks);
    $finish;
  end

endmodule
