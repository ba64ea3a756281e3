`include "disciplines.vams"

module cutwater_image(inp_i, inn_i, inp_q, inn_q, outp, outn, enable, vdd, vss);
    inout inp_i, inn_i, inp_q, inn_q, outp, outn, enable, vdd, vss;
    electrical inp_i, inn_i, inp_q, inn_q, outp, outn, enable, vdd, vss;

    // polyphase stage outputs, phases I+ Q+ I- Q-
    electrical mid_ip, mid_qp, mid_in, mid_qn;
    electrical poly_ip, poly_qp, poly_in, poly_qn;
    // middle of each stage resistor, where its body capacitance is lumped
    electrical body1_ip, body1_qp, body1_in, body1_qn;
    electrical body2_ip, body2_qp, body2_in, body2_qn;
    // summer outputs and second integrator node
    electrical sum_p, sum_n, int_p, int_n;

    // POLYPHASE
    parameter real r1 = 12e3 from (0:inf);          // stage 1 resistor
    parameter real c1 = 5.15e-12 from (0:inf);      // stage 1 capacitor
    parameter real r2 = 24e3 from (0:inf);
    parameter real c2 = 1.18e-12 from (0:inf);
    parameter real c_pin = 0 from [0:inf);          // each input pin to vss
    parameter real c_mid = 0 from [0:inf);          // each stage 1 output to vss
    parameter real c_poly = 0 from [0:inf);         // each stage 2 output, summer gates included
    parameter real cb1 = 0 from [0:inf);            // body of each stage 1 resistor to vss, at its middle
    parameter real cb2 = 0 from [0:inf);            // body of each stage 2 resistor to vss, at its middle

    // SUMMER
    parameter real r_load = 10e3 from (0:inf);      // each shared load
    parameter real gm_i = 300e-6;                   // pair I, differential
    parameter real gm_q = 300e-6;                   // pair Q, differential
    parameter real i_summer = 80e-6 from [0:inf);   // both tails
    parameter real c_sum = 0 from [0:inf);          // each summer output to vss
    parameter real k3_summer = 0 from [0:inf);      // third-order coefficient of each pair, 1/V^2

    // BIQUAD
    parameter real gm_in = 170e-6;                  // input transconductor
    parameter real gm_loop = 60e-6;                 // both loop transconductors
    parameter real g_damp = 86e-6 from [0:inf);     // damping and output conductance of node 1
    parameter real g_int = 0 from [0:inf);          // output conductance of node 2
    parameter real c_out = 1.4e-12 from (0:inf);    // node 1 per side, external load excluded
    parameter real c_int = 2.4e-12 from (0:inf);    // node 2 per side
    parameter real k3 = 0 from [0:inf);             // third-order coefficient of each transconductor, 1/V^2
    parameter real g3_out = 0 from [0:inf);         // cubic conductance of node 1, A/V^3
    parameter real out_drop = 0.4;                  // output common mode below vdd
    parameter real g_cm = 1e-3 from (0:inf);        // common-mode feedback conductance

    // ENABLE
    parameter real enable_width = 0.02 from (0:inf);

    real on, vdd_level, v_i, v_q, i_steered, v_in, v_out, v_int, i_in, i_fb, i_int, v_cm;

    analog function real compress;
        input v, k;
        real v, k;
        compress = v - k * v * v * v;
    endfunction

    analog begin
        vdd_level = V(vdd, vss);
        on = 1.0 / (1.0 + exp(-(V(enable, vss) - 0.5 * vdd_level) / enable_width));

        // POLYPHASE STAGE 1
        // Each output takes its capacitor from the input that lags it for the wanted sequence.
        // Each resistor is two halves with its body capacitance at the middle, which leaves each
        // null a finite depth as the drawn resistor's does.
        I(inp_i, body1_ip) <+ V(inp_i, body1_ip) / (0.5 * r1);
        I(inp_q, body1_qp) <+ V(inp_q, body1_qp) / (0.5 * r1);
        I(inn_i, body1_in) <+ V(inn_i, body1_in) / (0.5 * r1);
        I(inn_q, body1_qn) <+ V(inn_q, body1_qn) / (0.5 * r1);
        I(body1_ip, mid_ip) <+ V(body1_ip, mid_ip) / (0.5 * r1);
        I(body1_qp, mid_qp) <+ V(body1_qp, mid_qp) / (0.5 * r1);
        I(body1_in, mid_in) <+ V(body1_in, mid_in) / (0.5 * r1);
        I(body1_qn, mid_qn) <+ V(body1_qn, mid_qn) / (0.5 * r1);
        I(body1_ip, vss) <+ cb1 * ddt(V(body1_ip, vss));
        I(body1_qp, vss) <+ cb1 * ddt(V(body1_qp, vss));
        I(body1_in, vss) <+ cb1 * ddt(V(body1_in, vss));
        I(body1_qn, vss) <+ cb1 * ddt(V(body1_qn, vss));
        I(inp_q, mid_ip) <+ c1 * ddt(V(inp_q, mid_ip));
        I(inn_i, mid_qp) <+ c1 * ddt(V(inn_i, mid_qp));
        I(inn_q, mid_in) <+ c1 * ddt(V(inn_q, mid_in));
        I(inp_i, mid_qn) <+ c1 * ddt(V(inp_i, mid_qn));

        // POLYPHASE STAGE 2
        I(mid_ip, body2_ip) <+ V(mid_ip, body2_ip) / (0.5 * r2);
        I(mid_qp, body2_qp) <+ V(mid_qp, body2_qp) / (0.5 * r2);
        I(mid_in, body2_in) <+ V(mid_in, body2_in) / (0.5 * r2);
        I(mid_qn, body2_qn) <+ V(mid_qn, body2_qn) / (0.5 * r2);
        I(body2_ip, poly_ip) <+ V(body2_ip, poly_ip) / (0.5 * r2);
        I(body2_qp, poly_qp) <+ V(body2_qp, poly_qp) / (0.5 * r2);
        I(body2_in, poly_in) <+ V(body2_in, poly_in) / (0.5 * r2);
        I(body2_qn, poly_qn) <+ V(body2_qn, poly_qn) / (0.5 * r2);
        I(body2_ip, vss) <+ cb2 * ddt(V(body2_ip, vss));
        I(body2_qp, vss) <+ cb2 * ddt(V(body2_qp, vss));
        I(body2_in, vss) <+ cb2 * ddt(V(body2_in, vss));
        I(body2_qn, vss) <+ cb2 * ddt(V(body2_qn, vss));
        I(mid_qp, poly_ip) <+ c2 * ddt(V(mid_qp, poly_ip));
        I(mid_in, poly_qp) <+ c2 * ddt(V(mid_in, poly_qp));
        I(mid_qn, poly_in) <+ c2 * ddt(V(mid_qn, poly_in));
        I(mid_ip, poly_qn) <+ c2 * ddt(V(mid_ip, poly_qn));

        // POLYPHASE PARASITICS
        I(inp_i, vss) <+ c_pin * ddt(V(inp_i, vss));
        I(inp_q, vss) <+ c_pin * ddt(V(inp_q, vss));
        I(inn_i, vss) <+ c_pin * ddt(V(inn_i, vss));
        I(inn_q, vss) <+ c_pin * ddt(V(inn_q, vss));
        I(mid_ip, vss) <+ c_mid * ddt(V(mid_ip, vss));
        I(mid_qp, vss) <+ c_mid * ddt(V(mid_qp, vss));
        I(mid_in, vss) <+ c_mid * ddt(V(mid_in, vss));
        I(mid_qn, vss) <+ c_mid * ddt(V(mid_qn, vss));
        I(poly_ip, vss) <+ c_poly * ddt(V(poly_ip, vss));
        I(poly_qp, vss) <+ c_poly * ddt(V(poly_qp, vss));
        I(poly_in, vss) <+ c_poly * ddt(V(poly_in, vss));
        I(poly_qn, vss) <+ c_poly * ddt(V(poly_qn, vss));

        // SUMMER
        // Both pairs steer their tails between the shared loads, so the output is I plus Q.
        // Each pair compresses as v - k3_summer v^3.
        v_i = V(poly_ip, poly_in);
        v_q = V(poly_qp, poly_qn);
        I(vdd, sum_p) <+ V(vdd, sum_p) / r_load;
        I(vdd, sum_n) <+ V(vdd, sum_n) / r_load;
        i_steered = gm_i * compress(v_i, k3_summer) + gm_q * compress(v_q, k3_summer);
        I(sum_p, vss) <+ on * (0.5 * i_summer - 0.5 * i_steered);
        I(sum_n, vss) <+ on * (0.5 * i_summer + 0.5 * i_steered);
        I(sum_p, vss) <+ c_sum * ddt(V(sum_p, vss));
        I(sum_n, vss) <+ c_sum * ddt(V(sum_n, vss));

        // BIQUAD
        // Two-integrator loop, node 1 is the output. Each transconductor compresses as v - k3 v^3,
        // and node 1 also draws g3_out v^3, which sets the phase of the products at the output.
        v_in = V(sum_p, sum_n);
        v_out = V(outp, outn);
        v_int = V(int_p, int_n);
        i_in = on * gm_in * compress(v_in, k3);
        i_fb = on * gm_loop * compress(v_int, k3);
        i_int = on * gm_loop * compress(v_out, k3);
        I(outp, vss) <+ -0.5 * (i_in - i_fb - g_damp * v_out - g3_out * v_out * v_out * v_out);
        I(outn, vss) <+ 0.5 * (i_in - i_fb - g_damp * v_out - g3_out * v_out * v_out * v_out);
        I(int_p, vss) <+ -0.5 * (i_int - g_int * v_int);
        I(int_n, vss) <+ 0.5 * (i_int - g_int * v_int);
        I(outp, vss) <+ c_out * ddt(V(outp, vss));
        I(outn, vss) <+ c_out * ddt(V(outn, vss));
        I(int_p, vss) <+ c_int * ddt(V(int_p, vss));
        I(int_n, vss) <+ c_int * ddt(V(int_n, vss));

        // OUTPUT COMMON MODE
        // Each node pair is held at vdd - out_drop through its mean, which leaves the difference free.
        v_cm = vdd_level - out_drop;
        I(outp, vss) <+ g_cm * (0.5 * (V(outp, vss) + V(outn, vss)) - v_cm);
        I(outn, vss) <+ g_cm * (0.5 * (V(outp, vss) + V(outn, vss)) - v_cm);
        I(int_p, vss) <+ g_cm * (0.5 * (V(int_p, vss) + V(int_n, vss)) - v_cm);
        I(int_n, vss) <+ g_cm * (0.5 * (V(int_p, vss) + V(int_n, vss)) - v_cm);
    end
endmodule
