// tapir_sar: successive-approximation control of the tapir-monitor channel.
//
// One conversion takes 16 clocks (fclk = 16 x fs; 1.6 MHz for 100 kS/s):
//   c0       en[ch] rises (all enables were low since c5: break before make);
//            trk = 1, rst_top = 1: bottom plates track VIN, TOP held at VREFB
//   c0..c3   tracking
//   c4       rst_top falls: the sampling instant
//   c5       trk falls, en all low; dac = 1000000000 (MSB trial)
//   c5..c14  cmp_clk is high in the second half of each clock and the latch
//            decides; at each following rising edge the trial bit is kept
//            (cmp = 0: DAC below VIN) or dropped (cmp = 1: DAC above VIN), and
//            the next bit is tried
//   c15      the last decision is taken; data, chan and valid are updated
// Comparator sense: cmp = 1 when TOP > VREFB, i.e. when the DAC trial is above
// the sampled input.
//
// Channel scan: channels 0..7 in turn, or with hold = 1 the channel sel only.
//
// Reset (design review R13): rst_n from tapir_por falls at any time and resets
// every register at once, asynchronously. Its rise reaches the logic through a
// two-flop synchroniser, so the internal reset rst_i_n is released on a rising
// edge of clk and the registers' recovery and removal are timed against clk; a
// rise of rst_n inside the first flop's recovery window may cost one clock, no
// more. rst_i_n rises at the second rising edge after rst_n, then WAIT clocks pass
// before the first conversion so that the reference buffer's output settles (32 by
// default; 16384 for slow supply ramps): trk first rises WAIT + 3 rising edges
// after rst_n (WAIT + 4 if the rise falls in the recovery window).
`timescale 1ns/1ps
module tapir_sar #(
    parameter int WAIT = 32
) (
    input  logic       clk,
    input  logic       rst_n,     // from tapir_por, asynchronous assert
    input  logic       cmp,       // comparator decision, held between latches
    input  logic       hold,      // 1: convert channel sel only
    input  logic [2:0] sel,
    output logic [7:0] en,        // one-hot multiplexer enables
    output logic       trk,       // bottom plates to VIN
    output logic       rst_top,   // TOP and LTOP to VREFB
    output logic [9:0] dac,       // bottom-plate bits, 1 = VREFB
    output logic       cmp_clk,   // latch strobe, high in the second half of c5..c14
    output logic [9:0] data,      // last conversion result
    output logic [2:0] chan,      // channel of data
    output logic       valid      // high for the clock after each result
);
    localparam int WBITS = (WAIT > 1) ? $clog2(WAIT + 1) : 1;

    // reset synchroniser: cleared at once by rst_n, released after two rising edges
    logic [1:0] rst_sync;
    logic       rst_i_n;       // internal reset, active low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_i_n = rst_sync[1];

    logic [WBITS-1:0] wait_cnt;
    logic             running;
    logic [3:0]       step;        // clock of the conversion, 0..15
    logic [2:0]       ch;          // channel being converted
    logic [9:0]       trial;       // one-hot: the bit under trial
    logic             deciding;    // c5..c14: a latch decision is made this clock

    // the channel that the next conversion takes
    logic [2:0] ch_next;
    assign ch_next = hold ? sel : ch + 3'd1;

    always_ff @(posedge clk or negedge rst_i_n) begin
        if (!rst_i_n) begin
            wait_cnt <= '0;
            running  <= 1'b0;
            step     <= 4'd0;
            ch       <= 3'd0;
            trial    <= 10'd0;
            deciding <= 1'b0;
            en       <= 8'd0;
            trk      <= 1'b0;
            rst_top  <= 1'b0;
            dac      <= 10'd0;
            data     <= 10'd0;
            chan     <= 3'd0;
            valid    <= 1'b0;
        end else if (!running) begin
            // start-up wait; the first conversion starts at the clock after it
            valid <= 1'b0;
            if (wait_cnt == WBITS'(WAIT)) begin
                running <= 1'b1;
                step    <= 4'd0;
                ch      <= hold ? sel : 3'd0;
                en      <= 8'd1 << (hold ? sel : 3'd0);
                trk     <= 1'b1;
                rst_top <= 1'b1;
                dac     <= 10'd0;
            end else begin
                wait_cnt <= wait_cnt + 1'b1;
            end
        end else begin
            step  <= step + 4'd1;
            valid <= 1'b0;
            case (step)
                4'd3: rst_top <= 1'b0;                 // c4: sampling instant
                4'd4: begin                            // c5: MSB trial
                    trk      <= 1'b0;
                    en       <= 8'd0;
                    trial    <= 10'b10_0000_0000;
                    dac      <= 10'b10_0000_0000;
                    deciding <= 1'b1;
                end
                4'd15: begin                           // c0 of the next conversion
                    ch      <= ch_next;
                    en      <= 8'd1 << ch_next;
                    trk     <= 1'b1;
                    rst_top <= 1'b1;
                    dac     <= 10'd0;
                end
                default: ;
            endcase
            if (step >= 4'd5 && step <= 4'd14) begin  // edges c6..c15: decide
                if (step == 4'd14) begin                // c15: result out
                    deciding <= 1'b0;
                    trial    <= 10'd0;
                    data     <= cmp ? (dac & ~trial) : dac;
                    chan     <= ch;
                    valid    <= 1'b1;
                end else begin
                    trial <= trial >> 1;
                    dac   <= (cmp ? (dac & ~trial) : dac) | (trial >> 1);
                end
            end
        end
    end

    // strobe in the second half of each deciding clock
    assign cmp_clk = deciding & ~clk;
endmodule
