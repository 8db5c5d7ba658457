`include "constants.vams"
`include "disciplines.vams"

module dco(outp, outn, vdd, vss,
           coarse0, coarse1, coarse2, coarse3, coarse4, coarse5, coarse6,
           fine_t0, fine_t1, fine_t2, fine_t3, fine_t4, fine_t5, fine_t6, fine_t7,
           fine_t8, fine_t9, fine_t10, fine_t11, fine_t12, fine_t13, fine_t14,
           fine_b0, fine_b1, fine_b2, fine_b3);

    inout outp, outn, vdd, vss;
    input coarse0, coarse1, coarse2, coarse3, coarse4, coarse5, coarse6;
    input fine_t0, fine_t1, fine_t2, fine_t3, fine_t4, fine_t5, fine_t6, fine_t7;
    input fine_t8, fine_t9, fine_t10, fine_t11, fine_t12, fine_t13, fine_t14;
    input fine_b0, fine_b1, fine_b2, fine_b3;
    electrical outp, outn, vdd, vss;
    electrical coarse0, coarse1, coarse2, coarse3, coarse4, coarse5, coarse6;
    electrical fine_t0, fine_t1, fine_t2, fine_t3, fine_t4, fine_t5, fine_t6, fine_t7;
    electrical fine_t8, fine_t9, fine_t10, fine_t11, fine_t12, fine_t13, fine_t14;
    electrical fine_b0, fine_b1, fine_b2, fine_b3;
    electrical current;

    // tank
    parameter real l = 0.6e-9 from (0:inf);
    parameter real c_fixed = 1.3919e-12 from (0:inf);
    parameter real c_coarse_step = 4.8e-15 from [0:inf);
    parameter real c_fine_step = 81e-18 from [0:inf);
    parameter real g_loss = 6.62e-3 from [0:inf);

    // limiter
    parameter real amplitude = 1.06 from (0:inf);
    parameter real start_gain = 2 from (1:inf);

    // code inputs and centre tap
    parameter real v_smooth = 0.03 from (0:inf);
    parameter real r_tap = 10e3 from (0:inf);

    // inductor current is carried on an internal node scaled by r_scale
    parameter real r_scale = 100 from (0:inf);

    real half, coarse, fine, c_tank, g_neg, v_sat, v_tank, i_coil;

    analog function real bit;
        input v, threshold, smooth;
        real v, threshold, smooth;
        bit = 0.5 * (1 + tanh((v - threshold) / smooth));
    endfunction

    analog begin
        half = 0.5 * V(vdd, vss);

        coarse = bit(V(coarse0, vss), half, v_smooth)
               + 2 * bit(V(coarse1, vss), half, v_smooth)
               + 4 * bit(V(coarse2, vss), half, v_smooth)
               + 8 * bit(V(coarse3, vss), half, v_smooth)
               + 16 * bit(V(coarse4, vss), half, v_smooth)
               + 32 * bit(V(coarse5, vss), half, v_smooth)
               + 64 * bit(V(coarse6, vss), half, v_smooth);

        fine = 16 * (bit(V(fine_t0, vss), half, v_smooth) + bit(V(fine_t1, vss), half, v_smooth)
                   + bit(V(fine_t2, vss), half, v_smooth) + bit(V(fine_t3, vss), half, v_smooth)
                   + bit(V(fine_t4, vss), half, v_smooth) + bit(V(fine_t5, vss), half, v_smooth)
                   + bit(V(fine_t6, vss), half, v_smooth) + bit(V(fine_t7, vss), half, v_smooth)
                   + bit(V(fine_t8, vss), half, v_smooth) + bit(V(fine_t9, vss), half, v_smooth)
                   + bit(V(fine_t10, vss), half, v_smooth) + bit(V(fine_t11, vss), half, v_smooth)
                   + bit(V(fine_t12, vss), half, v_smooth) + bit(V(fine_t13, vss), half, v_smooth)
                   + bit(V(fine_t14, vss), half, v_smooth))
             + bit(V(fine_b0, vss), half, v_smooth)
             + 2 * bit(V(fine_b1, vss), half, v_smooth)
             + 4 * bit(V(fine_b2, vss), half, v_smooth)
             + 8 * bit(V(fine_b3, vss), half, v_smooth);

        c_tank = c_fixed + coarse * c_coarse_step - fine * c_fine_step;

        // cubic limiter, whose fundamental g_neg * (1 - a^2 / (4 v_sat^2)) equals g_loss at a = amplitude
        g_neg = start_gain * g_loss;
        v_sat = amplitude / (2 * sqrt(1 - 1 / start_gain));

        v_tank = V(outp, outn);
        i_coil = V(current) / r_scale;

        // capacitor, loss and negative conductance
        I(outp, outn) <+ ddt(c_tank * v_tank);
        I(outp, outn) <+ g_loss * v_tank;
        I(outp, outn) <+ -g_neg * v_tank * (1 - v_tank * v_tank / (3 * v_sat * v_sat));

        // coil, l * d(i_coil)/dt = v_tank
        I(outp, outn) <+ i_coil;
        I(current) <+ (ddt(l * i_coil) - v_tank) / r_scale;

        // centre tap at vdd
        I(outp, vdd) <+ V(outp, vdd) / r_tap;
        I(outn, vdd) <+ V(outn, vdd) / r_tap;
    end
endmodule
