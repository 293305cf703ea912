// Bench of autir_cal with a behavioural comparator (Icarus Verilog, -g2012).
//
// Comparator model: zero-level Z in trim LSB; the level seen in a window is
// Z - (code - 32) + 0.5 while CAL is high (half-LSB rounding cell on) and
// Z - (code - 32) after; the comparator latches at the CLK falling edge and holds
// cmp = (level + noise > 0) until the next one. Noise is Gaussian, fixed seeds.
// A window has the threshold when CAL was low in the cycle before it (the threshold
// plate takes its charge in the dump after the previous window's latch), and the
// half-LSB cell when CAL is high in it; the bench records both for every window.
// CLK is the pin clock (rising every 10 ns) gated by EN, as at the macro's pins.
// Windows are counted as the architecture's Timing sets them: E1 is the first gated
// CLK rising edge after EN; the bit-5 window is the cycle starting at E12, the 13
// search windows end at E25, CAL falls at E25, VALID rises at E27 with the decision
// of window E26, the first with the threshold.
//
// Cases (one failure counted per missed check):
//   reset        EN unknown at power-up, then low with CLK stopped at the pin gate: every
//                output known (no x or z) and at its reset value (trim 32, CAL high,
//                VALID and DOUT low) at once and 40 ns later; then a calibration with
//                the comparator's output unknown through the bias wait, and EN low again
//   unknown      every run: any output unknown (x or z) at a CLK edge after reset fails
//   schedule     every run: code 32 in the bit-5 window, CAL high in every search
//                window and low from E25, VALID at E27 (CAL's fall plus two edges),
//                DOUT low before VALID; at every edge with VALID high, DOUT is the
//                decision of a window with the threshold on and the half-LSB cell off
//   first_bit    design review H1: the window after CAL's fall (no threshold charge)
//                decides '1', as an empty window at the bare zero-level can, and every
//                later empty window '0': DOUT at VALID's rise and the 5 edges after
//                must read '0' (the VALID-rise decision is window E26's)
//   convergence  no noise, Z from -31.5 to +30.5 LSB: |residual| <= 0.5 LSB, code 0..63;
//                beyond the range the code stops at 0 or 63
//   noise        sigma 0.36 LSB (the receiver's largest sigma_n / LSB over the corners),
//                4000 runs of random Z: the residual's 99.9 % point, printed as
//                residual_999_lsb (it bounds the threshold from below); share within
//                0.5 LSB. A run beyond 1 LSB is the known noise tail, a listed miss that is
//                not in failures: printed as noise_tail_runs (of noise_tail_runs_of) before
//                the last line. A run that doesn't complete stays a failure.
//   coarse_error the bit-5 decision forced wrong (review case), and each coarse bit
//                forced wrong when its level is within 1.5 LSB: |residual| <= 0.5 LSB
//   en_glitch    EN low for 30 ns (and 2 ns) during and after calibration: VALID, CAL,
//                trim, DOUT reset at once, a fresh calibration, correct result
//   dout         after VALID, DOUT at edge n+1 equals the decision of window n
//   en_to_valid  EN phase swept over a CLK period, first gated edge kept or lost
//                (a metastable first flop): EN to VALID <= 300 ns less 0.7 ns output delay
`timescale 1ns/1ps

module tb_autir_cal;

    // ---- DUT and pins -------------------------------------------------------------
    logic       clk_pin = 1'b1;     // pin CLK: rises at every multiple of 10 ns
    logic       en;             // x at start: the first drop to 0 resets the logic
    logic       runt_block = 1'b0;  // models a first gated edge lost by the synchroniser
    logic       cmp = 1'b0;
    wire        clk = clk_pin & en & ~runt_block;
    wire  [5:0] trim;
    wire        cal, valid, dout;

    autir_cal dut (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .valid(valid), .dout(dout));

    always #5 clk_pin = ~clk_pin;
    always @(negedge clk_pin) runt_block = 1'b0;

    // ---- comparator model and window bookkeeping -------------------------------------
    real    z = 0.0;          // zero-level, LSB
    real    sigma = 0.0;      // noise, LSB rms
    integer seed = 1;
    integer force_w = -1;     // search window (0..3) whose decision is inverted
    real    force_lim = 0.0;  // ... only if |level| < force_lim
    bit     data_mode = 1'b0; // after VALID: random data decisions
    integer edge_n = 0;       // gated CLK rising edges since EN rose
    integer checks_on = 0;    // count schedule/DOUT checks only inside a run
    bit     dhist [0:511];    // decision of the window starting at E_n
    integer whist [0:511];    // code seen by that window
    bit     chist [0:511];    // CAL seen by that window
    bit     thist [0:511];    // the threshold on in that window (CAL low in the cycle before)
    bit     h1_mode = 1'b0;   // first_bit case: a CAL-low window without threshold decides 1
    bit     cmp_x_wait = 1'b0;// reset case: cmp unknown before the first search window

    integer fail_sched = 0, fail_conv = 0, fail_noise = 0, fail_coarse = 0;
    integer fail_reset = 0, fail_unknown = 0, fail_first = 0;
    integer noise_tail = 0, noise_runs = 0;   // the noise case's runs beyond 1 LSB, and all
    // the noise case: runs, and sigma_n / LSB (see the case); its residuals and 99.9 % point
    localparam int  NOISE_RUNS = 4000;
    localparam real NOISE_SIGMA = 0.36;
    real    noise_res [0:NOISE_RUNS-1];
    real    res999 = 0.0;
    integer fail_glitch = 0, fail_dout = 0, fail_time = 0;
    integer n_dout_checks = 0;

    function automatic real gauss();
        gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    always @(posedge clk) begin
        edge_n = edge_n + 1;
        #0.1;
        if (checks_on) begin
            if (((^{trim, cal, valid, dout}) === 1'bx)) begin
                fail_unknown = fail_unknown + 1;
                $display("  unknown: edge %0d trim %b cal %b valid %b dout %b",
                         edge_n, trim, cal, valid, dout);
            end
            if (valid === 1'b1 && edge_n >= 3 && edge_n <= 511
                    && (chist[edge_n - 1] !== 1'b0 || thist[edge_n - 1] !== 1'b1)) begin
                fail_sched = fail_sched + 1;
                $display("  schedule: VALID high at edge %0d, but window %0d had CAL %b, threshold %b",
                         edge_n, edge_n - 1, chist[edge_n - 1], thist[edge_n - 1]);
            end
            if (!valid && dout) begin
                fail_sched = fail_sched + 1;
                $display("  schedule: DOUT high before VALID at edge %0d", edge_n);
            end
            if (valid && edge_n >= 2 && edge_n <= 511) begin
                n_dout_checks = n_dout_checks + 1;
                if (dout !== dhist[edge_n - 1]) begin
                    fail_dout = fail_dout + 1;
                    $display("  dout: edge %0d dout=%b, window %0d decided %b",
                             edge_n, dout, edge_n - 1, dhist[edge_n - 1]);
                end
            end
        end
    end

    always @(negedge clk) begin : comparator
        integer w;
        real level;
        bit d, thon;
        w = edge_n;
        level = z - ($itor(trim) - 32.0) + (cal ? 0.5 : 0.0);
        d = (level + sigma * gauss()) > 0.0;
        if (w - 12 == force_w && (level < force_lim && level > -force_lim))
            d = ~d;
        thon = (w >= 1 && w <= 511) ? (chist[w - 1] === 1'b0) : 1'b0;
        // after CAL's fall: the window without the threshold reads '1' (first_bit), and
        // the windows with it random data (dout) or empty, '0' (first_bit)
        if (h1_mode && !cal)
            d = !thon;
        if (data_mode && !cal && thon)
            d = $random(seed) & 1;
        if (w >= 0 && w <= 511) begin
            dhist[w] = d;
            whist[w] = trim;
            chist[w] = cal;
            thist[w] = thon;
        end
        #0.3 cmp = (cmp_x_wait && w < 12) ? 1'bx : d;  // the held decision settles after the latch
    end

    // ---- one calibration ----------------------------------------------------------------
    real    t_en, t_valid;
    logic   v_dout_rise;      // DOUT just after VALID's rising edge
    integer code;

    // Drop EN (if high), wait, and raise it at phase ph (ns after a pin CLK rise).
    task automatic enable(input real ph, input bit lose_first);
        en = 1'b0;
        #23;
        @(posedge clk_pin);
        #(ph);
        edge_n = 0;
        runt_block = lose_first && clk_pin;
        en = 1'b1;
        t_en = $realtime;
    endtask

    // Wait for VALID (at most 500 ns), then three more cycles; check the schedule.
    task automatic await_valid(output bit ok);
        integer k, v_edge, k_cal;
        bit timed_out;
        timed_out = 1'b0;
        fork : wait_valid
            begin @(posedge valid); disable wait_valid; end
            begin #500; timed_out = 1'b1; disable wait_valid; end
        join
        t_valid = $realtime - t_en;
        v_edge = edge_n;
        ok = !timed_out;
        #0.1 v_dout_rise = dout;                      // DOUT as VALID rises
        if (timed_out) begin
            fail_sched = fail_sched + 1;
            $display("  schedule: no VALID within 500 ns (z %0.3f LSB)", z);
        end else begin
            repeat (3) @(posedge clk);
            #0.2;
            if (v_edge != 27) begin
                fail_sched = fail_sched + 1;
                $display("  schedule: VALID at edge %0d, not 27", v_edge);
            end
            // CAL's fall: the first window with CAL low; VALID two edges later, with the
            // decision of the window after it, the first with the threshold
            k_cal = -1;
            for (k = 1; k <= 30 && k_cal < 0; k = k + 1)
                if (chist[k] === 1'b0) k_cal = k;
            if (k_cal != 25 || v_edge != k_cal + 2) begin
                fail_sched = fail_sched + 1;
                $display("  schedule: CAL low from window %0d, VALID at edge %0d (want 25, 27)",
                         k_cal, v_edge);
            end
            if (whist[12] != 32) begin
                fail_sched = fail_sched + 1;
                $display("  schedule: bit-5 window saw code %0d", whist[12]);
            end
            for (k = 1; k <= 24; k = k + 1)
                if (chist[k] !== 1'b1) begin
                    fail_sched = fail_sched + 1;
                    $display("  schedule: CAL low in window %0d", k);
                end
            if (chist[25] !== 1'b0 || chist[26] !== 1'b0 || thist[26] !== 1'b1
                    || cal !== 1'b0 || valid !== 1'b1) begin
                fail_sched = fail_sched + 1;
                $display("  schedule: CAL/VALID wrong after the search");
            end
        end
        code = trim;
    endtask

    task automatic calibrate(input real zz, input real sg, input real ph, input bit lose_first,
                             output real res, output bit ok);
        z = zz;
        sigma = sg;
        checks_on = 1;
        enable(ph, lose_first);
        await_valid(ok);
        res = z - ($itor(code) - 32.0);
        checks_on = 0;
    endtask

    // ---- cases ----------------------------------------------------------------------
    integer i, j, k, n, n_in_half, n_time;
    real    zz, res, ph, worst_res, worst_t;
    bit     ok;

    // the outputs known and at their reset values; a failure of the reset case if not
    task automatic check_reset(input string when);
        if (((^{trim, cal, valid, dout}) === 1'bx) || trim !== 6'd32 || cal !== 1'b1
                || valid !== 1'b0 || dout !== 1'b0) begin
            fail_reset = fail_reset + 1;
            $display("  reset: %s: trim %b cal %b valid %b dout %b", when, trim, cal, valid, dout);
        end
    endtask

    initial begin
        seed = 1;

        // reset: EN unknown at power-up (every flop unknown), then low
        #1.3;
        en = 1'b0;
        #0.01;
        check_reset("EN low after power-up");
        #40;                                           // CLK toggling at the pin, stopped by EN
        check_reset("40 ns later, EN still low");
        cmp_x_wait = 1'b1;
        calibrate(2.7, 0.0, 3.1, 0, res, ok);          // every edge checked for unknowns
        cmp_x_wait = 1'b0;
        if (!ok || res > 0.5 + 1e-9 || res < -0.5 - 1e-9) begin
            fail_reset = fail_reset + 1;
            $display("  reset: calibration after power-up: code %0d residual %0.3f", code, res);
        end
        repeat (5) @(posedge clk);
        #2.2;
        en = 1'b0;
        #0.01;
        check_reset("EN low after VALID");
        $display("case reset: EN unknown then low, outputs checked at once and 40 ns later, a calibration with cmp unknown in the bias wait, EN low after VALID, %0d failed",
                 fail_reset);

        // convergence over the code range, no noise
        n = 0; worst_res = 0.0;
        for (i = 0; i <= 1240; i = i + 1) begin
            zz = (-630.0 + i) / 20.0;                  // -31.5 .. +30.5 LSB, 0.05 LSB steps
            ph = (i * 0.37) - 10.0 * $floor(i * 0.037);
            calibrate(zz, 0.0, ph, i % 2, res, ok);
            n = n + 1;
            if (res < 0) res = -res;
            if (res > worst_res) worst_res = res;
            if (!ok || res > 0.5 + 1e-9 || code < 0 || code > 63) begin
                fail_conv = fail_conv + 1;
                $display("  convergence: z %0.3f code %0d |residual| %0.3f", zz, code, res);
            end
        end
        begin : saturation
            real zs [0:5];
            integer want [0:5];
            zs = '{-40.0, -35.0, -33.0, 32.0, 35.0, 40.0};
            want = '{0, 0, 0, 63, 63, 63};
            for (i = 0; i < 6; i = i + 1) begin
                calibrate(zs[i], 0.0, 3.3, 0, res, ok);
                n = n + 1;
                if (!ok || code != want[i]) begin
                    fail_conv = fail_conv + 1;
                    $display("  convergence: z %0.1f beyond range, code %0d, want %0d",
                             zs[i], code, want[i]);
                end
            end
        end
        $display("case convergence: %0d runs (z -31.5..+30.5 LSB by 0.05, 6 beyond), max |residual| %0.3f LSB, %0d failed",
                 n, worst_res, fail_conv);

        // noisy decisions at the receiver's largest sigma_n / LSB over the four corners:
        // sigma_n 0.449 fC (bbnoise, slow_hot) over one LSB of 1.266 fC (int_weight, slow_hot),
        // 0.355, rounded up to 0.36 (runs of 2026-12-21). The residual's 99.9 % point bounds
        // the threshold from below (architecture, window budget; design review G5).
        seed = 7;
        n = 0; n_in_half = 0; worst_res = 0.0;
        for (i = 0; i < NOISE_RUNS; i = i + 1) begin
            zz = -31.0 + 61.0 * ($random(seed) & 32'hffff) / 65535.0;
            calibrate(zz, NOISE_SIGMA, 1.1 + (i % 9), i % 2, res, ok);
            n = n + 1;
            if (res < 0) res = -res;
            noise_res[i] = res;
            if (res > worst_res) worst_res = res;
            if (res <= 0.5) n_in_half = n_in_half + 1;
            if (!ok || res > 1.0) begin
                if (!ok) fail_noise = fail_noise + 1;
                else     noise_tail = noise_tail + 1;
            end
        end
        noise_runs = n;
        // the 99.9 % point of |residual|: the smallest value that at most 0.1 % of the runs
        // exceed (with 4000 runs, the fifth largest)
        res999 = 1.0e9;
        for (i = 0; i < NOISE_RUNS; i = i + 1) begin
            k = 0;
            for (j = 0; j < NOISE_RUNS; j = j + 1)
                if (noise_res[j] > noise_res[i]) k = k + 1;
            if (k <= NOISE_RUNS / 1000 && noise_res[i] < res999) res999 = noise_res[i];
        end
        $display("case noise: %0d runs, sigma %0.2f LSB, max |residual| %0.3f LSB, 99.9 %% point %0.3f LSB, within 0.5 LSB in %0d (%0.1f%%), beyond 1 LSB in %0d (listed miss, not in failures), %0d failed",
                 n, NOISE_SIGMA, worst_res, res999, n_in_half, 100.0 * n_in_half / n, noise_tail, fail_noise);

        // a wrong coarse decision, recovered by the redundancy step
        n = 0; worst_res = 0.0;
        force_w = 0; force_lim = 1.0e9;               // bit 5 always wrong
        for (i = 0; i <= 39; i = i + 1) begin
            zz = -2.45 + 0.1 * i;                      // final code 30..33
            calibrate(zz, 0.0, 4.2, 0, res, ok);
            n = n + 1;
            if (res < 0) res = -res;
            if (res > worst_res) worst_res = res;
            if (!ok || res > 0.5 + 1e-9) begin
                fail_coarse = fail_coarse + 1;
                $display("  coarse_error: bit 5 forced wrong, z %0.3f code %0d |residual| %0.3f", zz, code, res);
            end
        end
        force_lim = 1.5;                               // bits 5..2, each when |level| < 1.5 LSB
        for (force_w = 0; force_w <= 3; force_w = force_w + 1)
            for (i = 0; i <= 620; i = i + 1) begin
                zz = (-630.0 + 2 * i) / 20.0;
                calibrate(zz, 0.0, 6.6, 1, res, ok);
                n = n + 1;
                if (res < 0) res = -res;
                if (res > worst_res) worst_res = res;
                if (!ok || res > 0.5 + 1e-9) begin
                    fail_coarse = fail_coarse + 1;
                    $display("  coarse_error: window %0d forced wrong, z %0.3f code %0d |residual| %0.3f",
                             force_w, zz, code, res);
                end
            end
        force_w = -1;
        $display("case coarse_error: %0d runs (bit 5 wrong for z -2.45..+1.45; bits 5..2 wrong within 1.5 LSB), max |residual| %0.3f LSB, %0d failed",
                 n, worst_res, fail_coarse);

        // EN glitches: during the search, during the bias wait, after VALID
        n = 0;
        begin : glitches
            real at [0:3], len [0:3];
            at  = '{153.3, 61.7, 290.0, 201.1};
            len = '{30.0, 30.0, 30.0, 2.0};
            for (i = 0; i < 4; i = i + 1) begin
                z = 7.3 - 3.1 * i; sigma = 0.0;
                checks_on = 1;
                enable(2.5 + i, 0);
                #(at[i]);
                en = 1'b0;
                #0.01;
                if (valid !== 1'b0 || cal !== 1'b1 || trim !== 6'd32 || dout !== 1'b0) begin
                    fail_glitch = fail_glitch + 1;
                    $display("  en_glitch: after EN fell at %0.1f ns: valid %b cal %b trim %0d dout %b",
                             at[i], valid, cal, trim, dout);
                end
                #(len[i] - 0.01);
                z = -4.6 + 2.2 * i;                    // a new zero-level: the result must follow it
                edge_n = 0;
                en = 1'b1;
                t_en = $realtime;
                await_valid(ok);
                res = z - ($itor(code) - 32.0);
                checks_on = 0;
                n = n + 1;
                if (res < 0) res = -res;
                if (!ok || res > 0.5 + 1e-9 || t_valid > 300.0 - 0.7 || t_valid < 240.0) begin
                    fail_glitch = fail_glitch + 1;
                    $display("  en_glitch: EN low %0.0f ns at %0.1f ns: code %0d |residual| %0.3f, EN to VALID %0.2f ns",
                             len[i], at[i], code, res, t_valid);
                end
            end
        end
        $display("case en_glitch: %0d runs (EN low 30 ns at 153.3, 61.7 and 290 ns after EN, 2 ns at 201.1 ns), %0d failed",
                 n, fail_glitch);

        // DOUT latency after VALID on random decisions
        data_mode = 1'b1;
        seed = 11;
        n_dout_checks = 0;
        for (i = 0; i < 8; i = i + 1) begin
            calibrate(-3.3 + i, 0.0, 0.5 + i, i % 2, res, ok);
            checks_on = 1;
            repeat (60) @(posedge clk);
            #1;
            checks_on = 0;
        end
        data_mode = 1'b0;
        $display("case dout: %0d edges checked after VALID (8 runs, 60 random windows each), %0d failed",
                 n_dout_checks, fail_dout);

        // design review H1: the window right after CAL's fall has no threshold charge and
        // decides '1' here; the windows after it are empty and decide '0'
        h1_mode = 1'b1;
        n = 0;
        for (i = 0; i < 16; i = i + 1) begin
            calibrate(-6.2 + 0.83 * i, 0.0, 0.6 * i, i % 2, res, ok);
            n = n + 1;
            // calibrate returned 3 edges after VALID's: look back at the VALID-rise edge
            if (!ok || dhist[25] !== 1'b1 || v_dout_rise !== 1'b0) begin
                fail_first = fail_first + 1;
                $display("  first_bit: run %0d: DOUT at VALID's rise %b (window 25 decided %b)",
                         i, v_dout_rise, dhist[25]);
            end
            checks_on = 1;
            for (k = 1; k <= 5; k = k + 1) begin
                @(posedge clk);
                #0.2;
                if (dout !== 1'b0) begin
                    fail_first = fail_first + 1;
                    $display("  first_bit: run %0d: DOUT %b at edge %0d, an empty window", i, dout, edge_n);
                end
            end
            checks_on = 0;
        end
        h1_mode = 1'b0;
        $display("case first_bit: %0d runs (window E25 without threshold decides 1, later windows 0), %0d failed",
                 n, fail_first);

        // EN to VALID over the CLK phase at EN
        n_time = 0; worst_t = 0.0;
        for (i = 0; i < 80; i = i + 1) begin
            ph = 0.125 * (i % 80);
            calibrate(1.7, 0.0, ph, 0, res, ok);
            if (t_valid > worst_t) worst_t = t_valid;
            n_time = n_time + 1;
            if (!ok || t_valid > 300.0 - 0.7) begin
                fail_time = fail_time + 1;
                $display("  en_to_valid: phase %0.3f ns: %0.2f ns", ph, t_valid);
            end
            calibrate(1.7, 0.0, ph, 1, res, ok);
            if (t_valid > worst_t) worst_t = t_valid;
            n_time = n_time + 1;
            if (!ok || t_valid > 300.0 - 0.7) begin
                fail_time = fail_time + 1;
                $display("  en_to_valid: phase %0.3f ns, first edge lost: %0.2f ns", ph, t_valid);
            end
        end
        $display("case en_to_valid: %0d runs (EN phase 0..9.875 ns by 0.125, first gated edge kept and lost), worst EN to VALID %0.2f ns (+0.7 ns output delay budget), %0d failed",
                 n_time, worst_t, fail_time);

        $display("case schedule: checked in every run above, %0d failed", fail_sched);
        // the review case of a noisy coarse decision as a figure of its own (row coarse_recovery)
        $display("coarse_error_failures = %0d", fail_coarse);
        $display("noise_tail_runs = %0d", noise_tail);
        $display("noise_tail_runs_of = %0d", noise_runs);
        $display("residual_999_lsb = %0.4f", res999);
        $display("case unknown: any output x or z at a CLK edge, checked in every run above, %0d failed",
                 fail_unknown);
        $display("failures = %0d",
                 fail_reset + fail_unknown + fail_sched + fail_conv + fail_noise + fail_coarse
                 + fail_glitch + fail_dout + fail_first + fail_time);
        $finish(0);
    end

endmodule
