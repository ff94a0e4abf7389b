`timescale 1ns / 1ps

// tdc_readout for d_cosim. ngspice's Icarus shim carries at most 32 bits per port.
module tdc_readout_cosim (
    input  logic [3:0]  events,
    input  logic [31:0] banks,
    input  logic [15:0] counts,
    output logic [10:0] result
);
    tdc_readout u_readout (
        .clk     (events[3]),
        .rst_n   (events[2]),
        .start_ev(events[1]),
        .stop_ev (events[0]),
        .qs      (banks[31:16]),
        .qp      (banks[15:0]),
        .rs      (counts[15:12]),
        .fs      (counts[11:8]),
        .rp      (counts[7:4]),
        .fp      (counts[3:0]),
        .code    (result[10:2]),
        .valid   (result[1]),
        .ovf     (result[0])
    );
endmodule
