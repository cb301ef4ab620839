// tapir_sar_tb: self-checking bench of the SAR logic (rtl/tapir_sar.sv), Icarus
// (iverilog -g2012), at the 200 kS/s clock (3.2 MHz). Its parameter NCH is the logic's:
// 8 (default) or 16 (iverilog -P tapir_sar_tb.NCH=16); benches/sar_logic.sh runs both.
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
//     is the one expected (scan: 0 after reset, then the last + 1 modulo NCH; hold: sel).
//     NCH = 8 takes hold and sel at c0, NCH = 16 at the falling clock edge inside c5 of
//     the conversion before (the first conversion: at c0 in both);
//   - NCH = 8: en is one-hot while trk is high and all low otherwise;
//   - NCH = 16 (en = {msel, men}, design review R25): men is high while trk is high and
//     low otherwise (low from c5 to c0); msel never changes while men is high; each
//     change of msel after the first conversion comes half a clock after men fell (the
//     falling edge inside c5); men rises only on an address settled for at least one
//     clock;
//   - the scan's first NCH results visit every channel; with hold = 1 each sel is
//     converted ROUNDS times (ROUNDS - 1 for NCH = 16, whose first conversion after the
//     switch was addressed before it); a run with hold = 1 and sel moving a quarter clock
//     after every rising edge converts the sel of the instant the variant takes it;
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
module tapir_sar_tb #(
    parameter int NCH = 8                // the logic's channels: 8 or 16
);
    localparam real T          = 312.5;  // ns: 3.2 MHz, 16 clocks a sample at 200 kS/s
    localparam int  WAIT       = 32;     // the logic's default start-up wait
    localparam real VREF       = 0.9;    // V: VREFB
    localparam int  ROUNDS     = 8;      // conversions of each channel, scan and hold
    localparam int  WANDER     = 24;     // conversions with sel moving every clock
    // watchdog; the sequence takes about 3100 clocks with 8 channels, 5300 with 16
    localparam int  MAX_CLOCKS = 1000 * NCH;
    localparam int  SEED       = 20261222;
    localparam int  SW         = (NCH == 16) ? 4 : 3;   // channel number's width
    localparam int  EW         = (NCH == 16) ? 5 : 8;   // multiplexer lines
    localparam int  OW         = EW + SW + 24;          // every output

    // --- the logic ---
    logic          clk = 1'b0, rst_n = 1'b1, cmp = 1'b0, hold = 1'b0;
    logic [SW-1:0] sel = '0;
    logic [EW-1:0] en;
    logic          trk, rst_top, cmp_clk, valid;
    logic [9:0]    dac, data;
    logic [SW-1:0] chan;

    tapir_sar #(.WAIT(WAIT), .NCH(NCH)) dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .hold(hold), .sel(sel),
        .en(en), .trk(trk), .rst_top(rst_top), .dac(dac), .cmp_clk(cmp_clk),
        .data(data), .chan(chan), .valid(valid)
    );
    // NCH = 16: en = {msel, men}
    wire [3:0] msel = (NCH == 16) ? 4'(en >> 1) : 4'd0;
    wire       men  = (NCH == 16) ? en[0] : 1'b0;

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
        $display("FAIL at %0.3f ns (NCH = %0d): %s", $realtime, NCH, msg);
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
    real vin_ch [0:NCH-1];   // V, the inputs
    real v_held;             // V, the input held on the bottom plates
    int  held_ch;            // channel enabled at the sampling instant
    int  exp_ch;             // channel the next conversion must take
    int  next_ch;            // NCH = 16: the channel addressed at c5 for the next one
    bit  first_conv = 1'b1;  // the next conversion is the first after a reset
    bit  pending = 1'b0;     // a sampled input waits for its result
    int  conv_no = 0;        // conversions started since time 0
    int  per_chan [0:NCH-1]; // results of each channel since clear_counts
    bit  edge_inputs = 1'b0; // draw the edge cases below in place of random inputs

    // edge cases, one a channel: zero, below zero, VREF, above VREF, and 0.01 LSB
    // either side of the mid-scale, first and last transitions; with 16 channels also
    // either side of the quarter and three-quarter transitions, of the second and the
    // last but one, and half an LSB
    real edges [0:15];
    initial begin
        edges[0]  = 0.0;
        edges[1]  = -0.005;
        edges[2]  = VREF;
        edges[3]  = 1.02 * VREF;
        edges[4]  = (512.0 - 0.01) * VREF / 1024.0;
        edges[5]  = (512.0 + 0.01) * VREF / 1024.0;
        edges[6]  = (1.0 - 0.01) * VREF / 1024.0;
        edges[7]  = (1023.0 + 0.01) * VREF / 1024.0;
        edges[8]  = (256.0 - 0.01) * VREF / 1024.0;
        edges[9]  = (256.0 + 0.01) * VREF / 1024.0;
        edges[10] = (768.0 - 0.01) * VREF / 1024.0;
        edges[11] = (768.0 + 0.01) * VREF / 1024.0;
        edges[12] = (2.0 - 0.01) * VREF / 1024.0;
        edges[13] = (1022.0 + 0.01) * VREF / 1024.0;
        edges[14] = 0.5 * VREF / 1024.0;
        edges[15] = 1023.5 * VREF / 1024.0;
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

    function automatic bit one_hot(input logic [EW-1:0] v);
        return (v != '0) && ((v & (v - 1'b1)) == '0);
    endfunction

    function automatic int index_of(input logic [EW-1:0] v);
        for (int k = 0; k < EW; k++) if (v[k]) return k;
        return -1;
    endfunction

    // one channel on (one-hot enables, or men), and which
    function automatic bit gate_open();
        return (NCH == 16) ? (men === 1'b1) : one_hot(en);
    endfunction

    function automatic int gate_chan();
        return (NCH == 16) ? int'(msel) : index_of(en);
    endfunction

    // c0: a conversion starts; new inputs on every channel, and the channel it must take
    always @(posedge trk) if (rst_n === 1'b1) begin
        conv_no++;
        for (int k = 0; k < NCH; k++)
            vin_ch[k] = edge_inputs ? edges[k] : (-0.02 + 1.04 * urand01()) * VREF;
        if (first_conv)     exp_ch = hold ? int'(sel) : 0;
        else if (NCH == 16) exp_ch = next_ch;
        else                exp_ch = hold ? int'(sel) : (exp_ch + 1) % NCH;
        first_conv = 1'b0;
    end

    // NCH = 16: the next conversion's channel is chosen at the falling edge inside c5
    always @(negedge trk) if (NCH == 16 && rst_n === 1'b1) begin
        @(negedge clk);
        next_ch = hold ? int'(sel) : (exp_ch + 1) % NCH;
    end

    // the sampling instant: the bottom plates hold the enabled channel's input
    always @(negedge rst_top) if (rst_n === 1'b1) begin
        if (!gate_open()) begin
            fail($sformatf("en = %b at the sampling instant: no channel, or not one", en));
            pending = 1'b0;
        end else begin
            held_ch = gate_chan();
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
            per_chan[held_ch]++;
        end
        pending = 1'b0;
    end

    // --- unknowns and reset values ---
    // every output in one vector: Icarus 13 reads $isunknown of a concatenation as
    // true inside a condition, whatever its bits (doc/failures.md), so the checks take
    // a named vector
    wire [OW-1:0] outs = {en, trk, rst_top, dac, cmp_clk, data, chan, valid};

    task automatic check_known(input string where);
        if ($isunknown(outs))
            fail($sformatf("unknown output %s: en %b trk %b rst_top %b dac %b cmp_clk %b data %b chan %b valid %b",
                           where, en, trk, rst_top, dac, cmp_clk, data, chan, valid));
    endtask

    task automatic check_reset_values(input string where);
        if (outs !== '0)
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

    // en one-hot while tracking, all low otherwise; NCH = 16: men high while tracking,
    // low otherwise (read in the middle of each clock)
    always @(negedge clk) if (rst_n === 1'b1 && reset_seen) begin
        if (NCH == 16) begin
            if (trk && men !== 1'b1)  fail($sformatf("trk high with men = %b", men));
            if (!trk && men !== 1'b0) fail($sformatf("trk low with men = %b", men));
        end else begin
            if (trk && !one_hot(en)) fail($sformatf("trk high with en = %b", en));
            if (!trk && en != '0)    fail($sformatf("trk low with en = %b", en));
        end
    end

    // --- NCH = 16: the address and its enable (design review R25) ---
    realtime t_msel = 0.0;      // the last change of msel
    realtime t_men_fall = -1.0; // the last fall of men since rst_n rose (-1: none yet)
    always @(posedge rst_n) t_men_fall = -1.0;
    always @(negedge men) if (NCH == 16 && rst_n === 1'b1) t_men_fall = $realtime;
    always @(msel) if (NCH == 16 && reset_seen) begin
        if (rst_n === 1'b1) begin
            if (men !== 1'b0)
                fail($sformatf("msel moved to %0d with men = %b", msel, men));
            if (t_men_fall >= 0.0 && ($realtime - t_men_fall < T / 2.0 - 0.001 ||
                                      $realtime - t_men_fall > T / 2.0 + 0.001))
                fail($sformatf("msel moved %.3f ns after men fell, half a clock expected",
                               $realtime - t_men_fall));
        end
        t_msel = $realtime;
    end
    always @(posedge men) if (NCH == 16 && rst_n === 1'b1) begin
        if ($realtime - t_msel < T)
            fail($sformatf("men rose %.3f ns after msel moved, at least a clock expected",
                           $realtime - t_msel));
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
        if (rst_top !== 1'b1 || !gate_open())
            fail($sformatf("first c0 after the release: rst_top = %b, en = %b", rst_top, en));
        t_trk = now_ps() - 1;
        // edges at 156250 + j * 312500 ps
        for (e = 156250; e <= t_trk; e += 312500)
            if (e >= t_rel) n++;
    endtask

    task automatic clear_counts();
        for (int c = 0; c < NCH; c++) per_chan[c] = 0;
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
            sel  = SW'(i);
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

        // scan: ROUNDS conversions of each channel, the first round on the edge cases;
        // the first round visits every channel
        hold = 1'b0;
        sel  = '0;
        @(posedge clk);
        #(T / 3.0);
        clear_counts();
        rst_n = 1'b1;
        edge_inputs = 1'b1;
        wait_results(NCH, WAIT + 8 + NCH * 16, "scan, edge cases");
        edge_inputs = 1'b0;
        for (int c = 0; c < NCH; c++)
            if (per_chan[c] != 1)
                fail($sformatf("the scan's first %0d results hold %0d of channel %0d, 1 expected",
                               NCH, per_chan[c], c));
        wait_results(NCH * (ROUNDS - 1), NCH * (ROUNDS - 1) * 16 + 4, "scan");

        // hold: ROUNDS conversions of each sel, switched in the result's clock; with 16
        // channels the first of them was addressed before the switch
        for (int s = 0; s < NCH; s++) begin
            @(negedge clk);
            while (valid !== 1'b1) @(negedge clk);
            hold = 1'b1;
            sel  = SW'(s);
            clear_counts();
            wait_results(ROUNDS, ROUNDS * 16 + 4, $sformatf("hold on %0d", s));
            if (per_chan[s] < ROUNDS - (NCH == 16 ? 1 : 0))
                fail($sformatf("hold on %0d: %0d of %0d results of that channel",
                               s, per_chan[s], ROUNDS));
        end

        // hold with sel moving a quarter clock after every rising edge: each conversion
        // takes the sel of the instant that the variant reads it (the model above)
        fork : wander
            forever begin
                @(posedge clk);
                #(T / 4.0);
                sel = SW'($unsigned($random(in_seed)));
            end
            wait_results(WANDER, WANDER * 16 + 4, "hold with sel moving");
        join_any
        disable wander;

        // back to scan: it goes on from the held channel
        @(negedge clk);
        while (valid !== 1'b1) @(negedge clk);
        hold = 1'b0;
        wait_results(NCH, NCH * 16 + 4, "scan after hold");

        finish_bench();
    end
endmodule
