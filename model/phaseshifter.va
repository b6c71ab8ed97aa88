`include "disciplines.vams"

module phaseshifter_model(rfin_p, rfin_n, out_p, out_n);
inout rfin_p, rfin_n, out_p, out_n;
electrical rfin_p, rfin_n, out_p, out_n;

// Every internal node holds the differential voltage of a pair of nodes in the macro (P less N), and
// every equation is the difference of the two KCL equations of that pair. The model is for AC only.
electrical filter_in;                    // rf_buffer collectors
electrical i1, q1;                       // first stage outputs
electrical i2, q2;                       // second stage outputs, vector cell inputs
electrical pole_ia, pole_ib, pole_qa, pole_qb;
electrical sum, out;

// BUFFER
parameter real gm_buf = 10.01e-3 from (0:inf);    // S, degenerated pair from the pins
parameter real r_buf = 121.1 from (0:inf);        // ohm, load
parameter real c_buf = 273.2e-15 from [0:inf);    // F, output with the first stage's bases

// FILTER, STAGE 1 AND STAGE 2
parameter real gm_1 = 10.24e-3 from (0:inf);      // S, gm_eff of each transistor
parameter real r_1 = 146.5 from (0:inf);          // ohm, load of each output
parameter real c_1 = 636.9e-15 from (0:inf);      // F, cross-coupled capacitor
parameter real cp_1 = 82.86e-15 from [0:inf);     // F, parasitic capacitance of each output
parameter real gm_2 = 9.978e-3 from (0:inf);      // S
parameter real r_2 = 147.8 from (0:inf);          // ohm
parameter real c_2 = 636.9e-15 from (0:inf);      // F
parameter real cp_2 = 149.4e-15 from [0:inf);     // F, with the vector cells' inputs

// VECTOR CELL GM TABLE
// Gm of one pair at tail currents 0, gm_step, ..., 12 gm_step, with the pole that carries its phase.
parameter real gm_step = 129e-6 from (0:inf);     // A
parameter real gm_00 = 0 from [0:inf);            // S
parameter real gm_01 = 2.312e-3 from [0:inf);
parameter real gm_02 = 4.568e-3 from [0:inf);
parameter real gm_03 = 6.77e-3 from [0:inf);
parameter real gm_04 = 8.921e-3 from [0:inf);
parameter real gm_05 = 11.02e-3 from [0:inf);
parameter real gm_06 = 13.08e-3 from [0:inf);
parameter real gm_07 = 15.08e-3 from [0:inf);
parameter real gm_08 = 17.05e-3 from [0:inf);
parameter real gm_09 = 18.97e-3 from [0:inf);
parameter real gm_10 = 20.85e-3 from [0:inf);
parameter real gm_11 = 22.69e-3 from [0:inf);
parameter real gm_12 = 24.49e-3 from [0:inf);
parameter real tau_00 = 90.53e-15;                // s
parameter real tau_01 = 90.53e-15;
parameter real tau_02 = 91.57e-15;
parameter real tau_03 = 91.49e-15;
parameter real tau_04 = 90.89e-15;
parameter real tau_05 = 90e-15;
parameter real tau_06 = 88.92e-15;
parameter real tau_07 = 87.69e-15;
parameter real tau_08 = 86.35e-15;
parameter real tau_09 = 84.91e-15;
parameter real tau_10 = 83.39e-15;
parameter real tau_11 = 81.79e-15;
parameter real tau_12 = 80.13e-15;

// DAC
parameter real dac_chosen = 774.2e-6 from [0:inf); // A, half 1 of all five bits, always on the chosen pair
parameter real dac_half_0 = 24.97e-6 from [0:inf); // A, half 2 of each bit
parameter real dac_half_1 = 49.93e-6 from [0:inf);
parameter real dac_half_2 = 99.87e-6 from [0:inf);
parameter real dac_half_3 = 199.7e-6 from [0:inf);
parameter real dac_half_4 = 399.5e-6 from [0:inf);

// SUMMING NODE AND OUTPUT STAGE INTO THE COMBINER PAIR
parameter real r_sum = 269.2 from (0:inf);        // ohm
parameter real c_sum = 197.4e-15 from [0:inf);    // F
parameter real gain_out = 2.168;                  // output over summing voltage at low frequency
parameter real tau_out = 14.58e-12;               // s, pole of the output stage

// STATE CODE
(* type="instance" *) parameter integer i_sign = 0 from [0:1];
(* type="instance" *) parameter integer i_mag = 31 from [0:31];
(* type="instance" *) parameter integer q_sign = 0 from [0:1];
(* type="instance" *) parameter integer q_mag = 0 from [0:31];

real chosen, other, tail_ia, tail_ib, tail_qa, tail_qb;
real gm_ia, gm_ib, gm_qa, gm_qb, tau_ia, tau_ib, tau_qa, tau_qb;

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

`define GM(current) lookup(current, gm_step, gm_00, gm_01, gm_02, gm_03, gm_04, gm_05, gm_06, gm_07, gm_08, gm_09, gm_10, gm_11, gm_12)
`define TAU(current) lookup(current, gm_step, tau_00, tau_01, tau_02, tau_03, tau_04, tau_05, tau_06, tau_07, tau_08, tau_09, tau_10, tau_11, tau_12)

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
