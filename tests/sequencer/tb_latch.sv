`timescale 1ns/1ps

module tb_latch;

    localparam int HALF_PERIOD = 500;
    localparam int WATCHDOG = 50_000_000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trigger = 1'b0;
    logic [4:0] code = 5'd0;
    logic [7:0] width_cath = 8'd0;
    logic [7:0] width_gap = 8'd0;
    logic [7:0] width_anod = 8'd0;
    logic [7:0] width_short = 8'd0;
    // short is shortr, which the sense leaves closed
    logic       cath, anod, shortc, short, busy, sense;
    logic [4:0] dac;

    int errors = 0;
    int pulses = 0;
    int checks = 0;
    bit scramble = 1'b0;

    cuastim_sequencer dut (
        .clk, .rst_n, .trigger, .code,
        .width_cath, .width_gap, .width_anod, .width_short, .standby_en(1'b0),
        .balance_en(1'b0), .code_fix(5'd0), .width_fix(8'd0), .res_hi(1'b0), .res_lo(1'b0),
        .cath, .anod, .shortc, .shortr(short), .dac, .busy, .sleep(), .sense,
        .status_hi(), .status_lo()
    );

    always #HALF_PERIOD clk = ~clk;

    initial begin
        #WATCHDOG;
        $display("TIMEOUT pulses %0d checks %0d errors %0d", pulses, checks, errors);
        $finish;
    end

    task automatic fail(input string what);
        errors++;
        $display("%t %s", $time, what);
    endtask

    // invariants on both clock edges, reset included
    logic       cath_last = 1'b0, anod_last = 1'b0, short_last = 1'b1;
    logic [4:0] dac_last = 5'd0;

    always @(posedge clk or negedge clk) begin
        #2;
        if (cath && anod)
            fail("cath and anod together");
        if ((cath && anod_last) || (anod && cath_last))
            fail("cath and anod not separated");
        if (short && dac != 5'd0)
            fail("short with dac");
        if (shortc !== (short && !sense))
            fail("shortc apart from shortr outside the sense");
        if (sense && !busy)
            fail("sense while idle");
        if (!busy && dac != 5'd0)
            fail("dac while idle");
        if (!rst_n && !(short && !busy && !cath && !anod && dac == 5'd0))
            fail("outputs under reset");
        if (rst_n && short && !short_last && dac_last != 5'd0)
            fail("short rose as dac fell");
        if (rst_n && dac != 5'd0 && dac_last == 5'd0 && short_last)
            fail("dac rose as short fell");
        cath_last  = cath;
        anod_last  = anod;
        short_last = short;
        dac_last   = dac;
    end

    // random pins while a pulse runs
    always @(negedge clk) begin
        if (scramble) begin
            code        = $urandom;
            width_cath  = $urandom;
            width_gap   = $urandom;
            width_anod  = $urandom;
            width_short = $urandom;
            if ($urandom % 4 == 0)
                width_cath = 8'd0;
            if ($urandom % 4 == 0)
                width_anod = 8'd0;
            if ($urandom % 3 == 0)
                trigger = ~trigger;
        end
    end

    // {busy, short, cath, anod, dac}
    function automatic logic [8:0] outputs(bit b, bit s, bit c, bit a, logic [4:0] d);
        return {b, s, c, a, d};
    endfunction

    task automatic sample(input logic [8:0] expected, input string what);
        @(posedge clk);
        #1;
        checks++;
        if ({busy, short, cath, anod, dac} !== expected)
            fail($sformatf("%s: got %b, expected %b", what,
                           {busy, short, cath, anod, dac}, expected));
    endtask

    logic [8:0] expected [0:1199];
    int length;

    task automatic push(input logic [8:0] value);
        expected[length] = value;
        length++;
    endtask

    task automatic pulse(input logic [4:0] level, input logic [7:0] cath_width, gap_width,
                         anod_width, short_width, input bit noisy);
        int waited;

        @(negedge clk);
        code        = level;
        width_cath  = cath_width;
        width_gap   = gap_width;
        width_anod  = anod_width;
        width_short = short_width;
        trigger     = 1'b1;

        // acceptance and release cycle
        waited = 0;
        while (!busy && waited < 10) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (!busy) begin
            fail("pulse not accepted");
            return;
        end
        pulses++;
        if (short !== 1'b0 || dac !== 5'd0 || cath || anod)
            fail("release cycle");

        // expected sequence
        length = 0;
        repeat (4) push(outputs(1, 0, 0, 0, level));
        repeat (cath_width) push(outputs(1, 0, 1, 0, level));
        repeat (gap_width == 0 ? 1 : gap_width) push(outputs(1, 0, 0, 0, level));
        repeat (anod_width) push(outputs(1, 0, 0, 1, level));
        push(outputs(1, 0, 0, 0, level));
        push(outputs(1, 0, 0, 0, 0));
        repeat (short_width) push(outputs(1, 1, 0, 0, 0));
        repeat (2) push(outputs(1, 1, 0, 0, 0));
        push(outputs(0, 1, 0, 0, 0));

        // stop scrambling five cycles before the end and hold the trigger high,
        // because an edge within the synchroniser latency would start another pulse
        scramble = noisy;
        for (int i = 0; i < length; i++) begin
            if (i + 5 >= length) begin
                scramble = 1'b0;
                trigger  = 1'b1;
            end
            sample(expected[i], $sformatf("cycle %0d of %0d (widths %0d %0d %0d %0d)",
                                          i, length, cath_width, gap_width,
                                          anod_width, short_width));
        end
        scramble = 1'b0;

        @(negedge clk);
        trigger = 1'b0;
        repeat (3) sample(outputs(0, 1, 0, 0, 0), "idle after pulse");
    endtask

    task automatic refused(input logic [7:0] cath_width, anod_width);
        @(negedge clk);
        code        = 5'd31;
        width_cath  = cath_width;
        width_gap   = 8'd3;
        width_anod  = anod_width;
        width_short = 8'd2;
        trigger     = 1'b1;
        repeat (8) sample(outputs(0, 1, 0, 0, 0), "zero width refused");

        // valid widths under a held trigger give no new edge
        width_cath = 8'd5;
        width_anod = 8'd5;
        repeat (8) sample(outputs(0, 1, 0, 0, 0), "held trigger refused");

        @(negedge clk);
        trigger = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // fixed pulses
        pulse(31, 50, 10, 50, 20, 0);
        pulse(16, 1, 0, 1, 0, 0);
        pulse(5, 3, 0, 2, 1, 1);
        pulse(9, 255, 255, 255, 255, 1);

        // zero widths
        refused(0, 5);
        refused(5, 0);
        refused(0, 0);

        // random pulses
        for (int i = 0; i < 400; i++)
            pulse($urandom, 1 + $urandom % 6, $urandom % 4, 1 + $urandom % 6, $urandom % 4, 1);

        // reset in mid-pulse
        @(negedge clk);
        width_cath = 8'd20;
        width_anod = 8'd20;
        trigger    = 1'b1;
        repeat (12) @(posedge clk);
        #100 rst_n = 1'b0;
        #3;
        if (!(short && !busy && !cath && !anod && dac == 5'd0))
            fail("asynchronous reset");
        repeat (3) @(posedge clk);
        trigger = 1'b0;
        #300 rst_n = 1'b1;
        repeat (3) sample(outputs(0, 1, 0, 0, 0), "after reset");
        pulse(7, 2, 1, 2, 1, 1);

        $display("%s pulses %0d checks %0d errors %0d",
                 errors == 0 ? "PASS" : "FAIL", pulses, checks, errors);
        $finish;
    end

endmodule
