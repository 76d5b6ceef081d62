// ======================================================================
// aldref_cal_cosim.sv  aldref_cal packed for ngspice d_cosim
// ======================================================================

// vlnggen lists ports in its own order, so every signal travels in one
// input and one output vector. Bit order, MSB first as on the d_cosim line:
//   INPUTS  = {CLK, RST_N, COMP, RESTART}
//   OUTPUTS = {TRIM[5:0], SEARCH, SHIFT, HOLD, SHORT, RST1, STROBE, READY}

module aldref_cal_cosim (
    input  logic [3:0]  INPUTS,
    output logic [12:0] OUTPUTS
);

    logic [5:0] trim;
    logic       search, shift, hold, short_inputs, rst1, strobe, ready;

    aldref_cal core (
        .CLK     (INPUTS[3]),
        .RST_N   (INPUTS[2]),
        .COMP    (INPUTS[1]),
        .RESTART (INPUTS[0]),
        .TRIM    (trim),
        .SEARCH  (search),
        .SHIFT   (shift),
        .HOLD    (hold),
        .SHORT   (short_inputs),
        .RST1    (rst1),
        .STROBE  (strobe),
        .READY   (ready)
    );

    // At time zero the Verilated model finds RST_N already low and sees no
    // falling edge, so the reset values are forced here while RST_N is low.
    // This is what the asynchronous reset of the flops does in silicon.
    always_comb begin
        if (INPUTS[2])
            OUTPUTS = {trim, search, shift, hold, short_inputs, rst1, strobe, ready};
        else
            OUTPUTS = {6'd32, 7'b0000000};
    end

endmodule
