// ======================================================================
// aldref_cal.sv  power-up offset calibration sequencer
// ======================================================================

module aldref_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       COMP,
    input  logic       RESTART,
    output logic [5:0] TRIM,
    output logic       SEARCH,
    output logic       SHIFT,
    output logic       HOLD,
    output logic       SHORT,
    output logic       RST1,
    output logic       STROBE,
    output logic       READY
);

    `include "aldref_trim_map.svh"

    // ------------------------------------------------------------------
    // States and step budget
    // ------------------------------------------------------------------
    typedef enum logic [1:0] {
        MODE_SETTLE = 2'd0,
        MODE_SEARCH = 2'd1,
        MODE_WAIT   = 2'd2,
        MODE_READY  = 2'd3
    } mode_t;

    // SETTLE and WAIT count rising edges. The search counts half cycles:
    // step 0 samples, step 1 shorts the inputs, and each bit then takes
    // three steps (release, strobe, read with the next reset).
    // WAIT lasts 8.5 us, so READY rises at 38.5 us. At ff_hot_wcs the loop
    // crosses over near 107 kHz and the code step of a +12 mV offset moves
    // VREF by about 100 mV, which takes about 7 us to come within 0.5 mV.
    localparam logic [4:0] SETTLE_LAST = 5'd10;
    localparam logic [4:0] SETTLE_HELD = 5'd4;
    localparam logic [4:0] SEARCH_LAST = 5'd18;
    localparam logic [4:0] WAIT_LAST   = 5'd8;
    localparam logic [5:0] TRIM_MID    = 6'd32;

    typedef struct packed {
        mode_t      mode;
        logic [4:0] count;
        logic [5:0] final_code;
        logic [2:0] bit_index;
        logic [5:0] trim;
        logic       search;
        logic       shift;
        logic       hold;
        logic       short_inputs;
        logic       rst1;
        logic       strobe;
        logic       ready;
    } state_t;

    function automatic state_t reset_state();
        state_t reset;
        reset              = '0;
        reset.mode         = MODE_SETTLE;
        reset.final_code   = TRIM_MID;
        reset.bit_index    = 3'd5;
        reset.trim         = TRIM_MID;
        return reset;
    endfunction

    state_t state, next_rise, next_fall;

    // ------------------------------------------------------------------
    // Start-up request
    // ------------------------------------------------------------------
    // RESTART comes from the start-up's sense comparator and has no timing
    // relation to CLK. A request can be shorter than a clock cycle, so it
    // sets restart_caught asynchronously, which holds until the first
    // rising edge with RESTART low. Two flops then resolve it before the
    // state logic reads it, two to three cycles after the request rises.
    // RST_N clears the catch too, so that no unknown reaches the SETTLE
    // count when CLK starts after RST_N.
    logic       restart_caught;
    logic [1:0] restart_sync;
    logic       restart;

    always_ff @(posedge CLK or posedge RESTART or negedge RST_N) begin
        if (!RST_N)
            restart_caught <= 1'b0;
        else if (RESTART)
            restart_caught <= 1'b1;
        else
            restart_caught <= 1'b0;
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            restart_sync <= '0;
        else
            restart_sync <= {restart_sync[0], restart_caught};
    end

    assign restart = restart_sync[1];

    // ------------------------------------------------------------------
    // Next state on either edge
    // ------------------------------------------------------------------
    // A request outside SETTLE means that the core has fallen out of its
    // operating point, so every setting returns to its reset value, READY
    // included, and SETTLE starts again. A request in SETTLE holds its count
    // at SETTLE_HELD at most, so SETTLE ends at least six cycles after the
    // last request: VREF took 5.6 us to come within 1 mV after a supply dip
    // at tt. The count is not cleared, because the request left from the
    // ramp reaches the state logic early in SETTLE.
    function automatic state_t advance(input state_t now, input logic comp, input logic request,
                                       input logic rising);
        state_t     next;
        logic [5:0] decided;
        logic [1:0] phase;
        next = now;

        if (rising && request && now.mode != MODE_SETTLE) begin
            next = reset_state();
        end else begin
            case (now.mode)
                MODE_SETTLE: begin
                    if (rising) begin
                        if (request) begin
                            next.count = (now.count < SETTLE_HELD) ? now.count + 5'd1 : SETTLE_HELD;
                        end else if (now.count == SETTLE_LAST) begin
                            next.mode                    = MODE_SEARCH;
                            next.count                   = '0;
                            next.hold                    = 1'b1;
                            next.rst1                    = 1'b1;
                            next.shift                   = 1'b1;
                            next.final_code              = TRIM_MID;
                            next.bit_index               = 3'd5;
                            {next.trim, next.search}     = aldref_search_setting(TRIM_MID);
                        end else begin
                            next.count = now.count + 5'd1;
                        end
                    end
                end

                MODE_SEARCH: begin
                    next.count = now.count + 5'd1;
                    if (now.count == 5'd0) begin
                        next.short_inputs = 1'b1;
                    end else begin
                        phase = 2'((now.count - 5'd1) % 5'd3);
                        case (phase)
                            2'd0: next.rst1   = 1'b0;
                            2'd1: next.strobe = 1'b1;
                            default: begin
                                decided                  = now.final_code;
                                decided[now.bit_index]   = comp;
                                next.strobe              = 1'b0;
                                if (now.count == SEARCH_LAST) begin
                                    next.mode         = MODE_WAIT;
                                    next.count        = '0;
                                    next.final_code   = decided;
                                    next.trim         = decided;
                                    next.search       = 1'b0;
                                    next.shift        = 1'b0;
                                    next.hold         = 1'b0;
                                    next.short_inputs = 1'b0;
                                end else begin
                                    decided[now.bit_index - 3'd1] = 1'b1;
                                    next.final_code              = decided;
                                    next.bit_index               = now.bit_index - 3'd1;
                                    next.rst1                    = 1'b1;
                                    {next.trim, next.search}     = aldref_search_setting(decided);
                                end
                            end
                        endcase
                    end
                end

                MODE_WAIT: begin
                    if (rising) begin
                        if (now.count == WAIT_LAST) begin
                            next.mode  = MODE_READY;
                            next.ready = 1'b1;
                        end else begin
                            next.count = now.count + 5'd1;
                        end
                    end
                end

                // Ready holds until reset or a start-up request
                default: ;
            endcase
        end

        return next;
    endfunction

    assign next_rise = advance(state, COMP, restart, 1'b1);
    assign next_fall = advance(state, COMP, restart, 1'b0);

    // ------------------------------------------------------------------
    // Dual-edge state register
    // ------------------------------------------------------------------
    // One register for each clock edge, and the state is their XOR. Each
    // edge writes only its own register, so every state change is a single
    // flop toggling and the outputs do not glitch.
    state_t state_rise, state_fall;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            state_rise <= reset_state();
        else
            state_rise <= next_rise ^ state_fall;
    end

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            state_fall <= '0;
        else
            state_fall <= next_fall ^ state_rise;
    end

    assign state = state_rise ^ state_fall;

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------
    assign TRIM   = state.trim;
    assign SEARCH = state.search;
    assign SHIFT  = state.shift;
    assign HOLD   = state.hold;
    assign SHORT  = state.short_inputs;
    assign RST1   = state.rst1;
    assign STROBE = state.strobe;
    assign READY  = state.ready;

endmodule
