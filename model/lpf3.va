`include "disciplines.vams"

// Differential signal-flow model of lpf3. Each node voltage is a differential value on
// an internal node, each input pair sees its input through its fold pole, and each
// ladder capacitor sits behind its series resistor on a plate node.
module lpf3_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical v1, v2, v3;
    electrical plate1, plate2, plate3;
    electrical lag_in1, lag_12, lag_21, lag_23, lag_32, lag_buf;

    // node 1: input pair and the V2 pair; go1 includes the termination pair
    parameter real gin1 = 192e-6;
    parameter real g12 = -96e-6;
    parameter real go1 = 96e-6;
    parameter real c1 = 4e-12;
    parameter real tau1 = 0 from [0:inf);
    parameter real pin1 = 1e12 from (0:inf);
    parameter real p12 = 1e12 from (0:inf);

    // node 2: V1 and V3 pairs
    parameter real g21 = 96e-6;
    parameter real g23 = -96e-6;
    parameter real go2 = 0;
    parameter real c2 = 8e-12;
    parameter real tau2 = 0 from [0:inf);
    parameter real p21 = 1e12 from (0:inf);
    parameter real p23 = 1e12 from (0:inf);

    // node 3: V2 pair; go3 includes the termination pair
    parameter real g32 = 96e-6;
    parameter real go3 = 96e-6;
    parameter real c3 = 4e-12;
    parameter real tau3 = 0 from [0:inf);
    parameter real p32 = 1e12 from (0:inf);

    // buffer
    parameter real abuf = 1.0;
    parameter real pbuf = 1e12 from (0:inf);
    parameter real vcm_out = 0.35;

    analog begin
        // fold poles, in rad/s
        I(lag_in1) <+ V(lag_in1) - V(inp, inn) + ddt(V(lag_in1)) / pin1;
        I(lag_12) <+ V(lag_12) - V(v2) + ddt(V(lag_12)) / p12;
        I(lag_21) <+ V(lag_21) - V(v1) + ddt(V(lag_21)) / p21;
        I(lag_23) <+ V(lag_23) - V(v3) + ddt(V(lag_23)) / p23;
        I(lag_32) <+ V(lag_32) - V(v2) + ddt(V(lag_32)) / p32;
        I(lag_buf) <+ V(lag_buf) - V(v3) + ddt(V(lag_buf)) / pbuf;

        // ladder plates, tau in s
        I(plate1) <+ V(plate1) - V(v1) + tau1 * ddt(V(plate1));
        I(plate2) <+ V(plate2) - V(v2) + tau2 * ddt(V(plate2));
        I(plate3) <+ V(plate3) - V(v3) + tau3 * ddt(V(plate3));

        // node currents
        I(v1) <+ c1 * ddt(V(plate1)) + go1 * V(v1) - gin1 * V(lag_in1) - g12 * V(lag_12);
        I(v2) <+ c2 * ddt(V(plate2)) + go2 * V(v2) - g21 * V(lag_21) - g23 * V(lag_23);
        I(v3) <+ c3 * ddt(V(plate3)) + go3 * V(v3) - g32 * V(lag_32);

        // buffered output
        V(outp) <+ vcm_out + 0.5 * abuf * V(lag_buf);
        V(outn) <+ vcm_out - 0.5 * abuf * V(lag_buf);
    end
endmodule
