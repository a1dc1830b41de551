// LNA small-signal model with polynomial transconductances, one gain range per parameter set

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;

    // signal nodes, named as in the core, and the on-chip supply
    electrical x, xc, g2, g2i, s2, y, outi, vdd;

    // Each coil is a series resistance and inductance and two skin rungs, each
    // rung an inductance lk beside the resistance 2 pi fk lk:
    //   V(coil) = r I + l dI/dt + V1 + V2,   Vk + dVk/dt / (2 pi fk) = lk dI/dt
    // The coil current I (node _i) and the rung voltages (_1, _2) are node
    // voltages, 1 A or 1 V per V. The form V(branch) <+ l*ddt(I(branch)) gave
    // wrong AC results in ngspice here once G2 had a resistor to ground, and so
    // did r I inside the current node's equation, so r keeps its own node (_m).
    // A rung's thermal noise enters through a node of its own (_n1, _n2, lk
    // times the noise current), so that a rung of zero inductance stays silent.
    electrical ls1_m, ld1_m, lg2_m, ls2_m, ld2_m;
    electrical ls1_i, ld1_i, lg2_i, ls2_i, ld2_i;
    electrical ls1_1, ld1_1, lg2_1, ls2_1, ld2_1;
    electrical ls1_2, ld1_2, lg2_2, ls2_2, ld2_2;
    electrical ls1_n1, ld1_n1, lg2_n1, ls2_n1, ld2_n1;
    electrical ls1_n2, ld1_n2, lg2_n2, ls2_n2, ld2_n2;

    // coils: series resistance and inductance, then the two skin rungs
    parameter real r_s1 = 4.3 from (0:inf);
    parameter real l_s1 = 5.5n from (0:inf);
    parameter real lskin1_s1 = 0.8n from [0:inf);
    parameter real fskin1_s1 = 3G from (0:inf);
    parameter real lskin2_s1 = 0.4n from [0:inf);
    parameter real fskin2_s1 = 12G from (0:inf);
    parameter real r_d1 = 6.1 from (0:inf);
    parameter real l_d1 = 4.0n from (0:inf);
    parameter real lskin1_d1 = 0.45n from [0:inf);
    parameter real fskin1_d1 = 3G from (0:inf);
    parameter real lskin2_d1 = 0.23n from [0:inf);
    parameter real fskin2_d1 = 12G from (0:inf);
    parameter real r_g2 = 8.1 from (0:inf);
    parameter real l_g2 = 5.1n from (0:inf);
    parameter real lskin1_g2 = 0.55n from [0:inf);
    parameter real fskin1_g2 = 3G from (0:inf);
    parameter real lskin2_g2 = 0.28n from [0:inf);
    parameter real fskin2_g2 = 12G from (0:inf);
    parameter real r_s2 = 0.43 from (0:inf);
    parameter real l_s2 = 0.33n from (0:inf);
    parameter real lskin1_s2 = 0.04n from [0:inf);
    parameter real fskin1_s2 = 3G from (0:inf);
    parameter real lskin2_s2 = 0.02n from [0:inf);
    parameter real fskin2_s2 = 12G from (0:inf);
    parameter real r_d2s = 5.4 from (0:inf);
    parameter real l_d2 = 3.4n from (0:inf);
    parameter real lskin1_d2 = 0.36n from [0:inf);
    parameter real fskin1_d2 = 3G from (0:inf);
    parameter real lskin2_d2 = 0.18n from [0:inf);
    parameter real fskin2_d2 = 12G from (0:inf);

    // CG stage, gate on its own bypass
    parameter real gm_cg = 30m;
    parameter real gm2_cg = 0;
    parameter real gm3_cg = 0;
    parameter real cm_cg = 0;
    parameter real gds_cg = 1m;
    parameter real cds_cg = 0;
    parameter real gamma_cg = 1.0 from [0:inf);

    // CS stage with its cascode, source to Ls2, gate biased through r_gb
    // M2's channel current, noise included, enters S2 and reaches Y through
    // the cascode's delay tau_cs. Node cs_q holds the current at Y and cs_n the
    // channel noise, each 1 A per V.
    electrical cs_q, cs_n;
    parameter real gm_cs = 60m;
    parameter real gm2_cs = 0;
    parameter real gm3_cs = 0;
    parameter real cm_cs = 0;
    parameter real gmb_cs = 0;
    parameter real tau_cs = 0 from [0:inf);
    parameter real rg_cs = 1 from (0:inf);
    parameter real r_gb = 40k from (0:inf);
    parameter real cgs_cs = 100f;
    parameter real cgy_cs = 0;
    parameter real cgb_cs = 0;
    parameter real gamma_cs = 1.0 from [0:inf);

    // CS load: Rd2 beside Ld2, carrying the cascode's output conductance too
    parameter real r_d2 = 180 from (0:inf);

    // follower from VDD into OUTI
    parameter real gm_sf = 40m;
    parameter real gm2_sf = 0;
    parameter real gm3_sf = 0;
    parameter real cm_sf = 0;
    parameter real go_sf = 5m;
    parameter real cgs_sf = 50f;
    parameter real gin_sf = 0;
    parameter real gamma_sf = 1.0 from [0:inf);

    // gain switch: Rsh in series with its DC block and the switch, as seen at X
    parameter real r_sh = 50 from (0:inf);
    parameter real c_sh = 0 from [0:inf);

    // coupling capacitors as pi networks
    parameter real c_cc = 0.94p;
    parameter real c_out = 2p;

    // on-chip supply: its capacitance to VSS, and the feed from outside, which
    // the model bench sets to its own package (1 nH and 1 ohm)
    parameter real c_vdd = 20p from [0:inf);
    parameter real r_supply = 1 from (0:inf);
    parameter real l_supply = 1n from (0:inf);

    // node capacitance to ground: stage, coil ends and wiring
    parameter real c_rfin = 100f;
    parameter real c_x = 100f;
    parameter real c_xc = 30f;
    parameter real c_g2 = 30f;
    parameter real c_s2 = 50f;
    parameter real c_y = 100f;
    parameter real c_outi = 100f;
    parameter real c_rfout = 20f;

    // node between Rsh and its capacitance, and the supply feed's node and current
    electrical sh, supply_m, supply_i;

    real kt4, u_cg, u_cs, u_sf, i_cg, i_cs, i_ch, i_sf;

    analog begin
        kt4 = 4 * `P_K * $temperature;

        // Ls1, Ld1, Lg2, Ls2, Ld2
        I(rfin, ls1_m) <+ V(rfin, ls1_m) / r_s1;
        I(ls1_m, vss) <+ V(ls1_i);
        I(ls1_i) <+ V(ls1_m, vss) - l_s1 * ddt(V(ls1_i)) - V(ls1_1) - V(ls1_2);
        I(ls1_1) <+ V(ls1_1) + ddt(V(ls1_1)) / (`M_TWO_PI * fskin1_s1) - lskin1_s1 * ddt(V(ls1_i)) + ddt(V(ls1_n1));
        I(ls1_2) <+ V(ls1_2) + ddt(V(ls1_2)) / (`M_TWO_PI * fskin2_s1) - lskin2_s1 * ddt(V(ls1_i)) + ddt(V(ls1_n2));
        I(x, ld1_m) <+ V(x, ld1_m) / r_d1;
        I(ld1_m, vdd) <+ V(ld1_i);
        I(ld1_i) <+ V(ld1_m, vdd) - l_d1 * ddt(V(ld1_i)) - V(ld1_1) - V(ld1_2);
        I(ld1_1) <+ V(ld1_1) + ddt(V(ld1_1)) / (`M_TWO_PI * fskin1_d1) - lskin1_d1 * ddt(V(ld1_i)) + ddt(V(ld1_n1));
        I(ld1_2) <+ V(ld1_2) + ddt(V(ld1_2)) / (`M_TWO_PI * fskin2_d1) - lskin2_d1 * ddt(V(ld1_i)) + ddt(V(ld1_n2));
        I(xc, lg2_m) <+ V(xc, lg2_m) / r_g2;
        I(lg2_m, g2) <+ V(lg2_i);
        I(lg2_i) <+ V(lg2_m, g2) - l_g2 * ddt(V(lg2_i)) - V(lg2_1) - V(lg2_2);
        I(lg2_1) <+ V(lg2_1) + ddt(V(lg2_1)) / (`M_TWO_PI * fskin1_g2) - lskin1_g2 * ddt(V(lg2_i)) + ddt(V(lg2_n1));
        I(lg2_2) <+ V(lg2_2) + ddt(V(lg2_2)) / (`M_TWO_PI * fskin2_g2) - lskin2_g2 * ddt(V(lg2_i)) + ddt(V(lg2_n2));
        I(s2, ls2_m) <+ V(s2, ls2_m) / r_s2;
        I(ls2_m, vss) <+ V(ls2_i);
        I(ls2_i) <+ V(ls2_m, vss) - l_s2 * ddt(V(ls2_i)) - V(ls2_1) - V(ls2_2);
        I(ls2_1) <+ V(ls2_1) + ddt(V(ls2_1)) / (`M_TWO_PI * fskin1_s2) - lskin1_s2 * ddt(V(ls2_i)) + ddt(V(ls2_n1));
        I(ls2_2) <+ V(ls2_2) + ddt(V(ls2_2)) / (`M_TWO_PI * fskin2_s2) - lskin2_s2 * ddt(V(ls2_i)) + ddt(V(ls2_n2));
        I(y, ld2_m) <+ V(y, ld2_m) / r_d2s;
        I(ld2_m, vdd) <+ V(ld2_i);
        I(ld2_i) <+ V(ld2_m, vdd) - l_d2 * ddt(V(ld2_i)) - V(ld2_1) - V(ld2_2);
        I(ld2_1) <+ V(ld2_1) + ddt(V(ld2_1)) / (`M_TWO_PI * fskin1_d2) - lskin1_d2 * ddt(V(ld2_i)) + ddt(V(ld2_n1));
        I(ld2_2) <+ V(ld2_2) + ddt(V(ld2_2)) / (`M_TWO_PI * fskin2_d2) - lskin2_d2 * ddt(V(ld2_i)) + ddt(V(ld2_n2));

        // CG: channel current from X into RFIN
        u_cg = -V(rfin, vss);
        i_cg = gm_cg * u_cg + gm2_cg * pow(u_cg, 2) + gm3_cg * pow(u_cg, 3);
        I(x, rfin) <+ i_cg + cm_cg * ddt(u_cg) + gds_cg * V(x, rfin) + cds_cg * ddt(V(x, rfin));

        // CS: gate resistance and capacitances, channel current into S2, its delayed copy out of Y
        I(g2, vss) <+ V(g2, vss) / r_gb;
        I(g2, g2i) <+ V(g2, g2i) / rg_cs;
        I(g2i, s2) <+ cgs_cs * ddt(V(g2i, s2));
        I(g2i, y) <+ cgy_cs * ddt(V(g2i, y));
        I(g2i, vss) <+ cgb_cs * ddt(V(g2i, vss));
        u_cs = V(g2i, s2);
        i_cs = gm_cs * u_cs + gm2_cs * pow(u_cs, 2) + gm3_cs * pow(u_cs, 3);
        i_ch = i_cs + cm_cs * ddt(u_cs) + gmb_cs * V(vss, s2) + V(cs_n);
        I(vss, s2) <+ i_ch;
        I(cs_q) <+ V(cs_q) + tau_cs * ddt(V(cs_q)) - i_ch;
        I(y, vss) <+ V(cs_q);
        I(y, vdd) <+ V(y, vdd) / r_d2;

        // follower: channel current from the supply into OUTI
        I(y, outi) <+ cgs_sf * ddt(V(y, outi));
        I(y, vss) <+ gin_sf * V(y, vss);
        u_sf = V(y, outi);
        i_sf = gm_sf * u_sf + gm2_sf * pow(u_sf, 2) + gm3_sf * pow(u_sf, 3);
        I(vdd, outi) <+ i_sf + cm_sf * ddt(u_sf);
        I(outi, vss) <+ go_sf * V(outi, vss);

        // gain switch
        I(x, sh) <+ V(x, sh) / r_sh;
        I(sh, vss) <+ c_sh * ddt(V(sh, vss));

        // coupling capacitors
        I(x, xc) <+ c_cc * ddt(V(x, xc));
        I(outi, rfout) <+ c_out * ddt(V(outi, rfout));

        // supply: Ld1, Ld2, Rd2 and the follower's drain sit on VDD
        I(vdd, vss) <+ c_vdd * ddt(V(vdd, vss));
        I(vdd, supply_m) <+ V(vdd, supply_m) / r_supply;
        I(supply_m, vss) <+ V(supply_i);
        I(supply_i) <+ V(supply_m, vss) - l_supply * ddt(V(supply_i));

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
        I(cs_n) <+ V(cs_n) + white_noise(kt4 * gamma_cs * gm_cs, "cs");
        I(vdd, outi) <+ white_noise(kt4 * gamma_sf * gm_sf, "sf");

        // resistor noise, the coils' as voltages in their own loops
        I(ls1_i) <+ white_noise(kt4 * r_s1, "ls1");
        I(ls1_n1) <+ V(ls1_n1) + white_noise(kt4 * lskin1_s1 / (`M_TWO_PI * fskin1_s1), "ls1_skin1");
        I(ls1_n2) <+ V(ls1_n2) + white_noise(kt4 * lskin2_s1 / (`M_TWO_PI * fskin2_s1), "ls1_skin2");
        I(ld1_i) <+ white_noise(kt4 * r_d1, "ld1");
        I(ld1_n1) <+ V(ld1_n1) + white_noise(kt4 * lskin1_d1 / (`M_TWO_PI * fskin1_d1), "ld1_skin1");
        I(ld1_n2) <+ V(ld1_n2) + white_noise(kt4 * lskin2_d1 / (`M_TWO_PI * fskin2_d1), "ld1_skin2");
        I(lg2_i) <+ white_noise(kt4 * r_g2, "lg2");
        I(lg2_n1) <+ V(lg2_n1) + white_noise(kt4 * lskin1_g2 / (`M_TWO_PI * fskin1_g2), "lg2_skin1");
        I(lg2_n2) <+ V(lg2_n2) + white_noise(kt4 * lskin2_g2 / (`M_TWO_PI * fskin2_g2), "lg2_skin2");
        I(ls2_i) <+ white_noise(kt4 * r_s2, "ls2");
        I(ls2_n1) <+ V(ls2_n1) + white_noise(kt4 * lskin1_s2 / (`M_TWO_PI * fskin1_s2), "ls2_skin1");
        I(ls2_n2) <+ V(ls2_n2) + white_noise(kt4 * lskin2_s2 / (`M_TWO_PI * fskin2_s2), "ls2_skin2");
        I(ld2_i) <+ white_noise(kt4 * r_d2s, "ld2");
        I(ld2_n1) <+ V(ld2_n1) + white_noise(kt4 * lskin1_d2 / (`M_TWO_PI * fskin1_d2), "ld2_skin1");
        I(ld2_n2) <+ V(ld2_n2) + white_noise(kt4 * lskin2_d2 / (`M_TWO_PI * fskin2_d2), "ld2_skin2");
        I(g2, g2i) <+ white_noise(kt4 / rg_cs, "rg2");
        I(g2, vss) <+ white_noise(kt4 / r_gb, "rgb");
        I(y, vdd) <+ white_noise(kt4 / r_d2, "rd2");
        I(x, sh) <+ white_noise(kt4 / r_sh, "rsh");
        I(vdd, supply_m) <+ white_noise(kt4 / r_supply, "supply");
    end
endmodule
