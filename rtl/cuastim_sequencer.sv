`timescale 1ns/1ps

module cuastim_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trigger,
    input  logic [4:0] code,
    input  logic [7:0] width_cath,
    input  logic [7:0] width_gap,
    input  logic [7:0] width_anod,
    input  logic [7:0] width_short,
    input  logic       standby_en,
    input  logic       balance_en,
    input  logic [4:0] code_fix,
    input  logic [7:0] width_fix,
    input  logic       res_hi,
    input  logic       res_lo,
    output logic       cath,
    output logic       anod,
    output logic       shortc,
    output logic       shortr,
    output logic [4:0] dac,
    output logic       busy,
    output logic       sleep,
    output logic       sense,
    output logic       status_hi,
    output logic       status_lo
);

    typedef enum logic [3:0] {
        IDLE,
        WAKE,
        WAKE_RELEASE,
        FILL,
        FILL_DEAD,
        SETTLE,
        RELEASE,
        LEAD,
        CATHODIC,
        GAP,
        ANODIC,
        TRAIL,
        DEAD,
        SHORTING,
        SENSE
    } state_t;

    localparam logic [7:0] LEAD_CYCLES = 8'd4;

    // wake from standby: the regulator restarts from V_INT at 0 with short held,
    // then full scale into the dummy path fills PG, VBC and SNK. The fill leaves
    // PG at the full-scale bias, so short and the idle unit are held again until
    // PG has come back to the bias an awake channel rests at, and only then does
    // the pulse start with its usual release and lead.
    localparam logic [7:0] WAKE_CYCLES = 8'd10;
    localparam logic [7:0] FILL_CYCLES = 8'd2;
    localparam logic [4:0] FILL_CODE = 5'd31;
    localparam logic [7:0] SETTLE_CYCLES = 8'd8;

    // residual sense and charge balancing. A packet is code_fix x width_fix in
    // units of 10 pC, and one outside 0.25 to 4 nC could jump the whole window
    // or fail to move the residual, so such a pulse is refused
    localparam logic [7:0] SENSE_CYCLES = 8'd2;
    localparam logic [2:0] FIX_LIMIT = 3'd4;
    localparam logic [12:0] PACKET_MIN = 13'd25;
    localparam logic [12:0] PACKET_MAX = 13'd400;

    state_t     state, state_next;
    logic [7:0] count, count_next;

    logic       trigger_meta, trigger_sync, trigger_last;
    logic       start;
    logic [12:0] packet;
    logic       packet_ok;

    logic [4:0] code_held, code_fix_held;
    logic [7:0] cath_held, gap_held, anod_held, short_held, fix_held;
    logic       balance_held;

    // in a correction, and the number started in this pulse
    logic       fixing, fixing_next;
    logic [2:0] fixes, fixes_next;

    // trigger synchroniser and edge detect
    // every flop resets to 1 so that a trigger held high through reset or
    // power-up starts nothing until it has been low
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trigger_meta <= 1'b1;
            trigger_sync <= 1'b1;
            trigger_last <= 1'b1;
        end else begin
            trigger_meta <= trigger;
            trigger_sync <= trigger_meta;
            trigger_last <= trigger_sync;
        end
    end

    // the zero-width and packet checks see the same samples that are latched below
    assign packet = code_fix * width_fix;
    assign packet_ok = !balance_en || (packet >= PACKET_MIN && packet <= PACKET_MAX);
    assign start = (state == IDLE) && trigger_sync && !trigger_last
                   && (width_cath != 8'd0) && (width_anod != 8'd0) && packet_ok;

    // pulse settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_held     <= 5'd0;
            cath_held     <= 8'd0;
            gap_held      <= 8'd0;
            anod_held     <= 8'd0;
            short_held    <= 8'd0;
            balance_held  <= 1'b0;
            code_fix_held <= 5'd0;
            fix_held      <= 8'd0;
        end else if (start) begin
            code_held     <= code;
            cath_held     <= width_cath;
            gap_held      <= width_gap;
            anod_held     <= width_anod;
            short_held    <= width_short;
            balance_held  <= balance_en;
            code_fix_held <= code_fix;
            fix_held      <= width_fix;
        end
    end

    // phase sequence
    always_comb begin
        state_next  = state;
        count_next  = (count != 8'd0) ? count - 8'd1 : 8'd0;
        fixing_next = fixing;
        fixes_next  = fixes;

        case (state)
            IDLE: begin
                fixing_next = 1'b0;
                fixes_next  = 3'd0;
                if (start && sleep) begin
                    state_next = WAKE;
                    count_next = WAKE_CYCLES - 8'd1;
                end else if (start) begin
                    state_next = RELEASE;
                end
            end
            WAKE:
                if (count == 8'd0)
                    state_next = WAKE_RELEASE;
            WAKE_RELEASE: begin
                state_next = FILL;
                count_next = FILL_CYCLES - 8'd1;
            end
            FILL:
                if (count == 8'd0)
                    state_next = FILL_DEAD;
            FILL_DEAD: begin
                state_next = SETTLE;
                count_next = SETTLE_CYCLES - 8'd1;
            end
            SETTLE:
                if (count == 8'd0)
                    state_next = RELEASE;
            RELEASE: begin
                state_next = LEAD;
                count_next = LEAD_CYCLES - 8'd1;
            end
            // a correction is cathodic after a high residual, since a cathodic
            // phase lowers CH, and anodic after a low one
            LEAD:
                if (count == 8'd0) begin
                    if (!fixing) begin
                        state_next = CATHODIC;
                        count_next = cath_held - 8'd1;
                    end else if (status_hi) begin
                        state_next = CATHODIC;
                        count_next = fix_held - 8'd1;
                    end else begin
                        state_next = ANODIC;
                        count_next = fix_held - 8'd1;
                    end
                end
            CATHODIC:
                if (count == 8'd0 && fixing) begin
                    state_next = TRAIL;
                end else if (count == 8'd0) begin
                    state_next = GAP;
                    count_next = (gap_held != 8'd0) ? gap_held - 8'd1 : 8'd0;
                end
            GAP:
                if (count == 8'd0) begin
                    state_next = ANODIC;
                    count_next = anod_held - 8'd1;
                end
            ANODIC:
                if (count == 8'd0)
                    state_next = TRAIL;
            TRAIL:
                state_next = DEAD;
            // one cycle with dac and short both low, so that the balance
            // switches never close while a source still carries current
            DEAD:
                if (short_held != 8'd0) begin
                    state_next = SHORTING;
                    count_next = short_held - 8'd1;
                end else begin
                    state_next = SENSE;
                    count_next = SENSE_CYCLES - 8'd1;
                end
            SHORTING:
                if (count == 8'd0) begin
                    state_next = SENSE;
                    count_next = SENSE_CYCLES - 8'd1;
                end
            // res_hi and res_lo are read on the edge that ends the sense, where
            // the status flops take them too
            SENSE:
                if (count == 8'd0) begin
                    if (balance_held && (res_hi != res_lo) && (fixes != FIX_LIMIT)) begin
                        state_next  = RELEASE;
                        fixing_next = 1'b1;
                        fixes_next  = fixes + 3'd1;
                    end else begin
                        state_next = IDLE;
                    end
                end
            default:
                state_next = IDLE;
        endcase
    end

    // outputs are decoded from the next state so that every port is a flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= 8'd0;
            fixing    <= 1'b0;
            fixes     <= 3'd0;
            cath      <= 1'b0;
            anod      <= 1'b0;
            shortc    <= 1'b1;
            shortr    <= 1'b1;
            dac       <= 5'd0;
            busy      <= 1'b0;
            sleep     <= 1'b0;
            sense     <= 1'b0;
            status_hi <= 1'b0;
            status_lo <= 1'b0;
        end else begin
            state  <= state_next;
            count  <= count_next;
            fixing <= fixing_next;
            fixes  <= fixes_next;
            cath   <= (state_next == CATHODIC);
            anod   <= (state_next == ANODIC);
            // SHORTC alone opens in the sense, so that CH shows the residual
            shortc <= (state_next == IDLE) || (state_next == WAKE)
                      || (state_next == SETTLE) || (state_next == SHORTING);
            shortr <= (state_next == IDLE) || (state_next == WAKE)
                      || (state_next == SETTLE) || (state_next == SHORTING)
                      || (state_next == SENSE);
            dac    <= (state_next == FILL) ? FILL_CODE
                      : (state_next == LEAD || state_next == CATHODIC
                         || state_next == GAP || state_next == ANODIC
                         || state_next == TRAIL) ? (fixing_next ? code_fix_held : code_held)
                      : 5'd0;
            busy   <= (state_next != IDLE);
            sense  <= (state_next == SENSE);
            if (state == SENSE && count == 8'd0) begin
                status_hi <= res_hi;
                status_lo <= res_lo;
            end
            // standby_en is read on the way into idle; once asleep the channel
            // stays asleep until the next trigger wakes it
            sleep <= (state_next == IDLE) && (standby_en || sleep);
        end
    end

endmodule
