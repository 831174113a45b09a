// Behavioural model of the Amaf filter: input amplifier, gm-C ladder and tuning map.
`include "constants.vams"
`include "disciplines.vams"

module amaf_va(vin, vref, vcal, range, outp, outn, vdd, vss);
    inout vin, vref, vcal, range, outp, outn, vdd, vss;
    electrical vin, vref, vcal, range, outp, outn, vdd, vss;

    // ladder nodes, each as the swing of one side about the common mode
    electrical n1, l2, n3, l4, out;
    // drive of each cell after its pole and zero, in differential volts
    electrical x0, x1, x2, x3, x4, x5, x6, x7, x8, x9, x10;

    // CELL
    // gm is one side's output current per differential input volt
    parameter real gm = 200e-6 from (0:inf);
    parameter real fz = 1e12 exclude 0;            // negative for a zero in the right half-plane
    parameter real fp = 1e12 from (0:inf);
    parameter real a3 = 0.0;                        // per V2 of differential input
    parameter real a5 = 0.0;                        // per V4
    parameter real go = 0.5e-6 from [0:inf);        // output conductance of one side

    // NODE CAPACITANCE, ONE SIDE, FULL RANGE
    // totals at the node: drawn capacitor, cells, switches, wiring, and at out the converter
    parameter real c1 = 13.40e-12 from (0:inf);
    parameter real c2 = 2.11e-12 from [0:inf);      // floating, n1 to n3
    parameter real c3 = 19.74e-12 from (0:inf);
    parameter real c4 = 6.16e-12 from [0:inf);      // floating, n3 to out
    parameter real c5 = 10.54e-12 from (0:inf);
    parameter real cl2 = 13.55e-12 from (0:inf);
    parameter real cl4 = 10.12e-12 from (0:inf);

    // added in half range, by default the whole element value again
    parameter real c1_add = 13.40e-12 from [0:inf);
    parameter real c2_add = 2.11e-12 from [0:inf);
    parameter real c3_add = 19.74e-12 from [0:inf);
    parameter real c4_add = 6.16e-12 from [0:inf);
    parameter real c5_add = 10.54e-12 from [0:inf);
    parameter real cl2_add = 13.55e-12 from [0:inf);
    parameter real cl4_add = 10.12e-12 from [0:inf);

    // INPUT AND OUTPUT
    parameter real gain = 0.6;                      // differential ladder input per volt of vin - vref
    parameter real vcm = 1.6;
    parameter real range_width = 0.05 from (0:inf); // volts of the range blend about vdd/2

    // TUNING MAP
    // gm holds at vcal_ref. tune_stepK is the step of log Gm from code K-1 to code K, and the
    // residue across one 125 mV segment of vhalf adds tune_span of the next step.
    parameter real vcal_ref = 1.625;
    parameter real tune_step1 = 0.066;
    parameter real tune_step2 = 0.066;
    parameter real tune_step3 = 0.066;
    parameter real tune_step4 = 0.066;
    parameter real tune_step5 = 0.066;
    parameter real tune_step6 = 0.066;
    parameter real tune_step7 = 0.066;
    parameter real tune_span = 1.6;
    parameter real tune_width = 2e-3 from (0:inf);  // volts of vhalf over which a comparator turns

    real vhalf, scale, g, w;
    real cap1, cap2, cap3, cap4, cap5, capl2, capl4;
    real v0, v1, v2, v3, v4, v5;
    real d0, d1, d2, d3, d4, d5;
    real gnorm;

    // log of Gm against vhalf: seven comparators at 0.375 + k 0.125 V, residue from the
    // segment's bottom
    analog function real log_gain;
        input half, s1, s2, s3, s4, s5, s6, s7, span, width;
        real half, s1, s2, s3, s4, s5, s6, s7, span, width;
        real count, coarse, next, below, turned, step, residue;
        integer k;
        begin
            count = 0.0;
            coarse = 0.0;
            next = 0.0;
            below = 1.0;
            for (k = 0; k < 7; k = k + 1) begin
                case (k)
                    0: step = s1;
                    1: step = s2;
                    2: step = s3;
                    3: step = s4;
                    4: step = s5;
                    5: step = s6;
                    default: step = s7;
                endcase
                turned = 0.5 * (1.0 + tanh((half - 0.375 - 0.125 * k) / width));
                count = count + turned;
                coarse = coarse + turned * step;
                // step out of the present code: of the first comparator not yet turned
                next = next + (below - turned) * step;
                below = turned;
            end
            // code 7 has no step above it, so its residue takes the last one
            next = next + below * s7;
            residue = half - 0.25 - 0.125 * count;
            log_gain = coarse + span * next * residue / 0.125;
        end
    endfunction

    analog begin
        gnorm = 1e-3;

        // TUNING
        vhalf = V(vcal, vss) / 2.0;
        scale = exp(log_gain(vhalf, tune_step1, tune_step2, tune_step3, tune_step4, tune_step5,
                             tune_step6, tune_step7, tune_span, tune_width)
                    - log_gain(vcal_ref / 2.0, tune_step1, tune_step2, tune_step3, tune_step4,
                               tune_step5, tune_step6, tune_step7, tune_span, tune_width));
        g = gm * scale;

        // RANGE
        // smooth blend, half range with range high
        w = 0.5 * (1.0 + tanh((V(range, vss) - V(vdd, vss) / 2.0) / range_width));
        cap1 = c1 + w * c1_add;
        cap2 = c2 + w * c2_add;
        cap3 = c3 + w * c3_add;
        cap4 = c4 + w * c4_add;
        cap5 = c5 + w * c5_add;
        capl2 = cl2 + w * cl2_add;
        capl4 = cl4 + w * cl4_add;

        // CELL INPUTS
        // differential input of each group of cells, less its third- and fifth-order terms.
        // Keep the sum of powers: OpenVAF compiled v (1 - v^2 (a3 + a5 v^2)), in line or as an
        // analog function, into a model whose AC gain at 1 MHz was 1 % off with a3 and a5 at 0.
        v0 = gain * V(vin, vref);
        v1 = 2.0 * V(n1);
        v2 = 2.0 * V(l2);
        v3 = 2.0 * V(n3);
        v4 = 2.0 * V(l4);
        v5 = 2.0 * V(out);
        d0 = v0 - a3 * v0 * v0 * v0 - a5 * v0 * v0 * v0 * v0 * v0;
        d1 = v1 - a3 * v1 * v1 * v1 - a5 * v1 * v1 * v1 * v1 * v1;
        d2 = v2 - a3 * v2 * v2 * v2 - a5 * v2 * v2 * v2 * v2 * v2;
        d3 = v3 - a3 * v3 * v3 * v3 - a5 * v3 * v3 * v3 * v3 * v3;
        d4 = v4 - a3 * v4 * v4 * v4 - a5 * v4 * v4 * v4 * v4 * v4;
        d5 = v5 - a3 * v5 * v5 * v5 - a5 * v5 * v5 * v5 * v5 * v5;

        // CELL POLE AND ZERO
        // (1 + s/wp) x = (1 + s/wz) d, written as a node equation scaled by gnorm
        I(x0) <+ gnorm * (V(x0) - d0 + ddt(V(x0) / (`M_TWO_PI * fp) - d0 / (`M_TWO_PI * fz)));
        I(x1) <+ gnorm * (V(x1) - d1 + ddt(V(x1) / (`M_TWO_PI * fp) - d1 / (`M_TWO_PI * fz)));
        I(x2) <+ gnorm * (V(x2) - d2 + ddt(V(x2) / (`M_TWO_PI * fp) - d2 / (`M_TWO_PI * fz)));
        I(x3) <+ gnorm * (V(x3) - d1 + ddt(V(x3) / (`M_TWO_PI * fp) - d1 / (`M_TWO_PI * fz)));
        I(x4) <+ gnorm * (V(x4) - d3 + ddt(V(x4) / (`M_TWO_PI * fp) - d3 / (`M_TWO_PI * fz)));
        I(x5) <+ gnorm * (V(x5) - d2 + ddt(V(x5) / (`M_TWO_PI * fp) - d2 / (`M_TWO_PI * fz)));
        I(x6) <+ gnorm * (V(x6) - d4 + ddt(V(x6) / (`M_TWO_PI * fp) - d4 / (`M_TWO_PI * fz)));
        I(x7) <+ gnorm * (V(x7) - d3 + ddt(V(x7) / (`M_TWO_PI * fp) - d3 / (`M_TWO_PI * fz)));
        I(x8) <+ gnorm * (V(x8) - d5 + ddt(V(x8) / (`M_TWO_PI * fp) - d5 / (`M_TWO_PI * fz)));
        I(x9) <+ gnorm * (V(x9) - d4 + ddt(V(x9) / (`M_TWO_PI * fp) - d4 / (`M_TWO_PI * fz)));
        I(x10) <+ gnorm * (V(x10) - d5 + ddt(V(x10) / (`M_TWO_PI * fp) - d5 / (`M_TWO_PI * fz)));

        // LADDER
        // one side of each node: its capacitors and output conductance against the cells
        // g0 input, g1 source termination, g2 L2 feedback
        I(n1) <+ cap1 * ddt(V(n1)) + cap2 * ddt(V(n1) - V(n3)) + 3.0 * go * V(n1)
                 - g * (V(x0) - V(x1) - V(x2));
        // g3 from node 1, g4 from node 3
        I(l2) <+ capl2 * ddt(V(l2)) + 2.0 * go * V(l2) - g * (V(x3) - V(x4));
        // g5 from L2, g6 from L4
        I(n3) <+ cap3 * ddt(V(n3)) + cap2 * ddt(V(n3) - V(n1)) + cap4 * ddt(V(n3) - V(out))
                 + 2.0 * go * V(n3) - g * (V(x5) - V(x6));
        // g7 from node 3, g8 from node 5
        I(l4) <+ capl4 * ddt(V(l4)) + 2.0 * go * V(l4) - g * (V(x7) - V(x8));
        // g9 from L4, g10 load termination
        I(out) <+ cap5 * ddt(V(out)) + cap4 * ddt(V(out) - V(n3)) + 2.0 * go * V(out)
                  - g * (V(x9) - V(x10));

        // OUTPUTS
        V(outp, vss) <+ vcm + V(out);
        V(outn, vss) <+ vcm - V(out);
    end
endmodule
