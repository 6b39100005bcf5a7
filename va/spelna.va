`include "disciplines.vams"
`include "constants.vams"

// SECTION POLYNOMIALS
// Multiply an ascending polynomial of p = s/(2 pi f0), in place, by the resonance
// p^2 + p (f/f0)/q + (f/f0)^2.
`define RESONANCE(poly, f, q) \
    for (index = 8; index >= 2; index = index - 1) \
        poly[index] = poly[index - 2] + (f)/(f0*(q))*poly[index - 1] + ((f)/f0)*((f)/f0)*poly[index]; \
    poly[1] = (f)/(f0*(q))*poly[0] + ((f)/f0)*((f)/f0)*poly[1]; \
    poly[0] = ((f)/f0)*((f)/f0)*poly[0];

module spelna(rfin, rfout, vcc, gnd, en);
    inout rfin, rfout, vcc, gnd, en;
    electrical rfin, rfout, vcc, gnd, en;
    electrical input_node, input_inner, input_branch, input_block;
    electrical output_inner, output_branch, output_block;
    electrical [0:7] front_state;
    electrical [0:7] back_state;
    electrical wake_gate, wake_bias, wake_spike, wake_overshoot, wake_tail;

    // NORMALISATION
    parameter real f0 = 94e9 from (0:inf);

    // INPUT PORT
    // From the pin: Cp to ground, series L1, C2 to ground, then series R, L2 and C3 to ground.
    parameter real input_cp = 1e-15 from (0:inf);
    parameter real input_l1 = 1e-12 from (0:inf);
    parameter real input_c2 = 1e-15 from (0:inf);
    parameter real input_r = 50 from (0:inf);
    parameter real input_l2 = 1e-12 from (0:inf);
    parameter real input_c3 = 1e-12 from (0:inf);

    // FRONT, STAGES 1 AND 2
    // From the input pin voltage to the stage 2 collector voltage. Four resonances
    // make the denominator, and n0 to n8 the numerator, in p = s/(2 pi f0).
    parameter real front1_f = 80e9 from (0:inf), front1_q = 1 from (0:inf);
    parameter real front2_f = 90e9 from (0:inf), front2_q = 1 from (0:inf);
    parameter real front3_f = 100e9 from (0:inf), front3_q = 1 from (0:inf);
    parameter real front4_f = 110e9 from (0:inf), front4_q = 1 from (0:inf);
    parameter real front_n0 = 0, front_n1 = 0, front_n2 = 0, front_n3 = 0, front_n4 = 1;
    parameter real front_n5 = 0, front_n6 = 0, front_n7 = 0, front_n8 = 0;
    parameter real front_saturation = 1 from (0:inf);

    // BACK, STAGES 3 AND 4
    // From the stage 2 collector voltage to the current into the output pin, in A/V.
    parameter real back1_f = 80e9 from (0:inf), back1_q = 1 from (0:inf);
    parameter real back2_f = 90e9 from (0:inf), back2_q = 1 from (0:inf);
    parameter real back3_f = 100e9 from (0:inf), back3_q = 1 from (0:inf);
    parameter real back4_f = 110e9 from (0:inf), back4_q = 1 from (0:inf);
    parameter real back_n0 = 0, back_n1 = 0, back_n2 = 0, back_n3 = 0, back_n4 = 0.02;
    parameter real back_n5 = 0, back_n6 = 0, back_n7 = 0, back_n8 = 0;
    parameter real back_saturation = 10e-3 from (0:inf);

    // OUTPUT PORT
    // The same ladder from the output pin to ground. The back section drives the pin.
    parameter real output_cp = 1e-15 from (0:inf);
    parameter real output_l1 = 1e-12 from (0:inf);
    parameter real output_c2 = 1e-15 from (0:inf);
    parameter real output_r = 50 from (0:inf);
    parameter real output_l2 = 1e-12 from (0:inf);
    parameter real output_c3 = 1e-12 from (0:inf);

    // NOISE
    // Noise temperature of a voltage in series with the input, referred to 50 ohm.
    parameter real noise_temperature = 300 from [0:inf);

    // SUPPLY AND WAKE-UP
    // The mirror switches release when their gate line, a lag of gate_time on en, crosses
    // half way, and the bias follows in rise_time. Each of the spike, the overshoot and
    // the tail is the bias less a lag of it, so it decays in its own time.
    parameter real supply_on = 15e-3 from [0:inf);
    parameter real supply_off = 0 from [0:inf);
    parameter real gate_time = 5e-9 from (0:inf);
    parameter real rise_time = 1e-9 from (0:inf);
    parameter real fall_time = 1e-9 from (0:inf);
    parameter real spike = 0 from [0:inf);
    parameter real spike_time = 1e-9 from (0:inf);
    parameter real overshoot = 0 from [0:inf);
    parameter real overshoot_time = 10e-9 from (0:inf);
    parameter real tail = 0 from [0:inf);
    parameter real tail_time = 100e-9 from (0:inf);
    parameter real enable_threshold = 0.5 from (0:1);
    parameter real enable_width = 20e-3 from (0:inf);
    parameter real release_width = 0.05 from (0:inf);

    real w0, enable, released, bias, scale, gate_tau, bias_tau;
    real front_input, front, front_limited, back_input, back, output_current;
    real front_numerator[0:8], front_denominator[0:8];
    real back_numerator[0:8], back_denominator[0:8];
    integer index;
    genvar k;

    analog begin
        w0 = `M_TWO_PI*f0;

        // ENABLE AND BIAS
        enable = 0.5*(1 + tanh((V(en, gnd) - enable_threshold*V(vcc, gnd))/enable_width));
        gate_tau = (enable > V(wake_gate, gnd)) ? gate_time : fall_time;
        I(wake_gate, gnd) <+ gate_tau*ddt(V(wake_gate, gnd)) + V(wake_gate, gnd) - enable;
        released = 0.5*(1 + tanh((V(wake_gate, gnd) - 0.5)/release_width));
        bias_tau = (released > V(wake_bias, gnd)) ? rise_time : fall_time;
        I(wake_bias, gnd) <+ bias_tau*ddt(V(wake_bias, gnd)) + V(wake_bias, gnd) - released;
        I(wake_spike, gnd) <+ spike_time*ddt(V(wake_spike, gnd)) + V(wake_spike, gnd) - V(wake_bias, gnd);
        I(wake_overshoot, gnd) <+ overshoot_time*ddt(V(wake_overshoot, gnd)) + V(wake_overshoot, gnd)
            - V(wake_bias, gnd);
        I(wake_tail, gnd) <+ tail_time*ddt(V(wake_tail, gnd)) + V(wake_tail, gnd) - V(wake_bias, gnd);
        bias = V(wake_bias, gnd)*(1 + spike*(V(wake_bias, gnd) - V(wake_spike, gnd))
            + overshoot*(V(wake_bias, gnd) - V(wake_overshoot, gnd))
            + tail*(V(wake_bias, gnd) - V(wake_tail, gnd)));

        // SUPPLY CURRENT
        I(vcc, gnd) <+ supply_off + (supply_on - supply_off)*bias;

        // INPUT PORT AND NOISE
        V(rfin, input_node) <+ white_noise(4*`P_K*noise_temperature*50, "input");
        I(input_node, gnd) <+ input_cp*ddt(V(input_node, gnd));
        V(input_node, input_inner) <+ input_l1*ddt(I(input_node, input_inner));
        I(input_inner, gnd) <+ input_c2*ddt(V(input_inner, gnd));
        I(input_inner, input_branch) <+ V(input_inner, input_branch)/input_r;
        V(input_branch, input_block) <+ input_l2*ddt(I(input_branch, input_block));
        I(input_block, gnd) <+ input_c3*ddt(V(input_block, gnd));

        // SECTION COEFFICIENTS
        front_numerator[0] = front_n0; front_numerator[1] = front_n1; front_numerator[2] = front_n2;
        front_numerator[3] = front_n3; front_numerator[4] = front_n4; front_numerator[5] = front_n5;
        front_numerator[6] = front_n6; front_numerator[7] = front_n7; front_numerator[8] = front_n8;
        back_numerator[0] = back_n0; back_numerator[1] = back_n1; back_numerator[2] = back_n2;
        back_numerator[3] = back_n3; back_numerator[4] = back_n4; back_numerator[5] = back_n5;
        back_numerator[6] = back_n6; back_numerator[7] = back_n7; back_numerator[8] = back_n8;
        for (index = 0; index <= 8; index = index + 1) begin
            front_denominator[index] = (index == 0) ? 1 : 0;
            back_denominator[index] = (index == 0) ? 1 : 0;
        end
        `RESONANCE(front_denominator, front1_f, front1_q)
        `RESONANCE(front_denominator, front2_f, front2_q)
        `RESONANCE(front_denominator, front3_f, front3_q)
        `RESONANCE(front_denominator, front4_f, front4_q)
        `RESONANCE(back_denominator, back1_f, back1_q)
        `RESONANCE(back_denominator, back2_f, back2_q)
        `RESONANCE(back_denominator, back3_f, back3_q)
        `RESONANCE(back_denominator, back4_f, back4_q)

        // FRONT
        // Controllable canonical form: p state[k] = state[k+1], and p state[7] closes the
        // denominator. Each section's gain goes as the square of the bias, a factor a stage.
        scale = bias*bias;
        front_input = scale*V(input_node, gnd);
        front = front_numerator[8]*front_input;
        for (k = 0; k < 8; k = k + 1) begin
            front = front + (front_numerator[k] - front_numerator[8]*front_denominator[k])*V(front_state[k], gnd);
        end
        for (k = 0; k < 7; k = k + 1) begin
            I(front_state[k], gnd) <+ ddt(V(front_state[k], gnd))/w0 - V(front_state[k + 1], gnd);
        end
        I(front_state[7], gnd) <+ ddt(V(front_state[7], gnd))/w0 - front_input
            + front_denominator[0]*V(front_state[0], gnd) + front_denominator[1]*V(front_state[1], gnd)
            + front_denominator[2]*V(front_state[2], gnd) + front_denominator[3]*V(front_state[3], gnd)
            + front_denominator[4]*V(front_state[4], gnd) + front_denominator[5]*V(front_state[5], gnd)
            + front_denominator[6]*V(front_state[6], gnd) + front_denominator[7]*V(front_state[7], gnd);
        front_limited = front_saturation*tanh(front/front_saturation);

        // BACK
        back_input = scale*front_limited;
        back = back_numerator[8]*back_input;
        for (k = 0; k < 8; k = k + 1) begin
            back = back + (back_numerator[k] - back_numerator[8]*back_denominator[k])*V(back_state[k], gnd);
        end
        for (k = 0; k < 7; k = k + 1) begin
            I(back_state[k], gnd) <+ ddt(V(back_state[k], gnd))/w0 - V(back_state[k + 1], gnd);
        end
        I(back_state[7], gnd) <+ ddt(V(back_state[7], gnd))/w0 - back_input
            + back_denominator[0]*V(back_state[0], gnd) + back_denominator[1]*V(back_state[1], gnd)
            + back_denominator[2]*V(back_state[2], gnd) + back_denominator[3]*V(back_state[3], gnd)
            + back_denominator[4]*V(back_state[4], gnd) + back_denominator[5]*V(back_state[5], gnd)
            + back_denominator[6]*V(back_state[6], gnd) + back_denominator[7]*V(back_state[7], gnd);
        output_current = back_saturation*tanh(back/back_saturation);

        // OUTPUT PORT
        I(gnd, rfout) <+ output_current;
        I(rfout, gnd) <+ output_cp*ddt(V(rfout, gnd));
        V(rfout, output_inner) <+ output_l1*ddt(I(rfout, output_inner));
        I(output_inner, gnd) <+ output_c2*ddt(V(output_inner, gnd));
        I(output_inner, output_branch) <+ V(output_inner, output_branch)/output_r;
        V(output_branch, output_block) <+ output_l2*ddt(I(output_branch, output_block));
        I(output_block, gnd) <+ output_c3*ddt(V(output_block, gnd));
    end
endmodule
