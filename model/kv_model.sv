// Real-number model of the Kabvolt supply modulator, with the sequencer's own RTL.
`timescale 1ns/1ps

module kv_model #(
    parameter real STEP_NS = 0.02,   // fixed step of the analog equations
    parameter int  HIST = 2048       // samples of il and vsw kept for the kernels (a power of 2)
) (
    input  logic clk,
    input  logic en,
    input  real  env,
    input  real  rload,              // ohm; 1e9 for no load
    output real  vpa,
    output real  vsw,
    output real  il,                 // inductor current toward VPA, A
    output real  ia,                 // linear amplifier's output current, A
    output real  p_in,               // VDDA + VDDP supply power, W
    output logic ready
);

    // ---- PARAMETERS ----------------------------------------------------------------------------
    // Every value comes from the file named by +params=FILE, one "name value" pair a line. A name
    // the file lacks stops the run: the model has no defaults.
    string params_file;

    function automatic real param(input string name);
        integer fd, n;
        string key;
        real value;
        bit found;
        found = 0;
        param = 0.0;
        fd = $fopen(params_file, "r");
        if (fd == 0) $fatal(1, "kv_model: cannot open the parameter file '%s'", params_file);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f\n", key, value);
            if (n == 2 && key == name) begin
                param = value;
                found = 1;
            end
        end
        $fclose(fd);
        if (!found) $fatal(1, "kv_model: parameter '%s' is missing from %s", name, params_file);
    endfunction

    real vdd;
    real la_gain, la_offset, la_f3db;                     // ENV to VPA, closed loop
    real zout_r, zout_dt;                                 // Zout: R0, kernel bin
    real zout_k[0:63];                                    // Zout kernel on the switcher's current, H a bin
    int  zout_taps;
    real ft_dt;
    real ft_k[0:63];                                      // VSW edge feedthrough kernel, s a bin
    int  ft_taps;
    int  zout_steps, ft_steps;                            // model steps a kernel bin
    real zout_w[0:64], ft_w[0:64];                        // the kernels as weights on past samples
    real sense_n, sense_offset;
    real integ_rz, integ_ci, integ_cp, integ_lo, integ_hi, integ_pre0, integ_pre_gain;
    real ramp_bottom, ramp_slope, ramp_start;
    real cmp_fall, cmp_rise;
    real drv_lsoff, drv_hsoff, dead_rise, dead_fall, ron_hs, ron_ls, vdiode, e_drv;
    real ind_l, ind_rs, ind_rp;
    real iq_run, i_pd, t_lost, tck;

    initial begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "kv_model: no +params=FILE given");
        vdd        = param("vdd_v");
        la_gain    = param("la_gain");
        la_offset  = param("la_offset_v");
        la_f3db    = param("la_f3db_hz");
        zout_r     = param("zout_r_ohm");
        zout_dt    = param("zout_dt_ns");
        zout_taps  = int'(param("zout_taps"));
        ft_dt      = param("ft_dt_ns");
        ft_taps    = int'(param("ft_taps"));
        if (zout_taps < 1 || zout_taps > 64 || ft_taps < 0 || ft_taps > 64)
            $fatal(1, "kv_model: kernel lengths %0d and %0d out of range", zout_taps, ft_taps);
        for (int k = 0; k < zout_taps; k++) zout_k[k] = 1e-9 * param($sformatf("zout_k%0d_nh", k));
        for (int k = 0; k < ft_taps; k++)   ft_k[k]   = 1e-12 * param($sformatf("ft_k%0d_ps", k));
        zout_steps = int'(zout_dt / STEP_NS);
        ft_steps   = int'(ft_dt / STEP_NS);
        if (zout_steps < 1 || ft_steps < 1 || $abs(zout_steps * STEP_NS - zout_dt) > 1e-6
                || $abs(ft_steps * STEP_NS - ft_dt) > 1e-6)
            $fatal(1, "kv_model: a kernel bin is not a whole number of %.3f ns steps", STEP_NS);
        if ((zout_taps + 1) * zout_steps >= HIST || (ft_taps + 1) * ft_steps >= HIST)
            $fatal(1, "kv_model: a kernel reaches further back than the history");

        // A kernel on the slopes over past bins, sum_k k_k (x(t - k bin) - x(t - (k+1) bin)) / bin,
        // is the same sum on the samples, sum_k w_k x(t - k bin), with w_k = (k_k - k_(k-1)) / bin.
        for (int k = 0; k <= zout_taps; k++)
            zout_w[k] = ((k < zout_taps ? zout_k[k] : 0.0) - (k > 0 ? zout_k[k - 1] : 0.0)) / (zout_dt * 1e-9);
        for (int k = 0; k <= ft_taps; k++)
            ft_w[k] = ((k < ft_taps ? ft_k[k] : 0.0) - (k > 0 ? ft_k[k - 1] : 0.0)) / (ft_dt * 1e-9);
        sense_n        = param("sense_n");
        sense_offset   = param("sense_offset_a");
        integ_rz       = param("integ_rz_ohm");
        integ_ci       = param("integ_ci_f");
        integ_cp       = param("integ_cp_f");
        integ_lo       = param("integ_clamp_lo_v");
        integ_hi       = param("integ_clamp_hi_v");
        integ_pre0     = param("integ_pre_v0_v");
        integ_pre_gain = param("integ_pre_gain");
        ramp_bottom    = param("ramp_bottom_v");
        ramp_slope     = param("ramp_slope_v_per_ns");
        ramp_start     = param("ramp_start_ns");
        cmp_fall       = param("cmp_delay_fall_ns");
        cmp_rise       = param("cmp_delay_rise_ns");
        drv_lsoff      = param("drv_lsoff_ns");
        drv_hsoff      = param("drv_hsoff_ns");
        dead_rise      = param("drv_dead_rise_ns");
        dead_fall      = param("drv_dead_fall_ns");
        ron_hs         = param("drv_ron_hs_ohm");
        ron_ls         = param("drv_ron_ls_ohm");
        vdiode         = param("drv_diode_v");
        e_drv          = param("drv_energy_j");
        ind_l          = param("ind_l_h");
        ind_rs         = param("ind_rs_ohm");
        ind_rp         = param("ind_rp_ohm");
        iq_run         = param("iq_run_a");
        i_pd           = param("i_pd_a");
        t_lost         = param("t_lost_ns");
        tck            = param("tck_ns");
    end

    // ---- SEQUENCER ---------------------------------------------------------------------------------
    logic bias_en, la_en, int_pre, sw_en, ls_on, zc, lost;

    kv_seq u_seq (
        .clk(clk), .en(en), .zc(zc), .lost(lost),
        .bias_en(bias_en), .la_en(la_en), .int_pre(int_pre),
        .sw_en(sw_en), .ls_on(ls_on), .ready(ready)
    );

    // Clock-loss timer: retriggered by either CLK edge, it runs out t_lost later; off without bias
    realtime last_clk = 0.0, last_edge = 0.0;
    always @(posedge clk) last_clk = $realtime;
    always @(clk) last_edge = $realtime;

    // ---- RAMP, COMPARATOR AND DRIVERS -------------------------------------------------------------
    // The comparator's and the drivers' delays are kept in the time step as times since the last
    // change of their input. Transport delays on events, with unequal rise and fall delays, let a
    // late fall overtake an early rise after a short pulse and left PWM low for good (1.1 V run).
    // pwm rising: low side off after t_lsoff, high side on one dead time later; pwm falling: high
    // side off after t_hsoff, low side on one dead time later. A pulse shorter than the delay to
    // the next switch is dropped, as kv_drv's pulse filter does.
    real ramp, vc;
    logic cmp_out = 1'b0, pwm = 1'b0;
    logic hs_cmd = 1'b0, ls_cmd = 1'b1;
    realtime t_cmp = 0.0, t_pwm = 0.0;

    // Power-down drain: ls_on holds the low side on until the inductor current reaches zero, when
    // kv_drv's latch opens it; the latch is cleared when ls_on falls
    logic zc_latch = 1'b0;
    logic hs_on, ls_drain, ls_on_sw;
    assign hs_on    = sw_en & hs_cmd;
    assign ls_drain = ~sw_en & ls_on & ~zc_latch;
    assign ls_on_sw = (sw_en & ls_cmd) | ls_drain;

    // ---- ANALOG STATE -----------------------------------------------------------------------------
    real il_l;                       // current in the 4.7 uH itself
    real v_ref;                      // ENV through the amplifier's closed-loop bandwidth
    real v_ni;                       // C_I's top plate (between R_z and C_I)
    real isns;
    real il_hist [0:HIST-1];
    real vsw_hist[0:HIST-1];
    int  head = 0;

    // Index of the sample k bins of the given length back from now. While a step is computed the
    // newest stored il is the present one, and the newest stored vsw is one step old.
    function automatic int past_il(input int k, input int steps);
        return (head - k * steps) & (HIST - 1);
    endfunction

    function automatic int past_vsw(input int k, input int steps);
        return (head + 1 - k * steps) & (HIST - 1);
    endfunction

    initial begin
        il_l = 0.0; il = 0.0; ia = 0.0; vpa = 0.0; vsw = 0.0; vc = 0.0; v_ni = 0.0;
        v_ref = 0.0; isns = 0.0; ramp = 0.0; p_in = 0.0; zc = 1'b1; lost = 1'b0;
        for (int i = 0; i < HIST; i++) begin
            il_hist[i] = 0.0;
            vsw_hist[i] = 0.0;
        end
    end

    // ---- TIME STEP ------------------------------------------------------------------------------
    real dt, a_term, v_lr, target, i_supply;

    always begin
        #(STEP_NS);
        dt = STEP_NS * 1e-9;

        lost = bias_en && (($realtime - last_edge) > t_lost);

        // ramp: reset on each CLK rise, held at its bottom while sw_en is low
        if (!sw_en || ($realtime - last_clk) < ramp_start)
            ramp = ramp_bottom;
        else
            ramp = ramp_bottom + ramp_slope * ($realtime - last_clk - ramp_start);
        if (cmp_out != (sw_en && (ramp < vc))) begin
            cmp_out = !cmp_out;
            t_cmp = $realtime;
        end
        if (pwm != cmp_out && ($realtime - t_cmp) >= (cmp_out ? cmp_rise : cmp_fall)) begin
            pwm = cmp_out;
            t_pwm = $realtime;
        end
        if (pwm) begin
            if ($realtime - t_pwm >= drv_lsoff) ls_cmd = 1'b0;
            if ($realtime - t_pwm >= drv_lsoff + dead_rise) hs_cmd = 1'b1;
        end else begin
            if ($realtime - t_pwm >= drv_hsoff) hs_cmd = 1'b0;
            if ($realtime - t_pwm >= drv_hsoff + dead_fall) ls_cmd = 1'b1;
        end

        // switching node
        if (hs_on)
            vsw = vdd - ron_hs * il;
        else if (ls_on_sw)
            vsw = -ron_ls * il;
        else if (il_l > 0.0)
            vsw = -vdiode;
        else if (il_l < 0.0)
            vsw = vdd + vdiode;
        else
            vsw = vpa;

        // linear amplifier: v_ref less R0 ia and less a kernel on the slopes over the past bins of
        // the current the switcher forces through the amplifier (-il), with the edges' feedthrough
        // from VSW. The kernel acts on il, not on ia, so that it is never closed through the load:
        // fitted on a small signal, it could diverge there. vpa is solved with ia = vpa/rload - il.
        target = la_gain * env + la_offset;
        v_ref += (target - v_ref) * (1.0 - $exp(-2.0 * 3.141592653589793 * la_f3db * dt));
        if (la_en) begin
            a_term = v_ref + zout_w[0] * il;
            for (int k = 1; k <= zout_taps; k++)
                a_term += zout_w[k] * il_hist[past_il(k, zout_steps)];
            a_term += ft_w[0] * vsw;
            for (int k = 1; k <= ft_taps; k++)
                a_term += ft_w[k] * vsw_hist[past_vsw(k, ft_steps)];
            vpa = (a_term + zout_r * il) / (1.0 + zout_r / rload);
            ia = vpa / rload - il;
        end else begin
            vpa = il * rload;
            ia = 0.0;
        end

        // inductor: 4.7 uH with R_p across it, then R_s to VPA
        v_lr = (vsw - vpa - ind_rs * il_l) / (1.0 + ind_rs / ind_rp);
        if (!hs_on && !ls_on_sw && il_l != 0.0 && (il_l + v_lr / ind_l * dt) * il_l <= 0.0) begin
            // both switches open: the current stops at zero instead of reversing through a diode
            il_l = 0.0;
            v_lr = 0.0;
        end else begin
            il_l += v_lr / ind_l * dt;
        end
        il = il_l + v_lr / ind_rp;

        // zero-current latch of the drain and the zc flag (VSW at or above VSSP)
        if (!ls_on) zc_latch = 1'b0;
        else if (!sw_en && il_l <= 0.0) zc_latch = 1'b1;
        zc = (vsw >= 0.0);

        // sense and integrator: R_z in series with C_I, C_p across, clamps, precharge
        isns = la_en ? (ia / sense_n + sense_offset) : 0.0;
        if (!la_en) begin
            vc = 0.0;
            v_ni = 0.0;
        end else if (int_pre) begin
            vc = integ_pre0 + integ_pre_gain * env;
            v_ni = vc;
        end else begin
            v_ni += (vc - v_ni) / (integ_rz * integ_ci) * dt;
            vc += (isns - (vc - v_ni) / integ_rz) / integ_cp * dt;
            if (vc < integ_lo) vc = integ_lo;
            if (vc > integ_hi) vc = integ_hi;
        end

        // supply power: quiescent, the buffer's sourcing from VDDA, the high side, gate drive
        if (!bias_en && !la_en)
            p_in = vdd * i_pd;
        else begin
            i_supply = iq_run + (ia > 0.0 ? ia : 0.0);
            if (hs_on) i_supply += il;
            else if (!ls_on_sw && il_l < 0.0) i_supply += il;
            p_in = vdd * i_supply + (sw_en ? e_drv / (tck * 1e-9) : 0.0);
        end

        head = (head + 1) & (HIST - 1);
        il_hist[head] = il;
        vsw_hist[head] = vsw;
    end

endmodule
