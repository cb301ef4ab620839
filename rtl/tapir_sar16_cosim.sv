// tapir_sar16_cosim: tapir_sar with NCH = 16 (tapir_mux16's address and enable) in one
// input vector and one output vector, the form that ngspice's d_cosim takes. In the
// netlist's instance, the first node of a vector is its most significant bit.
//   in_vec  = {clk, rst_n, cmp, hold, sel[3:0]}
//   out_vec = {msel[3:0], men, trk, rst_top, dac[9:0], cmp_clk, data[9:0], valid}
// 29 bits, inside the 32 that Icarus takes under d_cosim; chan stays inside as in
// tapir_sar_cosim (the benches read a result's channel from msel at its sampling
// instant, while men is high).
`timescale 1ns/1ps
module tapir_sar16_cosim #(
    parameter int WAIT = 32
) (
    input  logic [7:0]  in_vec,
    output logic [28:0] out_vec
);
    logic [4:0] en;            // {msel[3:0], men}
    logic       trk, rst_top, cmp_clk, valid;
    logic [9:0] dac, data;
    logic [3:0] chan;

    tapir_sar #(.WAIT(WAIT), .NCH(16)) u_sar (
        .clk(in_vec[7]), .rst_n(in_vec[6]), .cmp(in_vec[5]), .hold(in_vec[4]),
        .sel(in_vec[3:0]),
        .en(en), .trk(trk), .rst_top(rst_top), .dac(dac), .cmp_clk(cmp_clk),
        .data(data), .chan(chan), .valid(valid)
    );

    assign out_vec = {en, trk, rst_top, dac, cmp_clk, data, valid};
endmodule
