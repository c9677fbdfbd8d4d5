// Arophase behavioural model

`include "constants.vams"
`include "disciplines.vams"

module arophase(RFIN, RFOUT, VDDA, VSS);
    inout RFIN, RFOUT, VDDA, VSS;
    electrical RFIN, RFOUT, VDDA, VSS;
    electrical y, yl, input_noise, supply_slow;

    // mode and trim pins, as on the macro, set on each instance
    (*type="instance"*) parameter integer mode = 0 from [0:3];
    (*type="instance"*) parameter integer cap1 = 4 from [0:7];
    (*type="instance"*) parameter integer cap2 = 4 from [0:7];
    (*type="instance"*) parameter integer cap3 = 4 from [0:7];
    (*type="instance"*) parameter integer bias = 4 from [0:7];

    // ports
    parameter real f0 = 2.44e9 from (0:inf);
    parameter real z0 = 50 from (0:inf);

    // max-mode S21 at f0 for each BIAS code
    parameter real g0b0_db = 0, g0b1_db = 0, g0b2_db = 0, g0b3_db = 0;
    parameter real g0b4_db = 0, g0b5_db = 0, g0b6_db = 0, g0b7_db = 0;
    parameter real g0b0_deg = 0, g0b1_deg = 0, g0b2_deg = 0, g0b3_deg = 0;
    parameter real g0b4_deg = 0, g0b5_deg = 0, g0b6_deg = 0, g0b7_deg = 0;

    // S21 at f0 of each bank mode and code, at BIAS = bias_fit
    parameter integer bias_fit = 4 from [0:7];
    parameter real g1c0_db = 0, g1c1_db = 0, g1c2_db = 0, g1c3_db = 0;
    parameter real g1c4_db = 0, g1c5_db = 0, g1c6_db = 0, g1c7_db = 0;
    parameter real g1c0_deg = 0, g1c1_deg = 0, g1c2_deg = 0, g1c3_deg = 0;
    parameter real g1c4_deg = 0, g1c5_deg = 0, g1c6_deg = 0, g1c7_deg = 0;
    parameter real g2c0_db = 0, g2c1_db = 0, g2c2_db = 0, g2c3_db = 0;
    parameter real g2c4_db = 0, g2c5_db = 0, g2c6_db = 0, g2c7_db = 0;
    parameter real g2c0_deg = 0, g2c1_deg = 0, g2c2_deg = 0, g2c3_deg = 0;
    parameter real g2c4_deg = 0, g2c5_deg = 0, g2c6_deg = 0, g2c7_deg = 0;
    parameter real g3c0_db = 0, g3c1_db = 0, g3c2_db = 0, g3c3_db = 0;
    parameter real g3c4_db = 0, g3c5_db = 0, g3c6_db = 0, g3c7_db = 0;
    parameter real g3c0_deg = 0, g3c1_deg = 0, g3c2_deg = 0, g3c3_deg = 0;
    parameter real g3c4_deg = 0, g3c5_deg = 0, g3c6_deg = 0, g3c7_deg = 0;

    // second-order band shape of each mode
    parameter real fc0 = 2.44e9 from (0:inf), fc1 = 2.44e9 from (0:inf);
    parameter real fc2 = 2.44e9 from (0:inf), fc3 = 2.44e9 from (0:inf);
    parameter real q0 = 2 from (0:inf), q1 = 2 from (0:inf), q2 = 2 from (0:inf), q3 = 2 from (0:inf);

    // input admittance at f0 of each mode
    parameter real yin0_re = 0.02, yin1_re = 0.02, yin2_re = 0.02, yin3_re = 0.02;
    parameter real yin0_im = 0, yin1_im = 0, yin2_im = 0, yin3_im = 0;

    // noise figure of each mode against a 290 K source
    parameter real nf0_db = 0 from [0:inf), nf1_db = 0 from [0:inf);
    parameter real nf2_db = 0 from [0:inf), nf3_db = 0 from [0:inf);

    // supply: idle current, VDDA admittance at f0, VDDA-to-RFOUT gain of each mode
    parameter real idd = 0;
    parameter real yvdd_re = 0, yvdd_im = 0;
    parameter real hs0_re = 0, hs1_re = 0, hs2_re = 0, hs3_re = 0;
    parameter real hs0_im = 0, hs1_im = 0, hs2_im = 0, hs3_im = 0;

    // compression: limiter amplitude of the source EMF in each mode
    parameter real vlim0 = 1 from (0:inf), vlim1 = 1 from (0:inf);
    parameter real vlim2 = 1 from (0:inf), vlim3 = 1 from (0:inf);

    real w0, wc, q, g_db, g_deg, gb_db, gb_deg, gf_db, gf_deg, gain, phase;
    real h_re, h_im, a, b, y_re, y_im, nf, hs_re, hs_im, vlim;
    real v_in, i_in, x, x_lim, v_supply, y_quadrature, emf;

    analog begin
        w0 = `M_TWO_PI * f0;

        // select the bank state of the mode
        g_db = 0;
        g_deg = 0;
        case (mode)
            1: case (cap1)
                0: begin g_db = g1c0_db; g_deg = g1c0_deg; end
                1: begin g_db = g1c1_db; g_deg = g1c1_deg; end
                2: begin g_db = g1c2_db; g_deg = g1c2_deg; end
                3: begin g_db = g1c3_db; g_deg = g1c3_deg; end
                4: begin g_db = g1c4_db; g_deg = g1c4_deg; end
                5: begin g_db = g1c5_db; g_deg = g1c5_deg; end
                6: begin g_db = g1c6_db; g_deg = g1c6_deg; end
                default: begin g_db = g1c7_db; g_deg = g1c7_deg; end
            endcase
            2: case (cap2)
                0: begin g_db = g2c0_db; g_deg = g2c0_deg; end
                1: begin g_db = g2c1_db; g_deg = g2c1_deg; end
                2: begin g_db = g2c2_db; g_deg = g2c2_deg; end
                3: begin g_db = g2c3_db; g_deg = g2c3_deg; end
                4: begin g_db = g2c4_db; g_deg = g2c4_deg; end
                5: begin g_db = g2c5_db; g_deg = g2c5_deg; end
                6: begin g_db = g2c6_db; g_deg = g2c6_deg; end
                default: begin g_db = g2c7_db; g_deg = g2c7_deg; end
            endcase
            3: case (cap3)
                0: begin g_db = g3c0_db; g_deg = g3c0_deg; end
                1: begin g_db = g3c1_db; g_deg = g3c1_deg; end
                2: begin g_db = g3c2_db; g_deg = g3c2_deg; end
                3: begin g_db = g3c3_db; g_deg = g3c3_deg; end
                4: begin g_db = g3c4_db; g_deg = g3c4_deg; end
                5: begin g_db = g3c5_db; g_deg = g3c5_deg; end
                6: begin g_db = g3c6_db; g_deg = g3c6_deg; end
                default: begin g_db = g3c7_db; g_deg = g3c7_deg; end
            endcase
        endcase

        // look up max mode at the chosen BIAS and at the fitted one
        case (bias)
            0: begin gb_db = g0b0_db; gb_deg = g0b0_deg; end
            1: begin gb_db = g0b1_db; gb_deg = g0b1_deg; end
            2: begin gb_db = g0b2_db; gb_deg = g0b2_deg; end
            3: begin gb_db = g0b3_db; gb_deg = g0b3_deg; end
            4: begin gb_db = g0b4_db; gb_deg = g0b4_deg; end
            5: begin gb_db = g0b5_db; gb_deg = g0b5_deg; end
            6: begin gb_db = g0b6_db; gb_deg = g0b6_deg; end
            default: begin gb_db = g0b7_db; gb_deg = g0b7_deg; end
        endcase
        case (bias_fit)
            0: begin gf_db = g0b0_db; gf_deg = g0b0_deg; end
            1: begin gf_db = g0b1_db; gf_deg = g0b1_deg; end
            2: begin gf_db = g0b2_db; gf_deg = g0b2_deg; end
            3: begin gf_db = g0b3_db; gf_deg = g0b3_deg; end
            4: begin gf_db = g0b4_db; gf_deg = g0b4_deg; end
            5: begin gf_db = g0b5_db; gf_deg = g0b5_deg; end
            6: begin gf_db = g0b6_db; gf_deg = g0b6_deg; end
            default: begin gf_db = g0b7_db; gf_deg = g0b7_deg; end
        endcase

        // S21 at f0: max mode at BIAS, a bank state scaled by max mode's BIAS ratio
        if (mode == 0) begin
            gain = pow(10, gb_db / 20);
            phase = gb_deg;
        end else begin
            gain = pow(10, (g_db + gb_db - gf_db) / 20);
            phase = g_deg + gb_deg - gf_deg;
        end

        // per-mode band, input, noise, supply and compression terms
        case (mode)
            0: begin wc = `M_TWO_PI * fc0; q = q0; y_re = yin0_re; y_im = yin0_im; nf = nf0_db;
                     hs_re = hs0_re; hs_im = hs0_im; vlim = vlim0; end
            1: begin wc = `M_TWO_PI * fc1; q = q1; y_re = yin1_re; y_im = yin1_im; nf = nf1_db;
                     hs_re = hs1_re; hs_im = hs1_im; vlim = vlim1; end
            2: begin wc = `M_TWO_PI * fc2; q = q2; y_re = yin2_re; y_im = yin2_im; nf = nf2_db;
                     hs_re = hs2_re; hs_im = hs2_im; vlim = vlim2; end
            default: begin wc = `M_TWO_PI * fc3; q = q3; y_re = yin3_re; y_im = yin3_im; nf = nf3_db;
                     hs_re = hs3_re; hs_im = hs3_im; vlim = vlim3; end
        endcase

        // H(j w0) of the band shape (s wc/q) / (s^2 + s wc/q + wc^2)
        h_re = wc * wc - w0 * w0;
        h_im = w0 * wc / q;

        // a + j b = S21(f0) / H(j w0), so that a y + b y_quadrature is S21(f0) x at f0
        a = gain * (cos(phase * `M_PI / 180) + sin(phase * `M_PI / 180) * h_re / h_im);
        b = gain * (sin(phase * `M_PI / 180) - cos(phase * `M_PI / 180) * h_re / h_im);

        // input admittance; j at w0 is realised as d/dt over w0
        v_in = V(RFIN, VSS);
        i_in = y_re * v_in + y_im * ddt(v_in) / w0;
        I(RFIN, VSS) <+ i_in;

        // source EMF seen at the port, plus the input-referred noise
        I(input_noise) <+ V(input_noise);
        I(input_noise) <+ white_noise(4 * `P_K * 290 * z0 * (pow(10, nf / 10) - 1), "input");
        x = v_in + z0 * i_in + V(input_noise);

        // cubic limiter: gain drops 1 dB at 0.33 vlim, IIP3 at 2 vlim
        if (x > vlim)
            x_lim = 2 * vlim / 3;
        else if (x < -vlim)
            x_lim = -2 * vlim / 3;
        else
            x_lim = x - x * x * x / (3 * vlim * vlim);

        // band resonator (normalised parallel RLC driven by x_lim / q)
        I(y) <+ (V(y) - x_lim) / q + ddt(V(y)) / wc + V(yl);
        I(yl) <+ ddt(V(yl)) / wc - V(y);

        // supply: AC part of VDDA through a high pass at w0 / 1000
        I(supply_slow) <+ V(supply_slow) - V(VDDA, VSS) + 1000 / w0 * ddt(V(supply_slow));
        v_supply = V(VDDA, VSS) - V(supply_slow);
        I(VDDA, VSS) <+ idd + yvdd_re * v_supply + yvdd_im * ddt(v_supply) / w0;

        // Rotate by the mean of d/dt over w0 and the resonator's own current. Each is j y at w0,
        // and their errors off w0 cancel to second order, so the phase stays flat across the band.
        y_quadrature = (ddt(V(y)) / w0 - V(yl) * w0 / wc) / 2;

        // output EMF behind z0
        emf = a * V(y) + b * y_quadrature + hs_re * v_supply + hs_im * ddt(v_supply) / w0;
        I(RFOUT, VSS) <+ (V(RFOUT, VSS) - emf) / z0;
    end
endmodule
