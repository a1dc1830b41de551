// LNA small-signal model with polynomial transconductances, one gain range per parameter set

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;

    // signal nodes, named as in the core
    electrical x, xc, g2, g2i, s2, y, outi;

    // coil nodes between series resistance and inductance, and coil currents
    // The current of each coil is the voltage of its own node, 1 A per V. The
    // form V(branch) <+ l*ddt(I(branch)) gave wrong AC results in ngspice here
    // once G2 had a resistor to ground.
    electrical ls1_m, ld1_m, lg2_m, ls2_m, ld2_m;
    electrical ls1_i, ld1_i, lg2_i, ls2_i, ld2_i;

    // coils
    parameter real l_s1 = 5.6n from (0:inf);
    parameter real r_s1 = 2.1 from (0:inf);
    parameter real l_d1 = 7.4n from (0:inf);
    parameter real r_d1 = 2.8 from (0:inf);
    parameter real l_g2 = 4.7n from (0:inf);
    parameter real r_g2 = 1.8 from (0:inf);
    parameter real l_s2 = 0.13n from (0:inf);
    parameter real r_s2 = 0.05 from (0:inf);
    parameter real l_d2 = 3.6n from (0:inf);
    parameter real r_d2s = 1.4 from (0:inf);

    // CG stage, gate at AC ground
    parameter real gm_cg = 30m;
    parameter real gm2_cg = 0;
    parameter real gm3_cg = 0;
    parameter real gds_cg = 1m;
    parameter real gamma_cg = 1.0 from [0:inf);

    // CS stage with its cascode, source to Ls2, gate biased through r_gb
    parameter real gm_cs = 60m;
    parameter real gm2_cs = 0;
    parameter real gm3_cs = 0;
    parameter real cm_cs = 0;
    parameter real rg_cs = 1 from (0:inf);
    parameter real r_gb = 40k from (0:inf);
    parameter real cgs_cs = 100f;
    parameter real cgy_cs = 0;
    parameter real gamma_cs = 1.0 from [0:inf);

    // CS load: Rd2 beside Ld2, carrying the cascode's output conductance too
    parameter real r_d2 = 180 from (0:inf);

    // follower into OUTI, drain at AC ground
    parameter real gm_sf = 40m;
    parameter real gm2_sf = 0;
    parameter real gm3_sf = 0;
    parameter real cm_sf = 0;
    parameter real go_sf = 5m;
    parameter real cgs_sf = 50f;
    parameter real gin_sf = 0;
    parameter real gamma_sf = 1.0 from [0:inf);

    // gain switch: Rsh and the switch as seen at X, zero conductance in high gain
    parameter real g_sh = 0 from [0:inf);
    parameter real c_sh = 0;

    // coupling capacitors as pi networks
    parameter real c_cc = 0.94p;
    parameter real c_out = 2p;

    // node capacitance to ground: stage, coil ends and wiring
    parameter real c_rfin = 100f;
    parameter real c_x = 100f;
    parameter real c_xc = 30f;
    parameter real c_g2 = 30f;
    parameter real c_s2 = 50f;
    parameter real c_y = 100f;
    parameter real c_outi = 100f;
    parameter real c_rfout = 20f;

    real kt4, u_cg, u_cs, u_sf, i_cg, i_cs, i_sf;

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // Ls1, Ld1, Lg2, Ls2, Ld2
        I(rfin, ls1_m) <+ V(rfin, ls1_m) / r_s1;
        I(ls1_m, vss) <+ V(ls1_i, vss);
        I(ls1_i, vss) <+ V(ls1_m, vss) - l_s1 * ddt(V(ls1_i, vss));
        I(x, ld1_m) <+ V(x, ld1_m) / r_d1;
        I(ld1_m, vss) <+ V(ld1_i, vss);
        I(ld1_i, vss) <+ V(ld1_m, vss) - l_d1 * ddt(V(ld1_i, vss));
        I(xc, lg2_m) <+ V(xc, lg2_m) / r_g2;
        I(lg2_m, g2) <+ V(lg2_i, vss);
        I(lg2_i, vss) <+ V(lg2_m, g2) - l_g2 * ddt(V(lg2_i, vss));
        I(s2, ls2_m) <+ V(s2, ls2_m) / r_s2;
        I(ls2_m, vss) <+ V(ls2_i, vss);
        I(ls2_i, vss) <+ V(ls2_m, vss) - l_s2 * ddt(V(ls2_i, vss));
        I(y, ld2_m) <+ V(y, ld2_m) / r_d2s;
        I(ld2_m, vss) <+ V(ld2_i, vss);
        I(ld2_i, vss) <+ V(ld2_m, vss) - l_d2 * ddt(V(ld2_i, vss));

        // CG: channel current from X into RFIN
        u_cg = -V(rfin, vss);
        i_cg = gm_cg * u_cg + gm2_cg * pow(u_cg, 2) + gm3_cg * pow(u_cg, 3);
        I(x, rfin) <+ i_cg + gds_cg * V(x, rfin);

        // CS: gate resistance, gate capacitance, channel current from Y into S2
        I(g2, vss) <+ V(g2, vss) / r_gb;
        I(g2, g2i) <+ V(g2, g2i) / rg_cs;
        I(g2i, s2) <+ cgs_cs * ddt(V(g2i, s2));
        I(g2i, y) <+ cgy_cs * ddt(V(g2i, y));
        u_cs = V(g2i, s2);
        i_cs = gm_cs * u_cs + gm2_cs * pow(u_cs, 2) + gm3_cs * pow(u_cs, 3);
        I(y, s2) <+ i_cs + cm_cs * ddt(u_cs);
        I(y, vss) <+ V(y, vss) / r_d2;

        // follower: channel current from the supply into OUTI
        I(y, outi) <+ cgs_sf * ddt(V(y, outi));
        I(y, vss) <+ gin_sf * V(y, vss);
        u_sf = V(y, outi);
        i_sf = gm_sf * u_sf + gm2_sf * pow(u_sf, 2) + gm3_sf * pow(u_sf, 3);
        I(outi, vss) <+ -i_sf - cm_sf * ddt(u_sf) + go_sf * V(outi, vss);

        // gain switch
        I(x, vss) <+ g_sh * V(x, vss) + c_sh * ddt(V(x, vss));

        // coupling capacitors
        I(x, xc) <+ c_cc * ddt(V(x, xc));
        I(outi, rfout) <+ c_out * ddt(V(outi, rfout));

        // node capacitance
        I(rfin, vss) <+ c_rfin * ddt(V(rfin, vss));
        I(x, vss) <+ c_x * ddt(V(x, vss));
        I(xc, vss) <+ c_xc * ddt(V(xc, vss));
        I(g2, vss) <+ c_g2 * ddt(V(g2, vss));
        I(s2, vss) <+ c_s2 * ddt(V(s2, vss));
        I(y, vss) <+ c_y * ddt(V(y, vss));
        I(outi, vss) <+ c_outi * ddt(V(outi, vss));
        I(rfout, vss) <+ c_rfout * ddt(V(rfout, vss));

        // channel noise, 4kT gamma gm
        I(x, rfin) <+ white_noise(kt4 * gamma_cg * gm_cg, "cg");
        I(y, s2) <+ white_noise(kt4 * gamma_cs * gm_cs, "cs");
        I(outi, vss) <+ white_noise(kt4 * gamma_sf * gm_sf, "sf");

        // resistor noise
        I(rfin, ls1_m) <+ white_noise(kt4 / r_s1, "ls1");
        I(x, ld1_m) <+ white_noise(kt4 / r_d1, "ld1");
        I(xc, lg2_m) <+ white_noise(kt4 / r_g2, "lg2");
        I(s2, ls2_m) <+ white_noise(kt4 / r_s2, "ls2");
        I(y, ld2_m) <+ white_noise(kt4 / r_d2s, "ld2");
        I(g2, g2i) <+ white_noise(kt4 / rg_cs, "rg2");
        I(g2, vss) <+ white_noise(kt4 / r_gb, "rgb");
        I(y, vss) <+ white_noise(kt4 / r_d2, "rd2");
        I(x, vss) <+ white_noise(kt4 * g_sh, "rsh");
    end
endmodule
