// udamp_ota: behavioural model of the two-stage Miller op-amp (cells/udamp_ota.spice), for
// system-level benches where the transistor cell is too slow. Same seven ports in the same order.
// Every parameter below is extracted from the transistor cell by `udamp model` at one corner and
// temperature, at the spec's conditions (vdd, vcm, Ibias, CL); the defaults are placeholders of the
// right size, not figures of the cell. Compiled by OpenVAF: `make model` (build/model/udamp_ota.osdi).
//
// Signal path, all voltages from vss:
//   input stage  a transconductance on (in_pos - in_neg + vos_v), saturating at the currents that
//                give the two slew rates, into the dominant node n1 (capacitance C_N1, resistance
//                r1): the DC gain a0 and the dominant pole fp1_hz; the output's swing limits act
//                on n1 as a clamp current, so an overdriven loop does not wind up past them;
//   pole pair    n1 -> n2 through a second-order section at f2_hz with quality q2: the cell's
//                non-dominant poles (the output pole and the pole of Rz with the capacitance on x)
//                lie close together and peak near 50 MHz, which one real second pole cannot follow;
//   zero         the output takes n2 plus its derivative over 2 pi fz_hz: the nulling resistor's
//                zero (left half plane for fz_hz > 0);
//   output       out follows that voltage through R_OUT from vdd (sourcing) or into vss (sinking).
// Bias and power-down: en above vdd/2 turns the bias on (b, smooth over 20 mV of en); the input
// stage's drive, the ibias pin's conductance (the pin voltage v_pin_v at the current i_pin_a) and
// the supply current i_vdd_a (from vdd, the pin's current apart) follow b. Powered down, the
// cell draws i_pd_a from vdd, opens its ibias pin, and its output floats to v_out_pd_v through
// R_OFF. The small-signal figures are those at the extraction's load and bias: the model's poles do
// not move with CL or Ibias, and the input common-mode range is not modelled.

`include "constants.vams"
`include "disciplines.vams"

// internal state nodes carry volts; C_N1 sets the dominant node's current scale
`define C_N1 1.0e-12
`define R_OUT 1.0
`define R_OFF 1.0e9
// en's logic threshold width (V) and the smallest current the output split resolves (A)
`define V_EN 0.02
`define I_SPLIT 1.0e-12

module udamp_ota_va(in_pos, in_neg, out, ibias, en, vdd, vss);
    inout in_pos, in_neg, out, ibias, en, vdd, vss;
    electrical in_pos, in_neg, out, ibias, en, vdd, vss;
    electrical n1, n2, n3;

    parameter real a0 = 3.0e3 from (1:inf);              // DC gain, V/V
    parameter real fp1_hz = 4.0e3 from (0:inf);          // dominant pole
    parameter real f2_hz = 4.0e7 from (0:inf);           // non-dominant pole pair
    parameter real q2 = 1.0 from (0:inf);                //   and its quality factor
    parameter real fz_hz = 5.0e7 exclude 0;              // zero: > 0 left half plane
    parameter real vos_v = 0.0;                          // input offset
    parameter real sr_rise_v_per_s = 1.0e7 from (0:inf);
    parameter real sr_fall_v_per_s = 1.0e7 from (0:inf);
    parameter real vout_lo_v = 0.2;                      // where the gain has fallen by 6 dB
    parameter real vout_hi_v = 0.9;
    parameter real clamp_lo_v = 0.03 from (0:inf);       // how fast it falls beyond each edge
    parameter real clamp_hi_v = 0.03 from (0:inf);
    parameter real i_vdd_a = 1.0e-4 from [0:inf);        // from vdd when on, the pin's apart
    parameter real i_pin_a = 1.0e-5 from (0:inf);        // into ibias when on
    parameter real v_pin_v = 0.4 from (0:inf);           //   at this pin voltage
    parameter real i_pd_a = 1.0e-9 from [0:inf);         // from vdd when powered down
    parameter real v_out_pd_v = 1.1;                     // where out floats when powered down

    real r1, gm, i_rise, i_fall, drive, i_n1, clamp, b, w2, v_int, i_out, i_src;

    analog begin
        r1 = 1.0 / (`M_TWO_PI * fp1_hz * `C_N1);
        gm = a0 / r1;
        i_rise = sr_rise_v_per_s * `C_N1;
        i_fall = sr_fall_v_per_s * `C_N1;
        w2 = `M_TWO_PI * f2_hz;

        // bias on: en's level against half the supply
        b = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / `V_EN));

        // dominant node: the net drive (input, leak, swing clamp) saturates at the slew currents
        clamp = clamp_hi_v / r1 * limexp((V(n1, vss) - vout_hi_v) / clamp_hi_v)
              - clamp_lo_v / r1 * limexp((vout_lo_v - V(n1, vss)) / clamp_lo_v);
        drive = gm * (V(in_pos, in_neg) + vos_v) - V(n1, vss) / r1 - clamp;
        if (drive > 0.0)
            i_n1 = i_rise * tanh(drive / i_rise);
        else
            i_n1 = i_fall * tanh(drive / i_fall);
        I(n1, vss) <+ `C_N1 * ddt(V(n1, vss)) - b * i_n1
                      + (1.0 - b) * (V(n1, vss) - v_out_pd_v) / (1.0e-3 * r1);

        // pole pair: n2 follows n1 at w2 with quality q2; n3 is n2's rate over w2
        I(n2, vss) <+ `C_N1 * ddt(V(n2, vss)) - `C_N1 * w2 * V(n3, vss);
        I(n3, vss) <+ `C_N1 * ddt(V(n3, vss))
                      - `C_N1 * w2 * (V(n1, vss) - V(n2, vss) - V(n3, vss) / q2);
        v_int = V(n2, vss) + w2 / (`M_TWO_PI * fz_hz) * V(n3, vss);

        // output current, drawn from vdd when it sources and returned to vss when it sinks
        i_out = b * (v_int - V(out, vss)) / `R_OUT + (1.0 - b) * (v_out_pd_v - V(out, vss)) / `R_OFF;
        i_src = 0.5 * (i_out + sqrt(i_out * i_out + `I_SPLIT * `I_SPLIT));
        I(vdd, out) <+ i_src;
        I(out, vss) <+ i_src - i_out;

        // supplies and the bias pin
        I(vdd, vss) <+ b * i_vdd_a + (1.0 - b) * i_pd_a;
        I(ibias, vss) <+ b * i_pin_a / v_pin_v * V(ibias, vss);
    end
endmodule
