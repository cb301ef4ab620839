// tapir_sar_cosim: tapir_sar with one input vector and one output vector, the
// form that ngspice's d_cosim takes (its port order is then fixed by the vectors).
// In the netlist's instance, the first node of a vector is its most significant bit.
//   in_vec  = {clk, rst_n, cmp, hold, sel[2:0]}
//   out_vec = {en[7:0], trk, rst_top, dac[9:0], cmp_clk, data[9:0], valid}
// Icarus under d_cosim hangs on a vector wider than 32 bits (seen with ngspice 45),
// and d_cosim takes a third vector as inout, so the output is these 32 bits: chan
// stays inside (the benches read the channel from en at the sampling instant).
`timescale 1ns/1ps
module tapir_sar_cosim #(
    parameter int WAIT = 32
) (
    input  logic [6:0]  in_vec,
    output logic [31:0] out_vec
);
    logic [7:0] en;
    logic       trk, rst_top, cmp_clk, valid;
    logic [9:0] dac, data;
    logic [2:0] chan;

    tapir_sar #(.WAIT(WAIT)) u_sar (
        .clk(in_vec[6]), .rst_n(in_vec[5]), .cmp(in_vec[4]), .hold(in_vec[3]),
        .sel(in_vec[2:0]),
        .en(en), .trk(trk), .rst_top(rst_top), .dac(dac), .cmp_clk(cmp_clk),
        .data(data), .chan(chan), .valid(valid)
    );

    assign out_vec = {en, trk, rst_top, dac, cmp_clk, data, valid};
endmodule
