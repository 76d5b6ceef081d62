// ======================================================================
// aldref_cal.sv  power-up offset calibration sequencer
// ======================================================================

module aldref_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       COMP,
    output logic [5:0] TRIM,
    output logic       SEARCH,
    output logic       HOLD,
    output logic       SHORT,
    output logic       RST1,
    output logic       STROBE,
    output logic       READY
);

    `include "aldref_trim_map.svh"

    // ------------------------------------------------------------------
    // States and cycle budget
    // ------------------------------------------------------------------
    typedef enum logic [2:0] {
        STATE_SETTLE  = 3'd0,
        STATE_SAMPLE  = 3'd1,
        STATE_SHORT   = 3'd2,
        STATE_SAR     = 3'd3,
        STATE_CLOSE   = 3'd4,
        STATE_WAIT    = 3'd5,
        STATE_READY   = 3'd6
    } state_t;

    localparam logic [3:0] SETTLE_LAST = 4'd4;
    localparam logic [3:0] SAR_LAST    = 4'd11;
    localparam logic [3:0] WAIT_LAST   = 4'd5;
    localparam logic [5:0] TRIM_MID    = 6'd32;

    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;

    // Two cycles a bit, MSB first
    assign bit_index = 3'd5 - count[3:1];

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state  <= STATE_SETTLE;
            count  <= '0;
            TRIM   <= TRIM_MID;
            SEARCH <= 1'b0;
            HOLD   <= 1'b0;
            SHORT  <= 1'b0;
            RST1   <= 1'b0;
            READY  <= 1'b0;
        end else begin
            case (state)
                STATE_SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        state <= STATE_SAMPLE;
                        count <= '0;
                        HOLD  <= 1'b1;
                        RST1  <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                STATE_SAMPLE: begin
                    state  <= STATE_SHORT;
                    SHORT  <= 1'b1;
                    SEARCH <= 1'b1;
                end

                STATE_SHORT: begin
                    state <= STATE_SAR;
                    count <= '0;
                end

                STATE_SAR: begin
                    if (!count[0]) begin
                        RST1  <= 1'b0;
                        count <= count + 4'd1;
                    end else if (count != SAR_LAST) begin
                        TRIM[bit_index]        <= COMP;
                        TRIM[bit_index - 3'd1] <= 1'b1;
                        RST1                   <= 1'b1;
                        count                  <= count + 4'd1;
                    end else begin
                        state  <= STATE_CLOSE;
                        count  <= '0;
                        TRIM   <= aldref_trim_map({TRIM[5:1], COMP});
                        SEARCH <= 1'b0;
                        HOLD   <= 1'b0;
                        SHORT  <= 1'b0;
                    end
                end

                STATE_CLOSE: begin
                    state <= STATE_WAIT;
                    count <= '0;
                end

                STATE_WAIT: begin
                    if (count == WAIT_LAST) begin
                        state <= STATE_READY;
                        count <= '0;
                        READY <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // Ready holds until reset
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Latch strobe
    // ------------------------------------------------------------------
    // Clocked on the falling edge, so the latch evaluates from the middle of
    // each decision cycle until the middle of the next one and the read on
    // the rising edge always sees a settled decision.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            STROBE <= 1'b0;
        end else begin
            STROBE <= (state == STATE_SAR) && count[0];
        end
    end

endmodule
