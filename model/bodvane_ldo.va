// Behavioural model of the Bodvane regulator, calibrated from block simulations at one corner.
`include "constants.vams"
`include "disciplines.vams"

// EKV interpolation from weak to strong inversion and its inverse
`define EKV(v, is, vt, n, ut) ((is) * pow(ln(1.0 + limexp(((v) - (vt)) / (2.0 * (n) * (ut)))), 2.0))
`define EKV_INV(i, is, vt, n, ut) ((vt) + 2.0 * (n) * (ut) * ln(exp(sqrt((i) / (is))) - 1.0))

// smooth ramp for the output clip
`define SOFTPLUS(y, s) ((s) * ln(1.0 + limexp((y) / (s))))

module bodvane_ldo(VIN, VOUT, GND, VREF, IBIAS, RANGE);
    inout VIN, VOUT, GND, VREF, IBIAS, RANGE;
    electrical VIN, VOUT, GND, VREF, IBIAS, RANGE;

    // internal nodes: gate, driver and amplifier outputs, low-passes, remainder states
    electrical rx_in, rx_g, rx_out, rx_e, re_in, re_g, re_out, re_x, re_fb;
    electrical rg_in, rg_g, rg_out, rg_x, rg_e, rg, ro_in, ro_g, ro_out, ro_x, ro_e, ro;
    electrical g, vx, vl, eao, eaol, dxl, fb, e_high, e_low;
    electrical lb_in, lb_g, lb_out, lb_x, lb_e;
    electrical la_in, la_g, la_out, la_x, la_e, la_f, lb_f;

    // OPERATING POINT (high range, full load)
    parameter real vin0 = 1.55;
    parameter real vout0 = 1.2;
    parameter real g0 = 0.75;
    parameter real vx0 = 0.77;
    parameter real eao0 = 0.8;
    parameter real fb0 = 0.9;
    parameter real ip0 = 20e-3 from (0:inf);

    // SLOPE FACTOR
    parameter real n = 1.3 from (1:inf);

    // ERROR AMPLIFIER, one set a range
    parameter real a0_high = 27 from (0:inf);
    parameter real fp_high = 1e5 from (0:inf);
    parameter real eao0_high = 0.8;
    parameter real vd0_high = 0.0;
    parameter real a0_low = 27 from (0:inf);
    parameter real fp_low = 1e4 from (0:inf);
    parameter real eao0_low = 0.5;
    parameter real vd0_low = 0.0;
    parameter real vclip = 0.05 from (0:inf);

    // DIVIDER
    parameter real beta = 0.75 from (0:1);
    parameter real rdiv = 400e3 from (0:inf);

    // GATE DRIVER: diode MD, MN1, injection pair MI and MJ, mirror ratio
    parameter real is_md = 1e-4 from (0:inf);
    parameter real vt_md = 0.4;
    parameter real is_mj = 1e-4 from (0:inf);
    parameter real vt_mj = 0.4;
    parameter real is_mi = 1e-4 from (0:inf);
    parameter real vt_mi = 0.4;
    parameter real mirror = 4 from (0:inf);
    parameter real is_n1 = 1e-4 from (0:inf);
    parameter real vt_n1 = 0.4;
    parameter real i_pull = 0;
    parameter real tau_xl = 16e-6 from (0:inf);

    // PASS DEVICE AND REPLICA
    parameter real is_p = 1.0 from (0:inf);
    parameter real vt_p = 0.4;
    parameter real sigma = 0.02 from [0:1);
    parameter real n_replica = 800 from (0:inf);

    // FEEDFORWARD PATH: Ix sink on the EAO low-pass
    parameter real is_x = 1e-5 from (0:inf);
    parameter real vt_x = 0.5;
    parameter real i_floor = 1e-7 from [0:inf);
    parameter real tau_e = 3e-4 from (0:inf);

    // SUPPLY CURRENT NOT IN A BRANCH ABOVE, one a range
    parameter real iq_high = 50e-6 from [0:inf);
    parameter real iq_low = 10e-6 from [0:inf);
    parameter real rbias = 5e5 from (0:inf);

    // REMAINDERS
    // Each block's measured response less that of the laws above, matched at DC and at f1:
    // admittances as g + c*s + k*s/(s + 3*w1), transfers as h + ka*s/(s + w1/3) + kb*s/(s + 3*w1).
    parameter real f1 = 1e6 from (0:inf);
    parameter real gg_in = 0, gg_g = 0, gg_out = 0, gg_x = 0, gg_e = 0;
    parameter real cg_in = 0, cg_g = 0, cg_out = 0, cg_x = 0, cg_e = 0;
    parameter real kg_in = 0, kg_g = 0, kg_out = 0, kg_x = 0, kg_e = 0;
    parameter real go_in = 0, go_g = 0, go_out = 0, go_x = 0, go_e = 0;
    parameter real co_in = 0, co_g = 0, co_out = 0, co_x = 0, co_e = 0;
    parameter real ko_in = 0, ko_g = 0, ko_out = 0, ko_x = 0, ko_e = 0;
    parameter real hx_in = 0, hx_g = 0, hx_out = 0, hx_e = 0;
    parameter real kax_in = 0, kax_g = 0, kax_out = 0, kax_e = 0;
    parameter real kbx_in = 0, kbx_g = 0, kbx_out = 0, kbx_e = 0;
    parameter real he_in = 0, he_g = 0, he_out = 0, he_x = 0, he_fb = 0;
    parameter real kae_in = 0, kae_g = 0, kae_out = 0, kae_x = 0, kae_fb = 0;
    parameter real kbe_in = 0, kbe_g = 0, kbe_out = 0, kbe_x = 0, kbe_fb = 0;
    parameter real kaf = 0, kbf = 0;

    real ut, wa, wb, high;
    real vsg, vsd, ip, imd, imj, imi, in1, ix, vsg_r;
    real d_in, d_g, d_out, d_x, d_e, d_f;
    real hp_in, hp_g, hp_out, hp_x, hp_e, ha_in, ha_g, ha_out, ha_x, ha_e, ha_f, hp_f;
    real eao_op, scale, iq;
    real vx_law, eao_lin;

    analog begin
        ut = `P_K * $temperature / `P_Q;
        wa = 2.0 * `M_PI * f1 / 3.0;
        wb = 2.0 * `M_PI * f1 * 3.0;
        high = 0.5 * (1.0 + tanh((V(RANGE, GND) - 0.6) / 0.05));

        // port deviations from the operating point
        d_in = V(VIN, GND) - vin0;
        d_g = V(g, GND) - g0;
        d_out = V(VOUT, GND) - vout0;
        d_x = V(vx, GND) - vx0;
        d_e = V(eao, GND) - eao0;
        d_f = V(fb, GND) - fb0;

        // REMAINDER STATES
        // Each remainder term is solved on a node of its own. With all of them in one contribution
        // the AC matrix lost the entries of the low-pass states and of EAOL, and AC disagreed with
        // a DC sweep of the same model by 2 dB.
        I(lb_in) <+ V(lb_in) - d_in;    I(lb_in) <+ ddt(V(lb_in)) / wb;
        I(lb_g) <+ V(lb_g) - d_g;       I(lb_g) <+ ddt(V(lb_g)) / wb;
        I(lb_out) <+ V(lb_out) - d_out; I(lb_out) <+ ddt(V(lb_out)) / wb;
        I(lb_x) <+ V(lb_x) - d_x;       I(lb_x) <+ ddt(V(lb_x)) / wb;
        I(lb_e) <+ V(lb_e) - d_e;       I(lb_e) <+ ddt(V(lb_e)) / wb;
        I(la_in) <+ V(la_in) - d_in;    I(la_in) <+ ddt(V(la_in)) / wa;
        I(la_g) <+ V(la_g) - d_g;       I(la_g) <+ ddt(V(la_g)) / wa;
        I(la_out) <+ V(la_out) - d_out; I(la_out) <+ ddt(V(la_out)) / wa;
        I(la_x) <+ V(la_x) - d_x;       I(la_x) <+ ddt(V(la_x)) / wa;
        I(la_e) <+ V(la_e) - d_e;       I(la_e) <+ ddt(V(la_e)) / wa;
        I(la_f) <+ V(la_f) - d_f;       I(la_f) <+ ddt(V(la_f)) / wa;
        I(lb_f) <+ V(lb_f) - d_f;       I(lb_f) <+ ddt(V(lb_f)) / wb;
        hp_in = d_in - V(lb_in);
        hp_g = d_g - V(lb_g);
        hp_out = d_out - V(lb_out);
        hp_x = d_x - V(lb_x);
        hp_e = d_e - V(lb_e);
        ha_in = d_in - V(la_in);
        ha_g = d_g - V(la_g);
        ha_out = d_out - V(la_out);
        ha_x = d_x - V(la_x);
        ha_e = d_e - V(la_e);
        ha_f = d_f - V(la_f);
        hp_f = d_f - V(lb_f);

        // PASS DEVICE
        // DIBL sets gds = sigma * gm, so Aint = 1/sigma at every load.
        vsg = V(VIN, g);
        vsd = V(VIN, VOUT);
        ip = `EKV(vsg + sigma * vsd, is_p, vt_p, n, ut) * tanh(vsd / (2.0 * ut));
        I(VIN, VOUT) <+ ip;
        scale = max(ip, 1e-9) / ip0;

        // DIVIDER
        I(VOUT, GND) <+ V(VOUT, GND) / rdiv;
        I(fb) <+ V(fb) - beta * V(VOUT, GND) - kaf * ha_out - kbf * hp_out;

        // ERROR AMPLIFIER
        // One pole, gain and offset a range, output clipped to the rails.
        eao_op = high * eao0_high + (1.0 - high) * eao0_low;
        I(e_high) <+ V(e_high) - a0_high * vclip * tanh((V(VREF, fb) - vd0_high) / vclip);
        I(e_high) <+ ddt(V(e_high)) / (2.0 * `M_PI * fp_high);
        I(e_low) <+ V(e_low) - a0_low * vclip * tanh((V(VREF, fb) - vd0_low) / vclip);
        I(e_low) <+ ddt(V(e_low)) / (2.0 * `M_PI * fp_low);
        I(re_in) <+ V(re_in) - (he_in * d_in + kae_in * ha_in + kbe_in * hp_in);
        I(re_g) <+ V(re_g) - (he_g * d_g + kae_g * ha_g + kbe_g * hp_g);
        I(re_out) <+ V(re_out) - (he_out * d_out + kae_out * ha_out + kbe_out * hp_out);
        I(re_x) <+ V(re_x) - (he_x * d_x + kae_x * ha_x + kbe_x * hp_x);
        I(re_fb) <+ V(re_fb) - (he_fb * d_f + kae_fb * ha_f + kbe_fb * hp_f);
        eao_lin = eao_op + high * V(e_high) + (1.0 - high) * V(e_low)
            + V(re_in) + V(re_g) + V(re_out) + V(re_x) + V(re_fb);
        I(eao) <+ V(eao) - eao_lin + `SOFTPLUS(eao_lin - V(VIN, GND), 0.02) - `SOFTPLUS(-eao_lin, 0.02);

        // FEEDFORWARD PATH
        // The replica's gate for Ix at the pass device's source-drain voltage, plus the path's error.
        I(eaol) <+ V(eaol) - V(eao);
        I(eaol) <+ tau_e * ddt(V(eaol));
        ix = `EKV(V(eaol, GND), is_x, vt_x, n, ut) + i_floor;
        vsg_r = `EKV_INV(n_replica * ix, is_p, vt_p, n, ut) - sigma * vsd;
        vx_law = V(VIN, GND) - vsg_r;
        I(vl) <+ V(vl) - vx_law;
        I(rx_in) <+ V(rx_in) - (hx_in * d_in + kax_in * ha_in + kbx_in * hp_in);
        I(rx_g) <+ V(rx_g) - (hx_g * d_g + kax_g * ha_g + kbx_g * hp_g);
        I(rx_out) <+ V(rx_out) - (hx_out * d_out + kax_out * ha_out + kbx_out * hp_out);
        I(rx_e) <+ V(rx_e) - (hx_e * d_e + kax_e * ha_e + kbx_e * hp_e);
        I(vx) <+ V(vx) - (V(vl) + V(rx_in) + V(rx_g) + V(rx_out) + V(rx_e));

        // GATE DRIVER
        // VXL hangs on VINF through its capacitor, so MJ's gate follows the supply above 1/tau_xl.
        I(dxl) <+ V(dxl) - V(vx, VIN);
        I(dxl) <+ tau_xl * ddt(V(dxl));
        imd = `EKV(vsg, is_md, vt_md, n, ut);
        imj = `EKV(-V(dxl), is_mj, vt_mj, n, ut);
        imi = `EKV(V(VIN, vx), is_mi, vt_mi, n, ut);
        in1 = `EKV(V(eao, GND), is_n1, vt_n1, n, ut);
        I(VIN, g) <+ imd + imj + i_pull;
        I(g, GND) <+ mirror * imi + in1;
        I(VIN, GND) <+ imi;

        // REMAINDER CURRENTS
        I(rg_in) <+ V(rg_in) - (gg_in * d_in + kg_in * hp_in);
        I(rg_g) <+ V(rg_g) - (gg_g * d_g + kg_g * hp_g);
        I(rg_out) <+ V(rg_out) - (gg_out * d_out + kg_out * hp_out);
        I(rg_x) <+ V(rg_x) - (gg_x * d_x + kg_x * hp_x);
        I(rg_e) <+ V(rg_e) - (gg_e * d_e + kg_e * hp_e);
        I(rg) <+ V(rg) - (V(rg_in) + V(rg_g) + V(rg_out) + V(rg_x) + V(rg_e));
        I(GND, g) <+ scale * V(rg);
        I(GND, g) <+ ddt(cg_in * V(VIN) + cg_g * V(g) + cg_out * V(VOUT) + cg_x * V(vx) + cg_e * V(eao));
        I(ro_in) <+ V(ro_in) - (go_in * d_in + ko_in * hp_in);
        I(ro_g) <+ V(ro_g) - (go_g * d_g + ko_g * hp_g);
        I(ro_out) <+ V(ro_out) - (go_out * d_out + ko_out * hp_out);
        I(ro_x) <+ V(ro_x) - (go_x * d_x + ko_x * hp_x);
        I(ro_e) <+ V(ro_e) - (go_e * d_e + ko_e * hp_e);
        I(ro) <+ V(ro) - (V(ro_in) + V(ro_g) + V(ro_out) + V(ro_x) + V(ro_e));
        I(GND, VOUT) <+ scale * V(ro);
        I(GND, VOUT) <+ ddt(co_in * V(VIN) + co_g * V(g) + co_out * V(VOUT) + co_x * V(vx) + co_e * V(eao));

        // QUIESCENT CURRENT AND BIAS PIN
        iq = high * iq_high + (1.0 - high) * iq_low;
        I(VIN, GND) <+ iq;
        I(IBIAS, GND) <+ V(IBIAS, GND) / rbias;
    end
endmodule
