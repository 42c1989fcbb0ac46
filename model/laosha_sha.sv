// Real-number model of the Laosha sample-and-hold amplifier.
`timescale 1ns / 1ps

module laosha_sha #(
  // 1 MS/s
  parameter real A0_FAST         = 8760.0,
  parameter real BETA_FAST       = 0.99,
  parameter real TAU_NS_FAST     = 12.7,    // linear settling
  parameter real TAU_SENSE_NS_FAST = 12.7,  // sense current flowing late in the hold
  parameter real TAU_REC_NS_FAST = 19.3,    // recovery once the boost has run
  parameter real SR_PLAIN_FAST   = 7.3,     // V/us
  parameter real SR_BOOST_FAST   = 21.0,    // V/us
  parameter real ERR_ON_FAST     = 0.43,    // V, differential
  parameter real ERR_SENSE_FAST  = 0.43,    // V, where the pole starts to fall from TAU_NS
  parameter real ERR_SENSED_FAST = 0.43,    // V, where the pole reaches TAU_SENSE_NS
  parameter real ERR_TH_FAST     = -0.02,   // V, differential
  parameter real T_START_NS_FAST = 0.0,     // output still until then, without a boost
  parameter real T_ON_NS_FAST    = 37.0,    // less T_ON_SLOPE times the start error
  parameter real T_ON_SLOPE_FAST = 0.0,     // ns/V
  parameter real T_OFF_NS_FAST   = 5.5,
  parameter real ERR_PUSH_FAST   = 0.3,     // V, growth of the boost with the start error
  parameter real SHARE_HELD_FAST = 0.63,    // of the last held value, at the start of a boosted hold
  parameter real SHARE_TARGET_FAST = 0.07,  // and of the new target
  parameter real SHARE_LIN_FAST  = 0.82,    // of the last held value, at the start of any other hold
  parameter real NOISE_UV_FAST   = 150.0,   // rms, differential
  parameter real STEP_NS_FAST    = 0.1,

  // 125 kS/s
  parameter real A0_SLOW         = 15500.0,
  parameter real BETA_SLOW       = 0.99,
  parameter real TAU_NS_SLOW     = 65.8,
  parameter real TAU_SENSE_NS_SLOW = 65.8,
  parameter real TAU_REC_NS_SLOW = 101.5,
  parameter real SR_PLAIN_SLOW   = 0.90,
  parameter real SR_BOOST_SLOW   = 2.74,
  parameter real ERR_ON_SLOW     = 0.26,
  parameter real ERR_SENSE_SLOW  = 0.26,
  parameter real ERR_SENSED_SLOW = 0.26,
  parameter real ERR_TH_SLOW     = 0.023,
  parameter real T_START_NS_SLOW = 0.0,
  parameter real T_ON_NS_SLOW    = 46.0,
  parameter real T_ON_SLOPE_SLOW = 0.0,
  parameter real T_OFF_NS_SLOW   = 46.0,
  parameter real ERR_PUSH_SLOW   = 0.3,
  parameter real SHARE_HELD_SLOW = 0.63,
  parameter real SHARE_TARGET_SLOW = 0.07,
  parameter real SHARE_LIN_SLOW  = 0.82,
  parameter real NOISE_UV_SLOW   = 150.0,
  parameter real STEP_NS_SLOW    = 0.8,

  parameter real    P2E_LEAD_NS = 3.0,    // p2e falls this long before the flip switches open
  parameter real    VCM         = 1.5,
  parameter integer SEED        = 1
) (
  input  real  inp,
  input  real  inn,
  input  logic clk,
  input  logic speed,
  input  logic en,
  output real  outp,
  output real  outn,
  output logic p2e
);

  // Stepping stops once the error is below 1 nV, so that long tone runs stay short.
  localparam real    SETTLED = 1e-9;
  localparam integer TAIL_STRIDE = 10;

  real    vod = 0.0;         // differential output
  real    held = 0.0;        // differential output at the end of the last hold
  real    target;
  integer hold_count = 0;
  logic   holding = 1'b0;    // flip switches closed
  logic   sampling = 1'b0;   // p2e
  logic   armed = 1'b0;
  logic   ready = 1'b0;      // rdy of clkgen
  logic   boost = 1'b0;      // the enhancer fires in this hold
  integer seed = SEED;

  real tau_ns, tau_rec_ns, sr_plain, sr_boost, err_on, err_th, t_start_ns, t_on_ns, t_off_ns, step_ns;
  real err_push;

  assign p2e  = sampling;
  assign outp = VCM + vod / 2.0;
  assign outn = VCM - vod / 2.0;

  // READY AFTER ENABLE
  // Holds start after the second rising clk edge after en rises. Until then the
  // outputs sit at VCM, as the SHA's clamps hold them.
  always @(posedge clk)
    if (en === 1'b1 && clk === 1'b1) begin
      ready <= armed;
      armed <= 1'b1;
    end

  // SAMPLING INSTANT
  always @(negedge clk)
    if (en === 1'b1 && ready === 1'b1 && clk === 1'b0) begin : sample
      real vid, a0, beta, growth, tau_sense_ns, err_sense, err_sensed, sensed, share_held, share_target, share_lin, noise_uv, loop_gain, start, start_error, t_on_slope;

      if (holding)
        held = vod;
      vid = inp - inn;
      if (speed) begin
        a0 = A0_FAST;              beta = BETA_FAST;          tau_ns = TAU_NS_FAST;
        tau_rec_ns = TAU_REC_NS_FAST;  sr_plain = SR_PLAIN_FAST;  sr_boost = SR_BOOST_FAST;
        err_on = ERR_ON_FAST;      err_th = ERR_TH_FAST;      t_start_ns = T_START_NS_FAST;
        t_on_ns = T_ON_NS_FAST;    t_off_ns = T_OFF_NS_FAST;  share_held = SHARE_HELD_FAST;
        share_target = SHARE_TARGET_FAST;  share_lin = SHARE_LIN_FAST;  noise_uv = NOISE_UV_FAST;  step_ns = STEP_NS_FAST;
        t_on_slope = T_ON_SLOPE_FAST;  err_push = ERR_PUSH_FAST;
        tau_sense_ns = TAU_SENSE_NS_FAST;  err_sense = ERR_SENSE_FAST;  err_sensed = ERR_SENSED_FAST;
      end else begin
        a0 = A0_SLOW;              beta = BETA_SLOW;          tau_ns = TAU_NS_SLOW;
        tau_rec_ns = TAU_REC_NS_SLOW;  sr_plain = SR_PLAIN_SLOW;  sr_boost = SR_BOOST_SLOW;
        err_on = ERR_ON_SLOW;      err_th = ERR_TH_SLOW;      t_start_ns = T_START_NS_SLOW;
        t_on_ns = T_ON_NS_SLOW;    t_off_ns = T_OFF_NS_SLOW;  share_held = SHARE_HELD_SLOW;
        share_target = SHARE_TARGET_SLOW;  share_lin = SHARE_LIN_SLOW;  noise_uv = NOISE_UV_SLOW;  step_ns = STEP_NS_SLOW;
        t_on_slope = T_ON_SLOPE_SLOW;  err_push = ERR_PUSH_SLOW;
        tau_sense_ns = TAU_SENSE_NS_SLOW;  err_sense = ERR_SENSE_SLOW;  err_sensed = ERR_SENSED_SLOW;
      end

      loop_gain = a0 * beta;
      target = vid * loop_gain / (1.0 + loop_gain) + 1e-9 * $dist_normal(seed, 0, $rtoi(noise_uv * 1e3 + 0.5));

      // A hold starts from the charge the SAR load keeps of the last held value. A
      // boosted one also takes in the input on the bottom plates and the surge of its
      // first nanoseconds, as the full-scale holds and the slewing ladder steps place it.
      start_error = target - share_lin * held;
      start_error = start_error < 0.0 ? -start_error : start_error;
      boost = start_error >= err_on;
      t_on_ns = t_on_ns - t_on_slope * start_error;
      if (t_on_ns < 0.0)
        t_on_ns = 0.0;
      // A weaker boost also turns off nearer the target. With the full-scale err_th,
      // which lies past the target, a push that the pole balances short of it would
      // never end.
      if (boost) begin
        growth = 1.0 - $exp(-(start_error - err_on) / err_push);
        sr_boost = sr_plain + (sr_boost - sr_plain) * growth;
        err_th = err_th * growth;
        start = share_held * held + share_target * target;
      end else begin
        start = share_lin * held;
        if (start_error > err_sense && err_sensed > err_sense) begin
          sensed = (start_error - err_sense) / (err_sensed - err_sense);
          tau_ns = tau_ns + (tau_sense_ns - tau_ns) * (sensed < 1.0 ? sensed : 1.0);
        end
      end
      vod = start;
      hold_count = hold_count + 1;
      holding = 1'b1;
      sampling = 1'b1;
    end

  // HOLD END
  // p2e falls with clk, and the flip switches open P2E_LEAD_NS later, so the output
  // is still driven while the SAR samples it.
  always @(posedge clk)
    if (en === 1'b1 && clk === 1'b1 && sampling) begin : release_hold
      integer number;

      sampling = 1'b0;
      number = hold_count;
      #(P2E_LEAD_NS);
      if (holding && number == hold_count) begin
        held = vod;
        holding = 1'b0;
        vod = 0.0;
      end
    end

  // POWER-DOWN AND UNKNOWN CONTROLS
  // An unknown clk or en ends the hold at once, so that the outputs rest at VCM.
  always @(clk or en)
    if (en !== 1'b1 || (clk !== 1'b0 && clk !== 1'b1)) begin
      if (holding)
        held = vod;
      holding = 1'b0;
      sampling = 1'b0;
      vod = 0.0;
      if (en !== 1'b1) begin
        held = 0.0;
        armed <= 1'b0;
        ready <= 1'b0;
      end
    end

  // HOLD STEPPING
  // The core settles as a single pole whose rate is limited to the plain slew
  // rate. A hold without a boost waits t_start before it moves, and above
  // err_sense its pole falls towards tau_sense, reached at err_sensed. In a
  // boosted hold the enhancer adds the difference to the boosted rate in the
  // direction of the step from t_on, which comes later the smaller the step, until
  // the error falls to err_th and for t_off after it, and the pole is tau_rec from
  // its turn-on. The boosted rate grows from the plain rate at err_on towards
  // SR_BOOST with err_push as its scale. Once the boost is off and a step is within
  // the plain slew limit, the response is an exact exponential, so the tail is
  // taken TAIL_STRIDE steps at a time to keep long runs short.
  always begin : stepping
    integer number, steps;
    real    error, size, linear, limit, push, direction, off_since, decay, tail_decay;
    logic   boost_done, boosted, tail;

    wait (holding);
    number = hold_count;
    steps = 0;
    off_since = -1.0;
    tail = 1'b0;
    limit = sr_plain * step_ns * 1e-3;
    push = (sr_boost - sr_plain) * step_ns * 1e-3;
    decay = 1.0 - $exp(-step_ns / tau_ns);
    tail_decay = 1.0 - $exp(-TAIL_STRIDE * step_ns / tau_ns);
    error = target - vod;
    direction = error < 0.0 ? -1.0 : 1.0;
    size = error < 0.0 ? -error : error;
    boost_done = !boost;
    boosted = 1'b0;
    if (!boost)
      #(t_start_ns);

    while (holding && number == hold_count && (size >= SETTLED || !boost_done)) begin
      if (tail) begin
        #(TAIL_STRIDE * step_ns);
        if (holding && number == hold_count)
          vod = vod + error * tail_decay;
      end else begin
        #(step_ns);
        if (holding && number == hold_count) begin
          linear = error * decay;
          if (linear > limit)
            linear = limit;
          else if (linear < -limit)
            linear = -limit;
          vod = vod + linear;

          // ENHANCER
          if (!boost_done && steps * step_ns >= t_on_ns) begin
            if (!boosted) begin
              boosted = 1'b1;
              decay = 1.0 - $exp(-step_ns / tau_rec_ns);
              tail_decay = 1.0 - $exp(-TAIL_STRIDE * step_ns / tau_rec_ns);
            end
            if (off_since < 0.0 && direction * error <= err_th)
              off_since = steps * step_ns;
            if (off_since >= 0.0 && steps * step_ns - off_since >= t_off_ns)
              boost_done = 1'b1;
            else
              vod = vod + direction * push;
          end
          steps = steps + 1;
        end
      end

      error = target - vod;
      size = error < 0.0 ? -error : error;
      tail = boost_done && size * decay <= limit;
    end
    wait (!holding || number != hold_count);
  end

endmodule
