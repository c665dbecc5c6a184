// ---------------------------------------------------------------------------
// decoder.sv  thermometer and quad-switch decoder of qsdac
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module decoder (
    input  logic         CLK,
    input  logic         RST_N,
    input  logic [9:0]   D,
    output logic [143:0] Q
);

    localparam int UNARY  = 31;
    localparam int BINARY = 5;
    localparam int CELLS  = UNARY + BINARY;
    localparam logic [9:0] MID_CODE = 10'd512;

    logic [9:0]       code;
    logic [4:0]       level;
    logic             phase;
    logic [CELLS-1:0] bits;
    logic [143:0]     quad;

    // Input register
    // The reset is asynchronous so that Q holds code 512 on pair A from
    // power-up. The drivers pass it to the switches at the first falling CLK
    // edge. RST_N must be released clear of the rising edge (the benches
    // release it half way to the first rising edge).
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) code <= MID_CODE;
        else        code <= D;

    // Thermometer and binary bits
    // Cell k = t - 1 is unary cell U_t, on at level t and above.
    assign level = code[9:5];

    always_comb begin
        for (int k = 0; k < UNARY; k++)
            bits[k] = (level > k);
        for (int j = 0; j < BINARY; j++)
            bits[UNARY + j] = code[j];
    end

    // Quad map for the next phase
    always_comb
        for (int k = 0; k < CELLS; k++) begin
            quad[4*k + 0] = !phase &&  bits[k];
            quad[4*k + 1] = !phase && !bits[k];
            quad[4*k + 2] =  phase &&  bits[k];
            quad[4*k + 3] =  phase && !bits[k];
        end

    // Phase and output register
    // phase names the pair of the next output. It resets to pair B because
    // the reset state sits on pair A, so the first edge is a handoff too.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) phase <= 1'b1;
        else        phase <= !phase;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) Q <= reset_map();
        else        Q <= quad;

    function automatic logic [143:0] reset_map();
        logic [143:0] map = '0;
        for (int k = 0; k < CELLS; k++) begin
            map[4*k + 0] = (k < UNARY) && (MID_CODE[9:5] > k);
            map[4*k + 1] = !map[4*k + 0];
        end
        return map;
    endfunction

endmodule

// ---------------------------------------------------------------------------
// Co-simulation top
// ---------------------------------------------------------------------------
`ifndef SYNTHESIS
// Icarus ports reach d_cosim as one 32-bit word each, first listed bit as the
// most significant, so a 144-bit port stalls ngspice. The outputs are split
// into ports of at most 32 bits with ascending ranges, which makes the d_cosim
// output order Q[0] to Q[143]. The input order is CLK, RST_N, D[9] to D[0].
module decoder_cosim (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  D,
    output logic [0:31] Q0,
    output logic [0:31] Q32,
    output logic [0:31] Q64,
    output logic [0:31] Q96,
    output logic [0:15] Q128
);

    logic [143:0] q;
    logic         started = 1'b0;
    logic         reset_n;

    // d_cosim sets every input to 0 before the processes start, so a reset
    // held from time 0 makes no edge. The core reset follows RST_N only
    // after a zero delay, which gives the edge at time 0.
    initial #0 started = 1'b1;

    assign reset_n = RST_N || !started;

    decoder core (.CLK(CLK), .RST_N(reset_n), .D(D), .Q(q));

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            Q0[i]  = q[i];
            Q32[i] = q[32 + i];
            Q64[i] = q[64 + i];
            Q96[i] = q[96 + i];
        end
        for (int i = 0; i < 16; i++)
            Q128[i] = q[128 + i];
    end

endmodule
`endif
