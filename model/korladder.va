// Behavioural model of the korladder DAC, from its block runs at one corner.
`include "disciplines.vams"

module korladder(d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, track, vout);
  input d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, track;
  output vout;
  electrical d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, track, vout;
  electrical even, odd, held, out;  // interstage outputs n0, n32, the output buffer's input and output

  // COARSE STRING TAPS
  parameter real tap0 = 0.400, tap1 = 0.432, tap2 = 0.464, tap3 = 0.496;
  parameter real tap4 = 0.528, tap5 = 0.560, tap6 = 0.592, tap7 = 0.624;
  parameter real tap8 = 0.656, tap9 = 0.688, tap10 = 0.720, tap11 = 0.752;
  parameter real tap12 = 0.784, tap13 = 0.816, tap14 = 0.848, tap15 = 0.880;
  parameter real tap16 = 0.912, tap17 = 0.944, tap18 = 0.976, tap19 = 1.008;
  parameter real tap20 = 1.040, tap21 = 1.072, tap22 = 1.104, tap23 = 1.136;
  parameter real tap24 = 1.168, tap25 = 1.200, tap26 = 1.232, tap27 = 1.264;
  parameter real tap28 = 1.296, tap29 = 1.328, tap30 = 1.360, tap31 = 1.392;
  parameter real tap32 = 1.424;

  // BUFFER OFFSETS
  // Each offset is taken at the two ends of the range and is linear between
  // them, which carries the buffer's gain error as well.
  parameter real level_low = 0.400, level_high = 1.424;
  parameter real even_offset_low = 0, even_offset_high = 0;
  parameter real odd_offset_low = 0, odd_offset_high = 0;
  parameter real out_offset_low = 0, out_offset_high = 0;

  // SETTLING
  // Slew rates in V/s and small-signal time constants in s, each edge its own.
  parameter real even_slew_rise = 10e6 from (0:inf), even_slew_fall = 4e6 from (0:inf);
  parameter real even_tau_rise = 50e-9 from (0:inf), even_tau_fall = 50e-9 from (0:inf);
  parameter real odd_slew_rise = 10e6 from (0:inf), odd_slew_fall = 4e6 from (0:inf);
  parameter real odd_tau_rise = 50e-9 from (0:inf), odd_tau_fall = 50e-9 from (0:inf);
  parameter real out_slew_rise = 13e6 from (0:inf), out_slew_fall = 15e6 from (0:inf);
  parameter real out_tau_rise = 30e-9 from (0:inf), out_tau_fall = 30e-9 from (0:inf);

  // OUTPUT SWITCH
  // The output buffer's input follows the fine tree with hold_tau while
  // track is high and keeps its level while track is low.
  parameter real hold_tau = 0.1e-9 from (0:inf);  // transparent unless set

  parameter real threshold = 0.6;   // code bit and track level, half of DVDD
  parameter real cstate = 1e-12;    // scale of the state nodes' currents

  integer coarse, fine, even_index, odd_index, position;
  real even_tap, odd_tap, fine_level;

  // Linear response below the knee, slewing above it: the rate is
  // slew * tanh(error / (slew * tau)).
  analog function real follow;
    input error, slew_rise, slew_fall, tau_rise, tau_fall;
    real error, slew_rise, slew_fall, tau_rise, tau_fall;
    begin
      if (error >= 0)
        follow = slew_rise * tanh(error / (slew_rise * tau_rise));
      else
        follow = slew_fall * tanh(error / (slew_fall * tau_fall));
    end
  endfunction

  analog function real offset;
    input level, low, high, level_low, level_high;
    real level, low, high, level_low, level_high;
    begin
      offset = low + (high - low) * (level - level_low) / (level_high - level_low);
    end
  endfunction

  analog begin
    // CODE
    fine = (V(d0) > threshold ? 1 : 0) + (V(d1) > threshold ? 2 : 0) + (V(d2) > threshold ? 4 : 0)
         + (V(d3) > threshold ? 8 : 0) + (V(d4) > threshold ? 16 : 0);
    coarse = (V(d5) > threshold ? 1 : 0) + (V(d6) > threshold ? 2 : 0) + (V(d7) > threshold ? 4 : 0)
           + (V(d8) > threshold ? 8 : 0) + (V(d9) > threshold ? 16 : 0);

    // COARSE TREES
    // The pair of taps coarse and coarse + 1; the even tree takes the even one.
    even_index = 2 * ((coarse + 1) / 2);
    odd_index = 2 * (coarse / 2) + 1;
    case (even_index)
      0: even_tap = tap0;
      2: even_tap = tap2;
      4: even_tap = tap4;
      6: even_tap = tap6;
      8: even_tap = tap8;
      10: even_tap = tap10;
      12: even_tap = tap12;
      14: even_tap = tap14;
      16: even_tap = tap16;
      18: even_tap = tap18;
      20: even_tap = tap20;
      22: even_tap = tap22;
      24: even_tap = tap24;
      26: even_tap = tap26;
      28: even_tap = tap28;
      30: even_tap = tap30;
      default: even_tap = tap32;
    endcase
    case (odd_index)
      1: odd_tap = tap1;
      3: odd_tap = tap3;
      5: odd_tap = tap5;
      7: odd_tap = tap7;
      9: odd_tap = tap9;
      11: odd_tap = tap11;
      13: odd_tap = tap13;
      15: odd_tap = tap15;
      17: odd_tap = tap17;
      19: odd_tap = tap19;
      21: odd_tap = tap21;
      23: odd_tap = tap23;
      25: odd_tap = tap25;
      27: odd_tap = tap27;
      29: odd_tap = tap29;
      default: odd_tap = tap31;
    endcase

    // INTERSTAGE BUFFERS
    I(even) <+ cstate * ddt(V(even));
    I(even) <+ -cstate * follow(even_tap + offset(even_tap, even_offset_low, even_offset_high, level_low, level_high) - V(even),
                                even_slew_rise, even_slew_fall, even_tau_rise, even_tau_fall);
    I(odd) <+ cstate * ddt(V(odd));
    I(odd) <+ -cstate * follow(odd_tap + offset(odd_tap, odd_offset_low, odd_offset_high, level_low, level_high) - V(odd),
                               odd_slew_rise, odd_slew_fall, odd_tau_rise, odd_tau_fall);

    // FINE STRING AND TREE
    // The fine code counts up from n0 at even coarse codes and down from n32
    // at odd ones, where the even buffer holds the upper tap.
    position = (coarse % 2 == 0) ? fine : 32 - fine;
    fine_level = V(even) + (V(odd) - V(even)) * position / 32.0;

    // OUTPUT SWITCH
    // A leak of 1e-9 of the closed conductance keeps the held node defined
    // at DC while track is low.
    I(held) <+ cstate * ddt(V(held));
    I(held) <+ -cstate / hold_tau * (V(track) > threshold ? 1 : 1e-9) * (fine_level - V(held));

    // OUTPUT BUFFER
    I(out) <+ cstate * ddt(V(out));
    I(out) <+ -cstate * follow(V(held) + offset(V(held), out_offset_low, out_offset_high, level_low, level_high) - V(out),
                               out_slew_rise, out_slew_fall, out_tau_rise, out_tau_fall);
    V(vout) <+ V(out);
  end
endmodule
