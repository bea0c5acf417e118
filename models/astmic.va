`include "constants.vams"
`include "disciplines.vams"

module astmic(vdd, vss, vdl, iref, vcm, inp, inn, out, test,
    code0, code1, code2, code3, code4, code5, code6, code7,
    code8, code9, code10, code11, code12, code13, code14,
    clk, rst_n, test_en, test_sel);
inout vdd, vss, vdl, iref, vcm, inp, inn, out, test,
    code0, code1, code2, code3, code4, code5, code6, code7,
    code8, code9, code10, code11, code12, code13, code14,
    clk, rst_n, test_en, test_sel;
electrical vdd, vss, vdl, iref, vcm, inp, inn, out, test,
    code0, code1, code2, code3, code4, code5, code6, code7,
    code8, code9, code10, code11, code12, code13, code14,
    clk, rst_n, test_en, test_sel;
electrical fb, amp, noise;

// per code, from the block fits
parameter real rs_0 = 1.2e6, rs_1 = 1.017e6, rs_2 = 8.616e5, rs_3 = 7.3e5,
    rs_4 = 6.186e5, rs_5 = 5.241e5, rs_6 = 4.441e5, rs_7 = 3.763e5,
    rs_8 = 3.189e5, rs_9 = 2.702e5, rs_10 = 2.289e5, rs_11 = 1.94e5,
    rs_12 = 1.644e5, rs_13 = 1.393e5, rs_14 = 1.18e5, rs_15 = 1e5;
parameter real rf_0 = 1.08e7, rf_1 = 9.151e6, rf_2 = 7.754e6, rf_3 = 6.57e6,
    rf_4 = 5.567e6, rf_5 = 4.717e6, rf_6 = 3.997e6, rf_7 = 3.387e6,
    rf_8 = 2.87e6, rf_9 = 2.432e6, rf_10 = 2.06e6, rf_11 = 1.746e6,
    rf_12 = 1.479e6, rf_13 = 1.254e6, rf_14 = 1.062e6, rf_15 = 9e5;
parameter real a0_0 = 5e4, a0_1 = 5e4, a0_2 = 5e4, a0_3 = 5e4,
    a0_4 = 5e4, a0_5 = 5e4, a0_6 = 5e4, a0_7 = 5e4,
    a0_8 = 5e4, a0_9 = 5e4, a0_10 = 5e4, a0_11 = 5e4,
    a0_12 = 5e4, a0_13 = 5e4, a0_14 = 5e4, a0_15 = 5e4;
parameter real wp1_0 = 10.47, wp1_1 = 12.36, wp1_2 = 14.59, wp1_3 = 17.21,
    wp1_4 = 20.31, wp1_5 = 23.97, wp1_6 = 28.29, wp1_7 = 33.39,
    wp1_8 = 39.41, wp1_9 = 46.51, wp1_10 = 54.89, wp1_11 = 64.78,
    wp1_12 = 76.45, wp1_13 = 90.22, wp1_14 = 106.5, wp1_15 = 125.7;
parameter real en_0 = 2.5e-8, en_1 = 2.5e-8, en_2 = 2.5e-8, en_3 = 2.5e-8,
    en_4 = 2.5e-8, en_5 = 2.5e-8, en_6 = 2.5e-8, en_7 = 2.5e-8,
    en_8 = 2.5e-8, en_9 = 2.5e-8, en_10 = 2.5e-8, en_11 = 2.5e-8,
    en_12 = 2.5e-8, en_13 = 2.5e-8, en_14 = 2.5e-8, en_15 = 2.5e-8;
parameter real fc_0 = 100, fc_1 = 100, fc_2 = 100, fc_3 = 100,
    fc_4 = 100, fc_5 = 100, fc_6 = 100, fc_7 = 100,
    fc_8 = 100, fc_9 = 100, fc_10 = 100, fc_11 = 100,
    fc_12 = 100, fc_13 = 100, fc_14 = 100, fc_15 = 100;
parameter real iq_0 = 3.333e-6, iq_1 = 3.934e-6, iq_2 = 4.643e-6, iq_3 = 5.479e-6,
    iq_4 = 6.466e-6, iq_5 = 7.631e-6, iq_6 = 9.006e-6, iq_7 = 1.063e-5,
    iq_8 = 1.254e-5, iq_9 = 1.48e-5, iq_10 = 1.747e-5, iq_11 = 2.062e-5,
    iq_12 = 2.433e-5, iq_13 = 2.872e-5, iq_14 = 3.389e-5, iq_15 = 4e-5;

// shared by every code
parameter real cf = 44e-12 from (0:inf);
parameter real swing_low = 0.2 from [0:inf);
parameter real swing_high = 0.2 from [0:inf);
parameter real knee = 10e-3 from (0:inf);
parameter real ivdl = 0;
parameter real iref_resistance = 2.6e6 from (0:inf);
parameter real test_resistance = 3e3 from (0:inf);
parameter real park_resistance = 100e3 from (0:inf);
parameter real open_resistance = 1e12 from (0:inf);

integer k;
real half, rs, rf, a0, wp1, en, fc, iq;
real low, high, drive, error, test_conductance, park_conductance;

analog function real softplus;
  input x, width;
  real x, width;
  begin
    if (x > 40 * width)
      softplus = x;
    else
      softplus = width * ln(1 + exp(x / width));
  end
endfunction

analog begin
  // code
  half = V(vdl, vss) / 2;
  k = 0;
  if (V(code0, vss) > half) k = k + 1;
  if (V(code1, vss) > half) k = k + 1;
  if (V(code2, vss) > half) k = k + 1;
  if (V(code3, vss) > half) k = k + 1;
  if (V(code4, vss) > half) k = k + 1;
  if (V(code5, vss) > half) k = k + 1;
  if (V(code6, vss) > half) k = k + 1;
  if (V(code7, vss) > half) k = k + 1;
  if (V(code8, vss) > half) k = k + 1;
  if (V(code9, vss) > half) k = k + 1;
  if (V(code10, vss) > half) k = k + 1;
  if (V(code11, vss) > half) k = k + 1;
  if (V(code12, vss) > half) k = k + 1;
  if (V(code13, vss) > half) k = k + 1;
  if (V(code14, vss) > half) k = k + 1;
  case (k)
    0: begin rs = rs_0; rf = rf_0; a0 = a0_0; wp1 = wp1_0; en = en_0; fc = fc_0; iq = iq_0; end
    1: begin rs = rs_1; rf = rf_1; a0 = a0_1; wp1 = wp1_1; en = en_1; fc = fc_1; iq = iq_1; end
    2: begin rs = rs_2; rf = rf_2; a0 = a0_2; wp1 = wp1_2; en = en_2; fc = fc_2; iq = iq_2; end
    3: begin rs = rs_3; rf = rf_3; a0 = a0_3; wp1 = wp1_3; en = en_3; fc = fc_3; iq = iq_3; end
    4: begin rs = rs_4; rf = rf_4; a0 = a0_4; wp1 = wp1_4; en = en_4; fc = fc_4; iq = iq_4; end
    5: begin rs = rs_5; rf = rf_5; a0 = a0_5; wp1 = wp1_5; en = en_5; fc = fc_5; iq = iq_5; end
    6: begin rs = rs_6; rf = rf_6; a0 = a0_6; wp1 = wp1_6; en = en_6; fc = fc_6; iq = iq_6; end
    7: begin rs = rs_7; rf = rf_7; a0 = a0_7; wp1 = wp1_7; en = en_7; fc = fc_7; iq = iq_7; end
    8: begin rs = rs_8; rf = rf_8; a0 = a0_8; wp1 = wp1_8; en = en_8; fc = fc_8; iq = iq_8; end
    9: begin rs = rs_9; rf = rf_9; a0 = a0_9; wp1 = wp1_9; en = en_9; fc = fc_9; iq = iq_9; end
    10: begin rs = rs_10; rf = rf_10; a0 = a0_10; wp1 = wp1_10; en = en_10; fc = fc_10; iq = iq_10; end
    11: begin rs = rs_11; rf = rf_11; a0 = a0_11; wp1 = wp1_11; en = en_11; fc = fc_11; iq = iq_11; end
    12: begin rs = rs_12; rf = rf_12; a0 = a0_12; wp1 = wp1_12; en = en_12; fc = fc_12; iq = iq_12; end
    13: begin rs = rs_13; rf = rf_13; a0 = a0_13; wp1 = wp1_13; en = en_13; fc = fc_13; iq = iq_13; end
    14: begin rs = rs_14; rf = rf_14; a0 = a0_14; wp1 = wp1_14; en = en_14; fc = fc_14; iq = iq_14; end
    default: begin rs = rs_15; rf = rf_15; a0 = a0_15; wp1 = wp1_15; en = en_15; fc = fc_15; iq = iq_15; end
  endcase

  // feedback network
  I(out, fb) <+ V(out, fb) / rf + cf * ddt(V(out, fb));
  I(fb, vcm) <+ V(fb, vcm) / rs;

  // input noise
  I(noise, vss) <+ V(noise, vss);
  I(noise, vss) <+ white_noise(en * en, "white");
  I(noise, vss) <+ flicker_noise(en * en * fc, 1, "flicker");

  // single-pole amplifier
  error = V(inp, inn) + V(noise, vss) - V(fb, vcm);
  I(amp, vss) <+ V(amp, vss) + ddt(V(amp, vss)) / wp1 - a0 * error;

  // output, clipped smoothly at the swing
  low = V(vss) + swing_low;
  high = V(vdd) - swing_high;
  drive = V(vcm) + V(amp, vss);
  V(out) <+ low + softplus(drive - low, knee) - softplus(drive - high, knee);

  // supplies and reference
  I(vdd, vss) <+ iq;
  I(vdl, vss) <+ ivdl;
  I(iref, vss) <+ V(iref, vss) / iref_resistance;

  // test pin, parked in normal mode, on out in output readout, open in bias readout
  test_conductance = 0;
  park_conductance = 1 / park_resistance;
  if (V(test_en, vss) > half) begin
    park_conductance = 1 / open_resistance;
    if (V(test_sel, vss) > half)
      test_conductance = 1 / test_resistance;
  end
  I(out, test) <+ V(out, test) * test_conductance;
  I(test, vss) <+ V(test, vss) * park_conductance;
end
endmodule
