// ---------------------------------------------------------------------------
// decoder_tb.sv  self-checking bench and reset test of the decoder
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module decoder_tb;

    localparam int    CELLS        = 36;
    localparam int    RANDOM_CODES = 4000;
    localparam int    WATCH_CYCLES = 4;
    localparam int    SHOWN        = 10;
    localparam real   PERIOD       = 10.0;

    logic         CLK   = 1'b0;
    logic         RST_N = 1'b1;
    logic [9:0]   D     = '0;
    logic [143:0] Q;

    int failures       = 0;
    int reset_unknowns = 0;
    int shown          = 0;
    int checked        = 0;
    int seed           = 1234;

    decoder dut (.CLK(CLK), .RST_N(RST_N), .D(D), .Q(Q));

    always #(PERIOD / 2) CLK = !CLK;

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------
    // One sample of latency in the input stage and one in the output stage.
    // pair 0 is A and pair 1 is B; the reset state is code 512 on pair A.
    int  held_code;
    int  shown_code;
    int  shown_pair;
    int  since_reset;

    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            held_code   = 512;
            shown_code  = 512;
            shown_pair  = 0;
            since_reset = 0;
        end else begin
            shown_code  = held_code;
            shown_pair  = 1 - shown_pair;
            held_code   = D;
            since_reset = since_reset + 1;
        end

    function automatic logic [143:0] expected(int code, int pair);
        logic [143:0] q      = '0;
        logic [30:0]  thermo = (31'b1 << (code / 32)) - 31'b1;
        bit           on;
        for (int k = 0; k < CELLS; k++) begin
            on = (k < 31) ? thermo[k] : ((code >> (k - 31)) & 1);
            q[4*k + 2*pair + (on ? 0 : 1)] = 1'b1;
        end
        return q;
    endfunction

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    logic [CELLS-1:0] last_pair;

    task automatic fail(string what);
        failures++;
        if (shown < SHOWN) begin
            $display("mismatch at %0.1f ns: %s", $realtime, what);
            shown++;
        end
    endtask

    // Unknown bits are counted as reset faults while reset is held and for a
    // few cycles after release; at any other time they fail the comparison.
    task automatic count_unknowns();
        int unknown = 0;
        for (int i = 0; i < 144; i++)
            if ($isunknown(Q[i])) unknown++;
        if (!RST_N || since_reset <= WATCH_CYCLES)
            reset_unknowns += unknown;
    endtask

    task automatic check();
        logic [143:0] want = expected(shown_code, shown_pair);
        logic [3:0]   switches;
        logic         pair;

        checked++;
        count_unknowns();
        if (Q !== want)
            fail($sformatf("code %0d pair %0d, Q %h, expected %h",
                           shown_code, shown_pair, Q, want));

        for (int k = 0; k < CELLS; k++) begin
            switches = Q[4*k +: 4];
            pair = switches[2] | switches[3];
            if ($countones(switches) != 1)
                fail($sformatf("cell %0d has switches %b on", k, switches));
            if (RST_N && since_reset > 0 && pair === last_pair[k])
                fail($sformatf("cell %0d stayed on pair %0d", k, pair));
            last_pair[k] = pair;
        end
    endtask

    task automatic cycle(int code);
        @(negedge CLK);
        check();
        D = code;
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    initial begin
        // Power-up reset before any clock edge
        #1 RST_N = 1'b0;
        #1 check();
        repeat (3) cycle(0);
        @(negedge CLK);
        check();
        RST_N = 1'b1;
        D     = 0;

        // Every code once, then random codes
        for (int code = 1; code < 1024; code++)
            cycle(code);
        repeat (RANDOM_CODES)
            cycle($unsigned($random(seed)) % 1024);

        // Reset between edges, with the clock running
        @(posedge CLK);
        #2 RST_N = 1'b0;
        #1 check();
        repeat (2) cycle($unsigned($random(seed)) % 1024);
        @(negedge CLK);
        check();
        RST_N = 1'b1;
        D     = 1023;

        // Full-scale steps and the mid-scale step
        repeat (4) begin
            cycle(0);
            cycle(1023);
        end
        repeat (4) begin
            cycle(511);
            cycle(511);
            cycle(512);
            cycle(512);
            cycle(512);
        end
        repeat (RANDOM_CODES / 4)
            cycle($unsigned($random(seed)) % 1024);
        repeat (3) cycle(0);

        // A run that stopped short of its checks fails
        if (checked < 1024 + RANDOM_CODES + RANDOM_CODES / 4)
            fail($sformatf("only %0d cycles checked", checked));

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish(0);
    end

endmodule
