// Testbench wrapper that hands newkel_seq to ngspice's d_cosim as one input and one output vector.
`timescale 1ns/1ns
module newkel_seq_cosim (
    input  logic [28:0] drive,      // clk, rst_n, mode, start, interval, wake, hold from the top bit down
    output logic [3:0]  state       // pd, sample, ready, busy from the top bit down
);

    // d_cosim's Icarus shim packs each port into one 32-bit word, so only the
    // low 12 bits of interval come from the deck.
    newkel_seq sequencer (
        .clk      (drive[28]),
        .rst_n    (drive[27]),
        .mode     (drive[26:25]),
        .start    (drive[24]),
        .interval ({8'd0, drive[23:12]}),
        .wake     (drive[11:4]),
        .hold     (drive[3:0]),
        .pd       (state[3]),
        .sample   (state[2]),
        .ready    (state[1]),
        .busy     (state[0])
    );

endmodule
