// One column sink of screenbias: current from trim code, range code, column voltage and temperature

`include "disciplines.vams"
`include "constants.vams"

module sb_model(col, vss, t0, t1, t2, t3, t4, t5, r0, r1, r2);
    inout col, vss;
    input t0, t1, t2, t3, t4, t5, r0, r1, r2;
    electrical col, vss, t0, t1, t2, t3, t4, t5, r0, r1, r2;

    // unit current at 27 C, setting 4, and its quadratic temperature fit
    parameter real iu27 = 48e-9 from (0:inf);
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;

    // range factors, each against setting 4
    parameter real k0 = 0.7140;
    parameter real k1 = 0.7770;
    parameter real k2 = 0.8450;
    parameter real k3 = 0.9190;
    parameter real k4 = 1.0;
    parameter real k5 = 1.0880;
    parameter real k6 = 1.1840;
    parameter real k7 = 1.2880;

    // sink output: replica voltage and output resistance at i0
    parameter real vrep = 0.5;
    parameter real rout = 4e6 from (0:inf);
    parameter real i0 = 5e-6 from (0:inf);

    // pin threshold, half the supply
    parameter real vlogic = 0.6;

    parameter integer fixed = 72;

    real code, range_code, k_range, dt, iu, current;

    analog begin
        code = (V(t0, vss) > vlogic ? 1 : 0) + (V(t1, vss) > vlogic ? 2 : 0) + (V(t2, vss) > vlogic ? 4 : 0)
             + (V(t3, vss) > vlogic ? 8 : 0) + (V(t4, vss) > vlogic ? 16 : 0) + (V(t5, vss) > vlogic ? 32 : 0);
        range_code = (V(r0, vss) > vlogic ? 1 : 0) + (V(r1, vss) > vlogic ? 2 : 0) + (V(r2, vss) > vlogic ? 4 : 0);

        case (range_code)
            0: k_range = k0;
            1: k_range = k1;
            2: k_range = k2;
            3: k_range = k3;
            4: k_range = k4;
            5: k_range = k5;
            6: k_range = k6;
            default: k_range = k7;
        endcase

        dt = $temperature - 300.15;
        iu = iu27 * (1 + tc1 * dt + tc2 * dt * dt);

        current = (fixed + code) * iu * k_range * (1 + (V(col, vss) - vrep) / (rout * i0));
        I(col, vss) <+ current;
    end
endmodule
