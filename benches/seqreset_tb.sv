`timescale 1ns/1ps

module seqreset_tb;

    localparam int HALF_PERIOD = 500;
    localparam int MAX_CYCLES = 64;
    localparam int HELD_CYCLES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    // held high from power-up
    logic       trigger = 1'b1;
    logic [4:0] code = 5'd21;
    logic [7:0] width_cath = 8'd3;
    logic [7:0] width_gap = 8'd2;
    logic [7:0] width_anod = 8'd3;
    logic [7:0] width_short = 8'd3;
    logic       standby_en = 1'b0;
    logic       cath, anod, short, busy, sleep;
    logic [4:0] dac;

    int unknown = 0;
    int failures = 0;
    string phase = "idle";

    cuastim_sequencer dut (
        .clk, .rst_n, .trigger, .code,
        .width_cath, .width_gap, .width_anod, .width_short, .standby_en,
        .cath, .anod, .short, .dac, .busy, .sleep
    );

    always #HALF_PERIOD clk = ~clk;

    task automatic count_unknown();
        logic [9:0] outputs = {cath, anod, short, dac, busy, sleep};
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
    endtask

    // state from the outputs, with the previous state to tell apart equal patterns
    task automatic observe();
        string last = phase;
        if (sleep && (busy || !short || cath || anod || dac != 5'd0))
            phase = "unknown";
        else if (!busy && short && !cath && !anod && dac == 5'd0)
            phase = sleep ? "asleep" : "idle";
        else if (busy && short && !cath && !anod && dac == 5'd0)
            phase = (last == "asleep" || last == "wake") ? "wake"
                  : (last == "fill_dead" || last == "settle") ? "settle" : "shorting";
        else if (busy && cath && !anod && !short && dac != 5'd0)
            phase = "cathodic";
        else if (busy && anod && !cath && !short && dac != 5'd0)
            phase = "anodic";
        else if (busy && !cath && !anod && !short && dac == 5'd0)
            phase = (last == "trail") ? "dead"
                  : (last == "idle" || last == "settle") ? "release"
                  : (last == "wake") ? "wake_release"
                  : (last == "fill") ? "fill_dead" : "unknown";
        // the fill runs at full scale, which the bench's code is not
        else if (busy && !cath && !anod && !short && dac != 5'd0)
            phase = (dac == 5'd31 && (last == "wake_release" || last == "fill")) ? "fill"
                  : (last == "release" || last == "lead") ? "lead"
                  : (last == "cathodic" || last == "gap") ? "gap"
                  : (last == "anodic") ? "trail" : "unknown";
        else
            phase = "unknown";
    endtask

    // outputs counted under reset, then after release at a falling edge
    task automatic hold_and_release();
        #1 count_unknown();
        repeat (2) begin
            @(posedge clk);
            #1 count_unknown();
        end
        @(negedge clk);
        rst_n = 1'b1;
        phase = "idle";
        repeat (3) begin
            @(posedge clk);
            #1 count_unknown();
        end
    endtask

    task automatic reset_in(input string target, input logic [7:0] short_cycles);
        bit reached = 1'b0;

        @(negedge clk);
        width_short = short_cycles;
        trigger = (target != "idle" && target != "asleep");
        for (int cycle = 0; cycle < MAX_CYCLES && !reached; cycle++) begin
            @(posedge clk);
            #1;
            observe();
            if (busy)
                trigger = 1'b0;
            reached = (phase == target);
        end
        if (!reached) begin
            failures++;
            $display("failed: state %s not reached with short width %0d", target, short_cycles);
            return;
        end

        // asynchronous reset between the clock edges
        #200 rst_n = 1'b0;
        trigger = 1'b0;
        hold_and_release();
        $display("reset in %s with short width %0d", target, short_cycles);
    endtask

    // no pulse while the trigger stays high, then a whole one after a new rise
    task automatic held_trigger(input string when);
        bit started = 1'b0;

        for (int cycle = 0; cycle < HELD_CYCLES; cycle++) begin
            @(posedge clk);
            #1 count_unknown();
            if (busy) begin
                failures++;
                $display("failed: a trigger held high through %s started a pulse", when);
                return;
            end
        end
        @(negedge clk);
        trigger = 1'b0;
        repeat (2) @(negedge clk);
        trigger = 1'b1;
        for (int cycle = 0; cycle < 6 && !started; cycle++) begin
            @(posedge clk);
            #1 started = busy;
        end
        trigger = 1'b0;
        if (!started) begin
            failures++;
            $display("failed: no pulse from a trigger after one held through %s", when);
            return;
        end
        for (int cycle = 0; cycle < MAX_CYCLES && busy; cycle++)
            @(posedge clk);
        #1;
        if (busy) begin
            failures++;
            $display("failed: the pulse after a trigger held through %s did not end", when);
            return;
        end
        phase = "idle";
        $display("trigger held through %s", when);
    endtask

    // reset in the cathodic phase with the trigger still high, or in idle
    // with the trigger rising inside the reset
    task automatic reset_held(input bit in_pulse);
        bit reached = !in_pulse;

        @(negedge clk);
        width_short = 8'd3;
        trigger = in_pulse;
        for (int cycle = 0; cycle < MAX_CYCLES && !reached; cycle++) begin
            @(posedge clk);
            #1;
            observe();
            reached = (phase == "cathodic");
        end
        if (!reached) begin
            failures++;
            $display("failed: state cathodic not reached with the trigger held");
            return;
        end
        #200 rst_n = 1'b0;
        #100 trigger = 1'b1;
        hold_and_release();
        held_trigger(in_pulse ? "a reset in the cathodic phase" : "a reset in idle");
    endtask

    initial begin
        // reset from power-up, before any clock edge, with the trigger high
        #1 rst_n = 1'b0;
        hold_and_release();
        held_trigger("power-up");

        reset_in("idle", 3);
        reset_in("release", 3);
        reset_in("lead", 3);
        reset_in("cathodic", 3);
        reset_in("gap", 3);
        reset_in("anodic", 3);
        reset_in("trail", 3);
        reset_in("dead", 3);
        reset_in("shorting", 3);
        reset_in("dead", 0);
        reset_held(1'b1);
        reset_held(1'b0);

        // standby from here on, so that every reset leaves the channel asleep
        // and the next trigger runs the wake
        @(negedge clk);
        standby_en = 1'b1;
        reset_in("asleep", 3);
        reset_in("wake", 3);
        reset_in("wake_release", 3);
        reset_in("fill", 3);
        reset_in("fill_dead", 3);
        reset_in("settle", 3);
        reset_in("release", 3);
        reset_in("lead", 3);

        if (failures == 0)
            $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
