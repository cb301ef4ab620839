// tapir_sar_tb: self-checking bench of the SAR logic (rtl/tapir_sar.sv), Icarus
// (iverilog -g2012), at the 200 kS/s clock (3.2 MHz).
//
// Around the logic sit a behavioural multiplexer, DAC and comparator with the
// channel's decision rule (architecture 3): the bottom plates hold the input of the
// enabled channel from the sampling instant, the fall of rst_top; the DAC's trial is
// VREF * dac / 1024 (ideal binary weights); the latch decides when cmp_clk rises,
//   cmp = 1 when VREF * dac / 1024 > vin + vos + vn (the trial is above the input),
// and holds its decision while cmp_clk is low. vos (static offset) and vn (noise,
// fixed seed, drawn once a decision) default to zero: +offset_uv=N and +noise_uv=N
// set them, in uV, and +tol_lsb=N the code error then allowed.
//
// Checks, each failure printed on its own line as "FAIL at T ns: ...":
//   - every result: data = floor(1024 * (vin + vos) / VREF), clipped to 0..1023, of the
//     input held at its sampling instant; chan = the channel enabled then; that channel
//     is the one expected (scan: 0 after reset, then the last + 1; hold: sel);
//   - en is one-hot while trk is high and all low otherwise;
//   - start-up: trk first rises WAIT + 3 rising edges after rst_n rises (counting an
//     edge at the release instant). The release is placed at ten phases of the clock:
//     k * T / 8 after a rising edge (k = 0..7) and 1 ps either side of the edge. A
//     release that meets the edge (phase 0) may also give WAIT + 4: the synchroniser's
//     one-clock uncertainty, a race in this zero-delay model and a release inside the
//     first flop's recovery or removal window in silicon. Every other phase must give
//     WAIT + 3 exactly. At that edge rst_top is high and one enable too (c0);
//   - reset: rst_n falls in mid-conversion, at ten places of the conversion (tracking,
//     deciding with cmp_clk high, the result clock); 1 ps later every output holds its
//     reset value (all zero). From the first fall of rst_n on, no output is X or Z
//     ($isunknown) at every clock edge, 1 ps after it, and 1 ps after every fall of
//     rst_n, and every output holds its reset value 1 ps after each clock edge while
//     rst_n is low. The bench starts with rst_n high and the logic unknown, so the
//     first fall also shows that reset clears an unknown state at once;
//   - the count of results in the scan and hold runs.
// Limits are counts: each wait is bounded in clocks, and a watchdog stops the bench
// after MAX_CLOCKS clocks with a failure. The last line is "failures = N"; it is
// printed only when the sequence has run to its end or the watchdog has counted its
// failure.
`timescale 1ns/1ps
module tapir_sar_tb;
    localparam real T          = 312.5;  // ns: 3.2 MHz, 16 clocks a sample at 200 kS/s
    localparam int  WAIT       = 32;     // the logic's default start-up wait
    localparam real VREF       = 0.9;    // V: VREFB
    localparam int  ROUNDS     = 8;      // conversions of each channel, scan and hold
    localparam int  MAX_CLOCKS = 8000;   // watchdog; the sequence takes about 3300
    localparam int  SEED       = 20261222;

    // --- the logic ---
    logic       clk = 1'b0, rst_n = 1'b1, cmp = 1'b0, hold = 1'b0;
    logic [2:0] sel = 3'd0;
    logic [7:0] en;
    logic       trk, rst_top, cmp_clk, valid;
    logic [9:0] dac, data;
    logic [2:0] chan;

    tapir_sar #(.WAIT(WAIT)) dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .hold(hold), .sel(sel),
        .en(en), .trk(trk), .rst_top(rst_top), .dac(dac), .cmp_clk(cmp_clk),
        .data(data), .chan(chan), .valid(valid)
    );

    // rising edges at T/2 + k T
    always #(T / 2) clk = ~clk;

    // --- bookkeeping ---
    int  failures = 0;
    int  clocks = 0;
    int  results = 0;
    bit  reset_seen = 1'b0;
    bit  finished = 1'b0;

    task automatic fail(input string msg);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, msg);
    endtask

    task automatic finish_bench();
        if (!finished) begin
            finished = 1'b1;
            $display("results = %0d", results);
            $display("failures = %0d", failures);
            $finish;
        end
    endtask

    always @(posedge clk) begin
        clocks++;
        if (clocks > MAX_CLOCKS) begin
            fail($sformatf("watchdog: %0d clocks and the sequence has not ended", MAX_CLOCKS));
            finish_bench();
        end
    end

    // --- behavioural multiplexer, DAC and comparator ---
    real vos = 0.0;          // V, static offset referred to the input
    int  noise_uv = 0;       // uV rms, fixed-seed noise a decision
    int  noise_seed = 11;
    int  tol_lsb = 0;        // allowed code error (0 unless noise is set)
    int  in_seed = SEED;
    real vin_ch [0:7];       // V, the eight inputs
    real v_held;             // V, the input held on the bottom plates
    int  held_ch;            // channel enabled at the sampling instant
    int  exp_ch;             // channel the next conversion must take
    bit  first_conv = 1'b1;  // the next conversion is the first after a reset
    bit  pending = 1'b0;     // a sampled input waits for its result
    int  conv_no = 0;        // conversions started since time 0
    bit  edge_inputs = 1'b0; // draw the edge cases below in place of random inputs

    // edge cases, one a channel: zero, below zero, VREF, above VREF, and 0.01 LSB
    // either side of the mid-scale, first and last transitions
    real edges [0:7];
    initial begin
        edges[0] = 0.0;
        edges[1] = -0.005;
        edges[2] = VREF;
        edges[3] = 1.02 * VREF;
        edges[4] = (512.0 - 0.01) * VREF / 1024.0;
        edges[5] = (512.0 + 0.01) * VREF / 1024.0;
        edges[6] = (1.0 - 0.01) * VREF / 1024.0;
        edges[7] = (1023.0 + 0.01) * VREF / 1024.0;
    end

    function automatic real urand01();
        return real'($unsigned($random(in_seed))) / 4294967296.0;
    endfunction

    function automatic int ideal_code(input real v);
        real x;
        x = $floor(1024.0 * v / VREF);
        if (x < 0.0) return 0;
        if (x > 1023.0) return 1023;
        return int'(x);
    endfunction

    function automatic bit one_hot(input logic [7:0] v);
        return (v != 8'd0) && ((v & (v - 8'd1)) == 8'd0);
    endfunction

    function automatic int index_of(input logic [7:0] v);
        for (int k = 0; k < 8; k++) if (v[k]) return k;
        return -1;
    endfunction

    // c0: a conversion starts; new inputs on every channel, and the channel it must take
    always @(posedge trk) if (rst_n === 1'b1) begin
        conv_no++;
        for (int k = 0; k < 8; k++)
            vin_ch[k] = edge_inputs ? edges[k] : (-0.02 + 1.04 * urand01()) * VREF;
        if (first_conv) exp_ch = hold ? int'(sel) : 0;
        else            exp_ch = hold ? int'(sel) : (exp_ch + 1) % 8;
        first_conv = 1'b0;
    end

    // the sampling instant: the bottom plates hold the enabled channel's input
    always @(negedge rst_top) if (rst_n === 1'b1) begin
        if (!one_hot(en)) begin
            fail($sformatf("en = %b at the sampling instant, not one-hot", en));
            pending = 1'b0;
        end else begin
            held_ch = index_of(en);
            v_held  = vin_ch[held_ch];
            pending = 1'b1;
            if (held_ch != exp_ch)
                fail($sformatf("sampled channel %0d, expected %0d (hold = %b, sel = %0d)",
                               held_ch, exp_ch, hold, sel));
        end
    end

    // the latch: decides as cmp_clk rises, holds while it is low
    always @(posedge cmp_clk) begin
        real vdac, vn;
        vdac = VREF * real'(dac) / 1024.0;
        vn = (noise_uv > 0) ? 1e-6 * real'($dist_normal(noise_seed, 0, noise_uv)) : 0.0;
        cmp <= #1 (vdac > v_held + vos + vn);
    end

    // each result against the ideal code of the held input, and its channel
    always @(posedge valid) if (rst_n === 1'b1) begin
        #0.001;
        results++;
        if (!pending) begin
            fail("a result with no sampling instant before it");
        end else begin
            int want, got;
            want = ideal_code(v_held + vos);
            got  = int'(data);
            if (got - want > tol_lsb || want - got > tol_lsb)
                fail($sformatf("channel %0d, vin %.6f V: data %0d, ideal %0d",
                               held_ch, v_held, got, want));
            if (int'(chan) != held_ch)
                fail($sformatf("chan = %0d for a result of channel %0d", chan, held_ch));
        end
        pending = 1'b0;
    end

    // --- unknowns and reset values ---
    // every output in one vector: Icarus 13 reads $isunknown of a concatenation as
    // true inside a condition, whatever its bits (doc/failures.md), so the checks take
    // a named vector
    wire [34:0] outs = {en, trk, rst_top, dac, cmp_clk, data, chan, valid};

    task automatic check_known(input string where);
        if ($isunknown(outs))
            fail($sformatf("unknown output %s: en %b trk %b rst_top %b dac %b cmp_clk %b data %b chan %b valid %b",
                           where, en, trk, rst_top, dac, cmp_clk, data, chan, valid));
    endtask

    task automatic check_reset_values(input string where);
        if (outs !== 35'd0)
            fail($sformatf("reset asserted, outputs not at reset %s: en %b trk %b rst_top %b dac %b cmp_clk %b data %b chan %b valid %b",
                           where, en, trk, rst_top, dac, cmp_clk, data, chan, valid));
    endtask

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        pending    = 1'b0;
        first_conv = 1'b1;
        #0.001;
        check_known("1 ps after rst_n fell");
        check_reset_values("1 ps after rst_n fell");
    end

    always @(clk) if (reset_seen) begin
        check_known("at a clock edge");
        #0.001;
        check_known("1 ps after a clock edge");
        if (rst_n === 1'b0) check_reset_values("at a clock edge");
    end

    // en one-hot while tracking, all low otherwise (read in the middle of each clock)
    always @(negedge clk) if (rst_n === 1'b1 && reset_seen) begin
        if (trk && !one_hot(en)) fail($sformatf("trk high with en = %b", en));
        if (!trk && en != 8'd0)  fail($sformatf("trk low with en = %b", en));
    end

    // --- sequence ---
    // the time in ps (a cast from real rounds to the nearest)
    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    // rising edges from the release (an edge at the release instant counts) up to
    // and including the one at which trk rises; 0 if trk does not rise in time
    task automatic edges_to_trk(input longint t_rel, output int n);
        int k;
        longint t_trk, e;
        k = 0;
        while (trk !== 1'b1 && k < WAIT + 10) begin
            @(posedge clk);
            #0.001;
            k++;
        end
        n = 0;
        if (trk !== 1'b1) return;
        // c0: the top plate is reset and one channel enabled on the same edge
        if (rst_top !== 1'b1 || !one_hot(en))
            fail($sformatf("first c0 after the release: rst_top = %b, en = %b", rst_top, en));
        t_trk = now_ps() - 1;
        // edges at 156250 + j * 312500 ps
        for (e = 156250; e <= t_trk; e += 312500)
            if (e >= t_rel) n++;
    endtask

    // wait for the given count of results, at most max_clocks clocks
    task automatic wait_results(input int count, input int max_clocks, input string what);
        int start, k;
        start = results;
        k = 0;
        while (results < start + count && k < max_clocks) begin
            @(posedge clk);
            #0.01;
            k++;
        end
        if (results < start + count)
            fail($sformatf("%s: %0d results in %0d clocks, %0d expected",
                           what, results - start, max_clocks, count));
    endtask

    real phases [0:9];
    initial begin
        int v, n, k;
        longint t_rel;
        real frac;
        if ($value$plusargs("offset_uv=%d", v)) vos = 1e-6 * real'(v);
        if ($value$plusargs("noise_uv=%d", v))  noise_uv = v;
        if ($value$plusargs("tol_lsb=%d", v))   tol_lsb = v;
        for (k = 0; k < 8; k++) phases[k] = real'(k) * T / 8.0;
        phases[8] = 0.001;                 // 1 ps after the rising edge
        phases[9] = T - 0.001;             // 1 ps before the next rising edge

        // the logic starts unknown with rst_n high; reset falls between edges
        #(2.3 * T);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);

        // start-up at ten phases of the clock, each ended by a reset in mid-conversion
        for (int i = 0; i < 10; i++) begin
            hold = i[0];
            sel  = 3'(i);
            repeat (2) @(posedge clk);
            if (phases[i] > 0.0) #(phases[i]);
            t_rel = now_ps();
            rst_n = 1'b1;
            edges_to_trk(t_rel, n);
            if (n == 0)
                fail($sformatf("release at phase %.3f ns: trk did not rise in %0d clocks",
                               phases[i], WAIT + 10));
            else if (!(n == WAIT + 3 || (n == WAIT + 4 && phases[i] == 0.0)))
                fail($sformatf("release at phase %.3f ns: trk rose %0d edges after it, %0d expected%s",
                               phases[i], n, WAIT + 3, phases[i] == 0.0 ? " or one more" : ""));
            // reset in mid-conversion: clock k of the conversion, first or second half
            k    = (7 * i) % 16;
            frac = i[0] ? 0.75 : 0.25;
            repeat (k) @(posedge clk);
            #(frac * T);
            rst_n = 1'b0;
            repeat (3) @(posedge clk);
        end

        // scan: ROUNDS conversions of each channel, the first round on the edge cases
        hold = 1'b0;
        sel  = 3'd0;
        @(posedge clk);
        #(T / 3.0);
        rst_n = 1'b1;
        edge_inputs = 1'b1;
        wait_results(8, WAIT + 8 + 8 * 16, "scan, edge cases");
        edge_inputs = 1'b0;
        wait_results(8 * (ROUNDS - 1), 8 * (ROUNDS - 1) * 16 + 4, "scan");

        // hold: ROUNDS conversions of each sel, switched in the result's clock
        for (int s = 0; s < 8; s++) begin
            @(negedge clk);
            while (valid !== 1'b1) @(negedge clk);
            hold = 1'b1;
            sel  = 3'(s);
            wait_results(ROUNDS, ROUNDS * 16 + 4, $sformatf("hold on %0d", s));
        end

        // back to scan: it goes on from the held channel
        @(negedge clk);
        while (valid !== 1'b1) @(negedge clk);
        hold = 1'b0;
        wait_results(8, 8 * 16 + 4, "scan after hold");

        finish_bench();
    end
endmodule
