// Real-number model of the track-and-hold macro for the 10-bit monitor ADC.
// In track (clk high) the top plate of Cs settles towards the selected source through the source, the input
// filter and the switch on-resistance, which is interpolated from a table against its input. The falling clk
// freezes the sample, and in hold vout settles through a slew limit and the closed-loop time constant to
// vcm + offset + (vtop - vref) Cs/Cf, reduced by the finite gain at the hold feedback factor. The selects
// pass latches that are open while p2 is high, from a few ns after the falling clk to a few ns after the
// rising clk, as in cgen, so a select changed in one hold decides the sample of the next track.
`timescale 1ns / 1ps

module track_hold #(
    // switch on-resistance at 0, 0.55, 1.1, 1.65, 2.2, 2.75 and 3.3 V in (Ohm)
    parameter real RON_0 = 351.0,
    parameter real RON_1 = 363.0,
    parameter real RON_2 = 375.0,
    parameter real RON_3 = 388.0,
    parameter real RON_4 = 403.0,
    parameter real RON_5 = 418.0,
    parameter real RON_6 = 434.0,
    parameter real RON_STEP = 0.55,

    // source and input filter
    parameter real R_SOURCE = 1.0e3,
    parameter real R_FILTER = 2.0e3,
    parameter real C_FILTER = 1.8e-12,
    parameter real R_GND = 500.0,

    // capacitors
    parameter real CS = 1.0e-12,
    parameter real CF = 3.0e-12,
    parameter real CP = 56.0e-15,
    // top plate to ground, an estimate for the switch junctions and the wire
    parameter real C_TOP = 0.1e-12,

    // amplifier in the hold network
    parameter real A0 = 4155.0,
    parameter real GBW = 8.05e6,
    parameter real SLEW = 6.06e6,
    parameter real OFFSET = -2.18e-3,

    // p2 after the falling and the rising clk (ns)
    // From the cgen bench at tt, clk at vdd/2 to en_ref, one gate after p2: it rose 11.9 ns after the
    // falling clk (t_p2 in the log) and fell 4.9 ns after the rising clk (hold_after_clk_ns).
    parameter real P2_RISE = 11.9,
    parameter real P2_FALL = 4.9,

    // input-referred noise
    parameter real NOISE_RMS = 259.0e-6,
    parameter integer SEED = 1,

    // time step (ns)
    parameter real STEP = 2.0
) (
    input real vin,
    input real vref,
    input real vcm,
    input logic clk,
    input logic sel_in,
    input logic sel_gnd,
    input logic sel_ref,
    output real vout
);

  localparam real PI = 3.14159265358979;
  localparam real DT = STEP * 1.0e-9;
  localparam real BETA = CF / (CF + CS + CP);
  localparam real GAIN = (CS / CF) / (1.0 + 1.0 / (A0 * BETA));
  localparam real TAU_HOLD = 1.0 / (2.0 * PI * GBW * BETA);
  localparam real TAU_TRACK = 1.0 / (2.0 * PI * GBW);

  real vfilt;
  real vtop;
  real vsample;
  real vtarget;
  logic tracking;
  integer seed;
  logic latch_in;
  logic latch_gnd;
  logic latch_ref;

  initial begin
    vfilt = 0.0;
    vtop = 0.0;
    vsample = 0.0;
    vtarget = 0.0;
    vout = 0.0;
    tracking = 1'b0;
    seed = SEED;
  end

  // on-resistance, linear between the table levels and held beyond them
  function automatic real ron_at(input real v);
    real position;
    integer index;
    real table_ohm[0:6];
    begin
      table_ohm[0] = RON_0;
      table_ohm[1] = RON_1;
      table_ohm[2] = RON_2;
      table_ohm[3] = RON_3;
      table_ohm[4] = RON_4;
      table_ohm[5] = RON_5;
      table_ohm[6] = RON_6;
      position = v / RON_STEP;
      if (position <= 0.0) ron_at = table_ohm[0];
      else if (position >= 6.0) ron_at = table_ohm[6];
      else begin
        index = $rtoi(position);
        ron_at = table_ohm[index] + (position - index) * (table_ohm[index+1] - table_ohm[index]);
      end
    end
  endfunction

  function automatic real settle(input real from, input real to, input real tau);
    settle = to + (from - to) * $exp(-DT / tau);
  endfunction

  function automatic real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // Source, filter capacitor, switch and top plate form a ladder of two poles. We step it exactly for an
  // input held over the step, because splitting it into two single poles distorts once the step is longer
  // than the switch time constant.
  task automatic track_input(input real source, input real ron);
    real filter_g, switch_g, a11, a12, a21, a22, trace, root, fast, slow, e_fast, e_slow, df, dt_;
    begin
      filter_g = 1.0 / (R_SOURCE + R_FILTER);
      switch_g = 1.0 / ron;
      a11 = -(filter_g + switch_g) / C_FILTER;
      a12 = switch_g / C_FILTER;
      a21 = switch_g / (CS + C_TOP);
      a22 = -switch_g / (CS + C_TOP);
      trace = a11 + a22;
      root = $sqrt(trace * trace / 4.0 - (a11 * a22 - a12 * a21));
      fast = trace / 2.0 - root;
      slow = trace / 2.0 + root;
      e_fast = $exp(fast * DT);
      e_slow = $exp(slow * DT);

      // exp(A DT) = (e_slow (A - fast I) - e_fast (A - slow I)) / (slow - fast), about the source
      df = vfilt - source;
      dt_ = vtop - source;
      vfilt = source + ((e_slow * (a11 - fast) - e_fast * (a11 - slow)) * df
                        + (e_slow - e_fast) * a12 * dt_) / (slow - fast);
      vtop = source + ((e_slow - e_fast) * a21 * df
                       + (e_slow * (a22 - fast) - e_fast * (a22 - slow)) * dt_) / (slow - fast);
    end
  endtask

  // select latches, open while p2 is high
  logic p2;
  assign #(P2_RISE, P2_FALL) p2 = !clk;

  always_latch if (p2) begin
    latch_in = sel_in;
    latch_gnd = sel_gnd;
    latch_ref = sel_ref;
  end

  always begin
    #(STEP);

    // sample at the end of track, before the reference reaches the top plate
    if (tracking && !clk) begin
      vsample = vtop + NOISE_RMS * gaussian();
      vtarget = vcm + OFFSET + GAIN * (vsample - vref);
    end
    tracking = clk;

    // input filter and top plate
    if (tracking && latch_in) begin
      track_input(vin, ron_at(vfilt));
    end else begin
      vfilt = settle(vfilt, vin, (R_SOURCE + R_FILTER) * C_FILTER);
      if (!tracking) vtop = settle(vtop, vref, ron_at(vref) * (CS + C_TOP));
      else if (latch_gnd) vtop = settle(vtop, 0.0, R_GND * (CS + C_TOP));
      else if (latch_ref) vtop = settle(vtop, vref, ron_at(vref) * (CS + C_TOP));
    end

    // output, autozeroed in track, slew-limited in hold
    if (tracking) vout = settle(vout, vcm + OFFSET, TAU_TRACK);
    else begin
      real change;
      change = settle(vout, vtarget, TAU_HOLD) - vout;
      if (change > SLEW * DT) change = SLEW * DT;
      if (change < -SLEW * DT) change = -SLEW * DT;
      vout = vout + change;
    end
  end

endmodule
