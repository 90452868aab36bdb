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
    // a packet of 0.3 nC, with the comparator's answers set by each case
    logic       balance_en = 1'b0;
    logic [4:0] code_fix = 5'd5;
    logic [7:0] width_fix = 8'd6;
    logic       res_hi = 1'b0;
    logic       res_lo = 1'b0;
    logic       cath, anod, shortc, shortr, busy, sleep, sense, status_hi, status_lo;
    logic [4:0] dac;

    int unknown = 0;
    int failures = 0;
    string phase = "idle";
    bit fixing = 1'b0;

    cuastim_sequencer dut (
        .clk, .rst_n, .trigger, .code,
        .width_cath, .width_gap, .width_anod, .width_short, .standby_en,
        .balance_en, .code_fix, .width_fix, .res_hi, .res_lo,
        .cath, .anod, .shortc, .shortr, .dac, .busy, .sleep, .sense, .status_hi, .status_lo
    );

    always #HALF_PERIOD clk = ~clk;

    localparam int OUTPUTS = 14;

    task automatic count_unknown();
        logic [OUTPUTS-1:0] outputs = {cath, anod, shortc, shortr, dac, busy, sleep, sense,
                                       status_hi, status_lo};
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
    endtask

    // state from the outputs, with the previous state to tell apart equal patterns;
    // a correction's states carry the prefix fix_
    task automatic observe();
        string last = phase;
        string base;
        if (last.len() > 4 && last.substr(0, 3) == "fix_")
            last = last.substr(4, last.len() - 1);
        if (sleep && (busy || !shortc || !shortr || sense || cath || anod || dac != 5'd0))
            base = "unknown";
        else if (shortc != shortr && !(sense && shortr && !shortc))
            base = "unknown";
        else if (!busy && shortc && !cath && !anod && dac == 5'd0 && !sense)
            base = sleep ? "asleep" : "idle";
        else if (busy && sense && !cath && !anod && dac == 5'd0)
            base = "sense";
        else if (busy && shortc && !cath && !anod && dac == 5'd0)
            base = (last == "asleep" || last == "wake") ? "wake"
                 : (last == "fill_dead" || last == "settle") ? "settle" : "shorting";
        else if (busy && cath && !anod && !shortc && dac != 5'd0)
            base = "cathodic";
        else if (busy && anod && !cath && !shortc && dac != 5'd0)
            base = "anodic";
        else if (busy && !cath && !anod && !shortc && dac == 5'd0)
            base = (last == "trail") ? "dead"
                 : (last == "idle" || last == "settle" || last == "sense") ? "release"
                 : (last == "wake") ? "wake_release"
                 : (last == "fill") ? "fill_dead" : "unknown";
        // the fill runs at full scale, which the bench's codes are not
        else if (busy && !cath && !anod && !shortc && dac != 5'd0)
            base = (dac == 5'd31 && (last == "wake_release" || last == "fill")) ? "fill"
                 : (last == "release" || last == "lead") ? "lead"
                 : (fixing && (last == "cathodic" || last == "anodic")) ? "trail"
                 : (last == "cathodic" || last == "gap") ? "gap"
                 : (last == "anodic") ? "trail" : "unknown";
        else
            base = "unknown";

        // a release after a sense starts a correction, and idle ends it
        if (base == "release")
            fixing = (last == "sense");
        else if (base == "idle" || base == "asleep" || base == "unknown")
            fixing = 1'b0;
        if (fixing && base != "unknown")
            phase = {"fix_", base};
        else
            phase = base;
    endtask

    // every known output at its reset level: both shorts closed, all else low;
    // unknown ones are counted apart
    task automatic check_reset_levels(input string where);
        if ({shortc, shortr} != 2'b11
            || {cath, anod, dac, busy, sleep, sense, status_hi, status_lo} != 13'd0) begin
            failures++;
            $display("failed: outputs not at their reset levels under reset in %s", where);
        end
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
        fixing = 1'b0;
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
        #5 check_reset_levels(target);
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

        // with balancing on and a high residual at every sense, a reset in the
        // sense, in each state of a cathodic correction and in its sense, then
        // with a low one in an anodic correction
        @(negedge clk);
        balance_en = 1'b1;
        res_hi = 1'b1;
        reset_in("sense", 3);
        reset_in("sense", 0);
        reset_in("fix_release", 3);
        reset_in("fix_lead", 3);
        reset_in("fix_cathodic", 3);
        reset_in("fix_trail", 3);
        reset_in("fix_dead", 3);
        reset_in("fix_shorting", 3);
        reset_in("fix_sense", 3);
        reset_in("fix_dead", 0);
        @(negedge clk);
        res_hi = 1'b0;
        res_lo = 1'b1;
        reset_in("fix_anodic", 3);
        reset_in("fix_trail", 3);
        @(negedge clk);
        balance_en = 1'b0;
        res_lo = 1'b0;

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

        // printed even after a failure, which seqreset.py refuses
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
