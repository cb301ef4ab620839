// tapir_sar: successive-approximation control of the tapir-monitor channel.
//
// One conversion takes 16 clocks (fclk = 16 x fs; 1.6 MHz for 100 kS/s):
//   c0       en[ch] rises, or men with 16 channels (all enables were low since c5:
//            break before make); trk = 1, rst_top = 1: bottom plates track VIN, TOP
//            held at VREFB
//   c0..c3   tracking
//   c4       rst_top falls: the sampling instant
//   c5       trk falls, en all low (men low); dac = 1000000000 (MSB trial)
//   c5..c14  cmp_clk is high in the second half of each clock and the latch
//            decides; at each following rising edge the trial bit is kept
//            (cmp = 0: DAC below VIN) or dropped (cmp = 1: DAC above VIN), and
//            the next bit is tried
//   c15      the last decision is taken; data, chan and valid are updated
// Comparator sense: cmp = 1 when TOP > VREFB, i.e. when the DAC trial is above
// the sampled input.
//
// Channel scan: channels 0..NCH-1 in turn, or with hold = 1 the channel sel only.
//
// NCH = 8 (tapir_mux8): en[7:0] are one-hot enables, registered on the rising edge;
// the next channel (hold ? sel : ch + 1) is taken at c0.
// NCH = 16 (tapir_mux16, design review R25): the multiplexer takes an address msel[3:0]
// and one enable men, and the port en carries {msel, men} (en[4:1] = msel, en[0] = men;
// a module's port names can't follow a parameter). men falls with trk at c5 and rises
// with it at c0. msel changes only on the falling clock edge inside c5, half a clock
// after men fell, to the next channel (hold ? sel : msel + 1, hold and sel read there);
// so at c0 men rises on an address settled for 10.5 clocks, and no old gate and new gate
// are on together, nor does a passing code of the decoder reach a gate. During the
// start-up wait msel follows hold ? sel : 0 at each falling edge but the last one, so
// the first men rises on an address settled 1.5 clocks (WAIT >= 1).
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
    parameter int WAIT = 32,
    parameter int NCH  = 8,                     // channels: 8 or 16
    localparam int SW  = (NCH == 16) ? 4 : 3,   // channel number's width
    localparam int EW  = (NCH == 16) ? 5 : 8    // multiplexer lines
) (
    input  logic          clk,
    input  logic          rst_n,     // from tapir_por, asynchronous assert
    input  logic          cmp,       // comparator decision, held between latches
    input  logic          hold,      // 1: convert channel sel only
    input  logic [SW-1:0] sel,
    output logic [EW-1:0] en,        // one-hot enables (8), or {msel, men} (16)
    output logic          trk,       // bottom plates to VIN
    output logic          rst_top,   // TOP and LTOP to VREFB
    output logic [9:0]    dac,       // bottom-plate bits, 1 = VREFB
    output logic          cmp_clk,   // latch strobe, high in the second half of c5..c14
    output logic [9:0]    data,      // last conversion result
    output logic [SW-1:0] chan,      // channel of data
    output logic          valid      // high for the clock after each result
);
    localparam int WBITS = (WAIT > 1) ? $clog2(WAIT + 1) : 1;
    localparam int GW    = (NCH == 16) ? 1 : 8;     // gate lines: en (8) or men (16)
    if (NCH != 8 && NCH != 16) $error("tapir_sar: NCH must be 8 or 16");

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
    logic [SW-1:0]    ch;          // channel being converted
    logic [9:0]       trial;       // one-hot: the bit under trial
    logic             deciding;    // c5..c14: a latch decision is made this clock
    logic [GW-1:0]    gate;        // the enables (8) or men (16): high from c0 to c5
    logic [SW-1:0]    msel;        // 16: the address on the multiplexer

    // the channel of the first conversion and of the next one: chosen at c0 (8), or
    // the address set at c5 (16)
    logic [SW-1:0] ch_first, ch_next;
    assign ch_first = (NCH == 16) ? msel : (hold ? sel : '0);
    assign ch_next  = (NCH == 16) ? msel : (hold ? sel : ch + 1'b1);

    // the gate lines that open a channel
    function automatic logic [GW-1:0] gate_on(input logic [SW-1:0] c);
        return (NCH == 16) ? GW'(1) : GW'(1) << c;
    endfunction

    always_ff @(posedge clk or negedge rst_i_n) begin
        if (!rst_i_n) begin
            wait_cnt <= '0;
            running  <= 1'b0;
            step     <= 4'd0;
            ch       <= '0;
            trial    <= 10'd0;
            deciding <= 1'b0;
            gate     <= '0;
            trk      <= 1'b0;
            rst_top  <= 1'b0;
            dac      <= 10'd0;
            data     <= 10'd0;
            chan     <= '0;
            valid    <= 1'b0;
        end else if (!running) begin
            // start-up wait; the first conversion starts at the clock after it
            valid <= 1'b0;
            if (wait_cnt == WBITS'(WAIT)) begin
                running <= 1'b1;
                step    <= 4'd0;
                ch      <= ch_first;
                gate    <= gate_on(ch_first);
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
                    gate     <= '0;
                    trial    <= 10'b10_0000_0000;
                    dac      <= 10'b10_0000_0000;
                    deciding <= 1'b1;
                end
                4'd15: begin                           // c0 of the next conversion
                    ch      <= ch_next;
                    gate    <= gate_on(ch_next);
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

    // the multiplexer's lines
    if (NCH == 16) begin : g_addr
        // the address moves on the falling edge inside c5 (men fell at its rising
        // edge) and, in the start-up wait, at each falling edge but the last one
        always_ff @(negedge clk or negedge rst_i_n) begin
            if (!rst_i_n)
                msel <= '0;
            else if (running ? (step == 4'd5) : (wait_cnt != WBITS'(WAIT)))
                msel <= hold ? sel : (running ? msel + 1'b1 : '0);
        end
        assign en = {msel, gate};
    end else begin : g_onehot
        assign msel = '0;
        assign en   = gate;
    end
endmodule
