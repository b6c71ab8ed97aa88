`include "disciplines.vams"

module phaseshifter_model(rfin_p, rfin_n, out_p, out_n);
inout rfin_p, rfin_n, out_p, out_n;
electrical rfin_p, rfin_n, out_p, out_n;

// Every internal node holds the differential voltage of a pair of nodes in the macro (P less N), and
// every equation is the difference of the two KCL equations of that pair. The model is for AC only.
// The defaults are the model bench's fit at tt, written by python3 -m phaseshifter.model_defaults.
electrical filter_in;                    // rf_buffer collectors
electrical i1, q1;                       // first stage outputs
electrical i2, q2;                       // second stage outputs, vector cell inputs
electrical pole_ia, pole_ib, pole_qa, pole_qb;
electrical sum, out;

// BUFFER
parameter real gm_buf = 9.6969e-3 from (0:inf);   // S, degenerated pair from the pins
parameter real r_buf = 122.88 from (0:inf);       // ohm, load
parameter real c_buf = 206.21e-15 from [0:inf);   // F, output with the first stage's bases

// FILTER, STAGE 1 AND STAGE 2
parameter real gm_1 = 10.204e-3 from (0:inf);     // S, gm_eff of each transistor
parameter real r_1 = 147.54 from (0:inf);         // ohm, load of each output
parameter real c_1 = 636.93e-15 from (0:inf);     // F, cross-coupled capacitor
parameter real cp_1 = 110.67e-15 from [0:inf);    // F, parasitic capacitance of each output
parameter real gm_2 = 9.99e-3 from (0:inf);       // S
parameter real r_2 = 153.23 from (0:inf);         // ohm
parameter real c_2 = 636.93e-15 from (0:inf);     // F
parameter real cp_2 = 66.145e-15 from [0:inf);    // F, without the vector cells' inputs

// VECTOR CELL GM TABLE
// Gm of one pair at tail currents 0, gm_step, ..., 12 gm_step, with the pole that carries its phase.
parameter real gm_step = 129.01e-6 from (0:inf);  // A
parameter real gm_00 = 0 from [0:inf);            // S
parameter real gm_01 = 2.2185e-3 from [0:inf);
parameter real gm_02 = 4.3834e-3 from [0:inf);
parameter real gm_03 = 6.4971e-3 from [0:inf);
parameter real gm_04 = 8.5614e-3 from [0:inf);
parameter real gm_05 = 10.578e-3 from [0:inf);
parameter real gm_06 = 12.55e-3 from [0:inf);
parameter real gm_07 = 14.477e-3 from [0:inf);
parameter real gm_08 = 16.362e-3 from [0:inf);
parameter real gm_09 = 18.206e-3 from [0:inf);
parameter real gm_10 = 20.01e-3 from [0:inf);
parameter real gm_11 = 21.776e-3 from [0:inf);
parameter real gm_12 = 23.505e-3 from [0:inf);
parameter real tau_00 = 124.75e-15;               // s
parameter real tau_01 = 124.75e-15;
parameter real tau_02 = 122.35e-15;
parameter real tau_03 = 121.73e-15;
parameter real tau_04 = 121.28e-15;
parameter real tau_05 = 120.8e-15;
parameter real tau_06 = 120.26e-15;
parameter real tau_07 = 119.62e-15;
parameter real tau_08 = 118.91e-15;
parameter real tau_09 = 118.12e-15;
parameter real tau_10 = 117.25e-15;
parameter real tau_11 = 116.31e-15;
parameter real tau_12 = 115.31e-15;

// VECTOR CELL INPUT
// Conductance and capacitance of a cell's input at each DAC magnitude, both tails on the DAC.
parameter real g_in_00 = 208.8e-6 from [0:inf);  // S
parameter real g_in_01 = 208.8e-6 from [0:inf);
parameter real g_in_02 = 208.8e-6 from [0:inf);
parameter real g_in_03 = 208.79e-6 from [0:inf);
parameter real g_in_04 = 208.78e-6 from [0:inf);
parameter real g_in_05 = 208.77e-6 from [0:inf);
parameter real g_in_06 = 208.76e-6 from [0:inf);
parameter real g_in_07 = 208.74e-6 from [0:inf);
parameter real g_in_08 = 208.72e-6 from [0:inf);
parameter real g_in_09 = 208.7e-6 from [0:inf);
parameter real g_in_10 = 208.68e-6 from [0:inf);
parameter real g_in_11 = 208.65e-6 from [0:inf);
parameter real g_in_12 = 208.62e-6 from [0:inf);
parameter real g_in_13 = 208.59e-6 from [0:inf);
parameter real g_in_14 = 208.55e-6 from [0:inf);
parameter real g_in_15 = 208.51e-6 from [0:inf);
parameter real g_in_16 = 208.47e-6 from [0:inf);
parameter real g_in_17 = 208.43e-6 from [0:inf);
parameter real g_in_18 = 208.38e-6 from [0:inf);
parameter real g_in_19 = 208.33e-6 from [0:inf);
parameter real g_in_20 = 208.28e-6 from [0:inf);
parameter real g_in_21 = 208.22e-6 from [0:inf);
parameter real g_in_22 = 208.16e-6 from [0:inf);
parameter real g_in_23 = 208.1e-6 from [0:inf);
parameter real g_in_24 = 208.03e-6 from [0:inf);
parameter real g_in_25 = 207.96e-6 from [0:inf);
parameter real g_in_26 = 207.88e-6 from [0:inf);
parameter real g_in_27 = 207.8e-6 from [0:inf);
parameter real g_in_28 = 207.71e-6 from [0:inf);
parameter real g_in_29 = 207.62e-6 from [0:inf);
parameter real g_in_30 = 207.51e-6 from [0:inf);
parameter real g_in_31 = 207.52e-6 from [0:inf);
parameter real c_in_00 = 175.14e-15 from [0:inf);  // F
parameter real c_in_01 = 175.14e-15 from [0:inf);
parameter real c_in_02 = 175.14e-15 from [0:inf);
parameter real c_in_03 = 175.14e-15 from [0:inf);
parameter real c_in_04 = 175.13e-15 from [0:inf);
parameter real c_in_05 = 175.13e-15 from [0:inf);
parameter real c_in_06 = 175.12e-15 from [0:inf);
parameter real c_in_07 = 175.11e-15 from [0:inf);
parameter real c_in_08 = 175.1e-15 from [0:inf);
parameter real c_in_09 = 175.09e-15 from [0:inf);
parameter real c_in_10 = 175.08e-15 from [0:inf);
parameter real c_in_11 = 175.06e-15 from [0:inf);
parameter real c_in_12 = 175.04e-15 from [0:inf);
parameter real c_in_13 = 175.03e-15 from [0:inf);
parameter real c_in_14 = 175.01e-15 from [0:inf);
parameter real c_in_15 = 174.99e-15 from [0:inf);
parameter real c_in_16 = 174.96e-15 from [0:inf);
parameter real c_in_17 = 174.94e-15 from [0:inf);
parameter real c_in_18 = 174.91e-15 from [0:inf);
parameter real c_in_19 = 174.88e-15 from [0:inf);
parameter real c_in_20 = 174.84e-15 from [0:inf);
parameter real c_in_21 = 174.81e-15 from [0:inf);
parameter real c_in_22 = 174.76e-15 from [0:inf);
parameter real c_in_23 = 174.72e-15 from [0:inf);
parameter real c_in_24 = 174.67e-15 from [0:inf);
parameter real c_in_25 = 174.61e-15 from [0:inf);
parameter real c_in_26 = 174.55e-15 from [0:inf);
parameter real c_in_27 = 174.47e-15 from [0:inf);
parameter real c_in_28 = 174.38e-15 from [0:inf);
parameter real c_in_29 = 174.27e-15 from [0:inf);
parameter real c_in_30 = 174.09e-15 from [0:inf);
parameter real c_in_31 = 172.26e-15 from [0:inf);

// DAC
parameter real dac_chosen = 774.21e-6 from [0:inf); // A, half 1 of all five bits, always on the chosen pair
parameter real dac_half_0 = 24.967e-6 from [0:inf); // A, half 2 of each bit
parameter real dac_half_1 = 49.934e-6 from [0:inf);
parameter real dac_half_2 = 99.867e-6 from [0:inf);
parameter real dac_half_3 = 199.73e-6 from [0:inf);
parameter real dac_half_4 = 399.45e-6 from [0:inf);

// SUMMING NODE AND OUTPUT STAGE INTO THE COMBINER PAIR
parameter real r_sum = 269.13 from (0:inf);       // ohm
parameter real c_sum = 290.42e-15 from [0:inf);   // F
parameter real gain_out = 2.1493;                 // output over summing voltage at low frequency
parameter real tau_out = 17.923e-12;              // s, pole of the output stage

// STATE CODE
(* type="instance" *) parameter integer i_sign = 0 from [0:1];
(* type="instance" *) parameter integer i_mag = 31 from [0:31];
(* type="instance" *) parameter integer q_sign = 0 from [0:1];
(* type="instance" *) parameter integer q_mag = 0 from [0:31];

real chosen, other, tail_ia, tail_ib, tail_qa, tail_qb;
real gm_ia, gm_ib, gm_qa, gm_qb, tau_ia, tau_ib, tau_qa, tau_qb;
real g_in_i, c_in_i, g_in_q, c_in_q;

analog function real hat;
  input x;
  real x;
  hat = (abs(x) < 1.0) ? 1.0 - abs(x) : 0.0;
endfunction

// Linear interpolation on the table grid, clamped to its ends.
analog function real lookup;
  input current, step, y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12;
  real current, step, y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12;
  real x;
  begin
    x = min(max(current / step, 0.0), 12.0);
    lookup = y00 * hat(x) + y01 * hat(x - 1) + y02 * hat(x - 2) + y03 * hat(x - 3)
           + y04 * hat(x - 4) + y05 * hat(x - 5) + y06 * hat(x - 6) + y07 * hat(x - 7)
           + y08 * hat(x - 8) + y09 * hat(x - 9) + y10 * hat(x - 10) + y11 * hat(x - 11)
           + y12 * hat(x - 12);
  end
endfunction

// Entry of a 32-point table at a magnitude.
analog function real entry;
  input magnitude, y00, y01, y02, y03, y04, y05, y06, y07,
    y08, y09, y10, y11, y12, y13, y14, y15,
    y16, y17, y18, y19, y20, y21, y22, y23,
    y24, y25, y26, y27, y28, y29, y30, y31;
  integer magnitude;
  real y00, y01, y02, y03, y04, y05, y06, y07,
    y08, y09, y10, y11, y12, y13, y14, y15,
    y16, y17, y18, y19, y20, y21, y22, y23,
    y24, y25, y26, y27, y28, y29, y30, y31;
  case (magnitude)
    0: entry = y00;
    1: entry = y01;
    2: entry = y02;
    3: entry = y03;
    4: entry = y04;
    5: entry = y05;
    6: entry = y06;
    7: entry = y07;
    8: entry = y08;
    9: entry = y09;
    10: entry = y10;
    11: entry = y11;
    12: entry = y12;
    13: entry = y13;
    14: entry = y14;
    15: entry = y15;
    16: entry = y16;
    17: entry = y17;
    18: entry = y18;
    19: entry = y19;
    20: entry = y20;
    21: entry = y21;
    22: entry = y22;
    23: entry = y23;
    24: entry = y24;
    25: entry = y25;
    26: entry = y26;
    27: entry = y27;
    28: entry = y28;
    29: entry = y29;
    30: entry = y30;
    default: entry = y31;
  endcase
endfunction

`define GM(current) lookup(current, gm_step, gm_00, gm_01, gm_02, gm_03, gm_04, gm_05, gm_06, gm_07, gm_08, gm_09, gm_10, gm_11, gm_12)
`define TAU(current) lookup(current, gm_step, tau_00, tau_01, tau_02, tau_03, tau_04, tau_05, tau_06, tau_07, tau_08, tau_09, tau_10, tau_11, tau_12)
`define G_IN(mag) entry(mag, g_in_00, g_in_01, g_in_02, g_in_03, g_in_04, g_in_05, g_in_06, g_in_07, \
    g_in_08, g_in_09, g_in_10, g_in_11, g_in_12, g_in_13, g_in_14, g_in_15, \
    g_in_16, g_in_17, g_in_18, g_in_19, g_in_20, g_in_21, g_in_22, g_in_23, \
    g_in_24, g_in_25, g_in_26, g_in_27, g_in_28, g_in_29, g_in_30, g_in_31)
`define C_IN(mag) entry(mag, c_in_00, c_in_01, c_in_02, c_in_03, c_in_04, c_in_05, c_in_06, c_in_07, \
    c_in_08, c_in_09, c_in_10, c_in_11, c_in_12, c_in_13, c_in_14, c_in_15, \
    c_in_16, c_in_17, c_in_18, c_in_19, c_in_20, c_in_21, c_in_22, c_in_23, \
    c_in_24, c_in_25, c_in_26, c_in_27, c_in_28, c_in_29, c_in_30, c_in_31)

// Half 2 of bit b joins the chosen pair while the bit is set and feeds the other pair while it is clear.
// The bits are taken by shift and mask, because OpenVAF does not group a / b % c from the left.
`define BIT(mag, b) (((mag) >> (b)) & 1)
`define CHOSEN(mag) (dac_chosen + dac_half_0 * `BIT(mag, 0) + dac_half_1 * `BIT(mag, 1) \
    + dac_half_2 * `BIT(mag, 2) + dac_half_3 * `BIT(mag, 3) + dac_half_4 * `BIT(mag, 4))
`define OTHER(mag) (dac_half_0 * (1 - `BIT(mag, 0)) + dac_half_1 * (1 - `BIT(mag, 1)) \
    + dac_half_2 * (1 - `BIT(mag, 2)) + dac_half_3 * (1 - `BIT(mag, 3)) + dac_half_4 * (1 - `BIT(mag, 4)))

analog begin
  // DAC STEERING
  chosen = `CHOSEN(i_mag);
  other = `OTHER(i_mag);
  tail_ia = i_sign ? other : chosen;
  tail_ib = i_sign ? chosen : other;
  chosen = `CHOSEN(q_mag);
  other = `OTHER(q_mag);
  tail_qa = q_sign ? other : chosen;
  tail_qb = q_sign ? chosen : other;

  gm_ia = `GM(tail_ia);
  gm_ib = `GM(tail_ib);
  gm_qa = `GM(tail_qa);
  gm_qb = `GM(tail_qb);
  tau_ia = `TAU(tail_ia);
  tau_ib = `TAU(tail_ib);
  tau_qa = `TAU(tail_qa);
  tau_qb = `TAU(tail_qb);
  g_in_i = `G_IN(i_mag);
  c_in_i = `C_IN(i_mag);
  g_in_q = `G_IN(q_mag);
  c_in_q = `C_IN(q_mag);

  // BUFFER
  I(filter_in) <+ -gm_buf * V(rfin_p, rfin_n) + V(filter_in) / r_buf + c_buf * ddt(V(filter_in));

  // STAGE 1
  // Both pairs take the buffer output. The I outputs see c_1 from the input of their own polarity,
  // the Q outputs from the opposite one, so that Q lags I by 90 degrees at gm_1 / c_1.
  I(filter_in) <+ c_1 * ddt(2 * V(filter_in) - V(i1) + V(q1));
  I(i1) <+ -gm_1 * V(filter_in) + V(i1) / r_1 + cp_1 * ddt(V(i1)) + c_1 * ddt(V(i1) - V(filter_in));
  I(q1) <+ -gm_1 * V(filter_in) + V(q1) / r_1 + cp_1 * ddt(V(q1)) + c_1 * ddt(V(q1) + V(filter_in));

  // STAGE 2
  // The Q pair's output is taken inverted, so that Q leads I.
  I(i1) <+ c_2 * ddt(V(i1) - V(q2));
  I(q1) <+ c_2 * ddt(V(q1) - V(i2));
  I(i2) <+ -gm_2 * V(i1) + V(i2) / r_2 + cp_2 * ddt(V(i2)) + c_2 * ddt(V(i2) - V(q1));
  I(q2) <+ gm_2 * V(q1) + V(q2) / r_2 + cp_2 * ddt(V(q2)) + c_2 * ddt(V(q2) - V(i1));

  // VECTOR CELL INPUTS ON THE SECOND STAGE
  I(i2) <+ g_in_i * V(i2) + c_in_i * ddt(V(i2));
  I(q2) <+ g_in_q * V(q2) + c_in_q * ddt(V(q2));

  // VECTOR CELLS, GM(IA) - GM(IB)
  I(pole_ia) <+ V(pole_ia) + tau_ia * ddt(V(pole_ia)) - V(i2);
  I(pole_ib) <+ V(pole_ib) + tau_ib * ddt(V(pole_ib)) - V(i2);
  I(pole_qa) <+ V(pole_qa) + tau_qa * ddt(V(pole_qa)) - V(q2);
  I(pole_qb) <+ V(pole_qb) + tau_qb * ddt(V(pole_qb)) - V(q2);
  I(sum) <+ -gm_ia * V(pole_ia) + gm_ib * V(pole_ib) - gm_qa * V(pole_qa) + gm_qb * V(pole_qb);

  // SUMMING NODE AND OUTPUT STAGE
  I(sum) <+ V(sum) / r_sum + c_sum * ddt(V(sum));
  I(out) <+ V(out) + tau_out * ddt(V(out)) - gain_out * V(sum);
  V(out_p) <+ 0.5 * V(out);
  V(out_n) <+ -0.5 * V(out);
end

endmodule
