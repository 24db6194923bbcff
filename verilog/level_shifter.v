// Behavioural model of level_shifter, with each supply pin as a logic level that is 1 while the supply
// is present. After an IN edge OUT goes x at the block's fastest edge and takes IN at its slowest, so a
// pulse on IN shows on OUT as x or as the pulse and is never lost. OUT goes x while VDDH is off and holds
// its state while VDDL is off.
`timescale 1ns/1ps

module level_shifter (
    input IN,
    output OUT,
    input VDDL,
    input VDDH,
    input VSS
);

    // Edge window in ns
    // The fastest and the slowest edge of the extracted block over VDDL 0.35 V to 1.2 V at tt, ss and ff
    // at 27 C, each taken out to the 3 sigma spread of 40 mismatch samples and rounded outwards
    // (reports/model_timing.md). A design that holds VDDL in a narrower range may set the window of that
    // range from the same report.
    parameter real FASTEST = 1.0;
    parameter real SLOWEST = 1600;

    reg state = 1'bx;
    reg target = 1'bx;
    reg moving = 1'b0;
    integer request = 0;
    integer dropped = 0;
    integer opened = 0;
    integer landed = 0;

    assign OUT = state;

    // Requests
    // The block evaluates once before its first wait, so the levels that a testbench sets at time 0
    // are seen whichever process runs first.
    // Each later request moves the landing on, so OUT stays x until SLOWEST after the last edge.
    // An IN change that asks for the present state opens nothing unless an edge is in flight, so a
    // pulse that returns within the window still gives x.
    // With VDDL off nothing is scheduled and every request still in flight is dropped, so OUT holds.
    // When VDDH returns with VDDL still off, OUT stays x until VDDL is back, as the latch has no
    // defined state.
    // IN at x or z with VDDL on, or VDDL itself at x or z, makes OUT x.
    always begin
        request = request + 1;
        if (VDDH !== 1'b1 || VSS !== 1'b0) begin
            state = 1'bx;
            moving = 1'b0;
            dropped = request;
        end else if (VDDL === 1'b0) begin
            moving = 1'b0;
            dropped = request;
        end else begin
            target = (VDDL === 1'b1 && (IN === 1'b0 || IN === 1'b1)) ? IN : 1'bx;
            if (moving || target !== state) begin
                moving = 1'b1;
                opened <= #(FASTEST) request;
                landed <= #(SLOWEST) request;
            end
        end
        @(IN or VDDL or VDDH or VSS);
    end

    // Window opens
    always @(opened)
        if (opened > dropped)
            state = 1'bx;

    // Landing
    always @(landed)
        if (landed == request && landed > dropped) begin
            state = target;
            moving = 1'b0;
        end

endmodule
