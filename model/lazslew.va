// -----------------------------------------------------------------------------
// lazslew.va : behavioural model of the lazslew OTA
// -----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module lazslew_ota(vdd, vss, inp, inm, out);
    inout vdd, vss, inp, inm, out;
    electrical vdd, vss, inp, inm, out;
    electrical noise_in, drive, pole_3;

    // offset and input noise, offset a cubic in the input level about v_mid
    parameter real v_mid     = 1.0                    ; // mid-range level, V
    parameter real vos       = 0.0                    ; // out minus in at v_mid, V
    parameter real vos_1     = 0.0                    ; // V/V
    parameter real vos_2     = 0.0                    ; // V/V^2
    parameter real vos_3     = 0.0                    ; // V/V^3
    parameter real vn_white  = 10e-9    from [0:inf)  ; // V/sqrt(Hz)
    parameter real f_corner  = 10e3     from [0:inf)  ; // flicker corner, Hz

    // class AB transconductance
    parameter real gm        = 300e-6   from (0:inf)  ;
    parameter real gm_1      = 0.0                    ; // log-gm against the inm level, 1/V
    parameter real gm_2      = 0.0                    ; // 1/V^2
    parameter real va_src    = 0.05     from (0:inf)  ; // knee of the boost, sourcing
    parameter real pw_src    = 2.0      from (0:inf)  ;
    parameter real imax_src  = 800e-6   from (0:inf)  ;
    parameter real nl_src    = 1.0      from (0:inf)  ; // sharpness of the limit
    parameter real va_snk    = 0.05     from (0:inf)  ;
    parameter real pw_snk    = 2.0      from (0:inf)  ;
    parameter real imax_snk  = 800e-6   from (0:inf)  ;
    parameter real nl_snk    = 1.0      from (0:inf)  ;
    parameter real lim_src_1 = 0.0                    ; // log-limit against the inm level, 1/V
    parameter real lim_src_2 = 0.0                    ; // 1/V^2
    parameter real lim_snk_1 = 0.0                    ;
    parameter real lim_snk_2 = 0.0                    ;

    // poles of the transconductance, the second one slew-limited inside
    parameter real fp2       = 30e6     from (0:inf)  ;
    parameter real fp3       = 1e9      from (0:inf)  ;
    parameter real sr_src    = 1e7      from (0:inf)  ; // V/s, drive rising towards sourcing
    parameter real sr_snk    = 1e7      from (0:inf)  ; // V/s, drive rising towards sinking
    parameter real tau_off   = 1e-9     from (0:inf)  ; // s, drive falling back from a large swing
    parameter real ksr_src   = 0.0      from [0:inf)  ; // rise of sr_src per unit of class AB boost

    // output
    parameter real ro        = 10e6     from (0:inf)  ;
    parameter real cout      = 3.9e-12  from [0:inf)  ;

    // input charge, the pair's gates against S, which rides on the lower input plus the drive
    parameter real cin       = 0.0      from [0:inf)  ; // F, gate to the rails
    parameter real cgs       = 0.0      from [0:inf)  ; // F, gate to S

    // supply
    parameter real iq        = 70e-6    from [0:inf)  ;
    parameter real kdd_src   = 2.0      from [0:inf)  ; // extra supply current per A sourced
    parameter real kdd_snk   = 0.5      from [0:inf)  ; // extra supply current per A sunk

    real level, vd, x, error, towards, rate_on, growing, tau2, tau_back;
    real level_m, gm_level, limit_src, limit_snk, u, boost, ilin, itrans;
    real lower, source_node, isrc, isnk, rscale;

    analog begin
        rscale = 1e3;

        // input noise, white and flicker, as a voltage on a 1 Ohm node
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(vn_white * vn_white, "white");
        I(noise_in) <+ flicker_noise(vn_white * vn_white * f_corner, 1.0, "flicker");

        // differential input
        level = V(inp, vss) - v_mid;
        vd = V(inp, inm) + vos + level * (vos_1 + level * (vos_2 + level * vos_3)) + V(noise_in);

        // class AB characteristic, each side its own knee, gm and limits moving with the level
        level_m   = V(inm, vss) - v_mid;
        gm_level  = gm * exp(level_m * (gm_1 + level_m * gm_2));
        limit_src = imax_src * exp(level_m * (lim_src_1 + level_m * lim_src_2));
        limit_snk = imax_snk * exp(level_m * (lim_snk_1 + level_m * lim_snk_2));
        x = V(drive);
        u = abs(x);
        if (x >= 0) begin
            boost  = 1.0 + pow(u / va_src, pw_src);
            ilin   = gm_level * u * boost;
            itrans = ilin / pow(1.0 + pow(ilin / limit_src, nl_src), 1.0 / nl_src);
        end else begin
            boost  = 1.0 + pow(u / va_snk, pw_snk);
            ilin   = gm_level * u * boost;
            itrans = -ilin / pow(1.0 + pow(ilin / limit_snk, nl_snk), 1.0 / nl_snk);
        end

        // Drive: the input behind the second pole, slew-limited while it grows and
        // quicker than the pole when it falls back from beyond the class AB knee.
        // The sourcing slew limit rises with the boost, as the gate of the shunt that turns on speeds up.
        tau2     = 1.0 / (`M_TWO_PI * fp2);
        error    = vd - x;
        towards  = 0.5 * (1.0 + tanh(error / 1e-3));
        rate_on  = (sr_snk + (sr_src - sr_snk) * towards) * (1.0 + ksr_src * towards * (boost - 1.0));
        growing  = 0.5 * (1.0 + tanh(error * x / 1e-5));
        tau_back = tau2 + (tau_off - tau2) * x * x / (x * x + va_src * va_snk);
        I(drive) <+ tau2 * ddt(V(drive));
        I(drive) <+ -tau2 * (growing * rate_on * tanh(error / (rate_on * tau2))
                             + (1.0 - growing) * error / tau_back);

        // Third pole, node voltage in units of mA
        I(pole_3) <+ V(pole_3) - rscale * itrans;
        I(pole_3) <+ ddt(V(pole_3)) / (`M_TWO_PI * fp3);

        // input charge
        lower       = 0.5 * (V(inp, vss) + V(inm, vss) - sqrt(V(inp, inm) * V(inp, inm) + 1e-6));
        source_node = lower + sqrt(x * x + 1e-6);
        I(inp, vss) <+ ddt(cin * V(inp, vss) + cgs * (V(inp, vss) - source_node));

        // output current, drawn from the rail that supplies it
        isrc = 0.5 * (V(pole_3) + sqrt(V(pole_3) * V(pole_3) + 1e-12)) / rscale;
        isnk = isrc - V(pole_3) / rscale;
        I(vdd, out) <+ isrc;
        I(out, vss) <+ isnk;

        // output resistance and capacitance
        I(out, vss) <+ (V(out, vss) - v_mid) / ro;
        I(out, vss) <+ ddt(cout * V(out, vss));

        // supply current
        I(vdd, vss) <+ iq + kdd_src * isrc + kdd_snk * isnk;
    end
endmodule
