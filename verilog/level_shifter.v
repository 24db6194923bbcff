// Behavioural model of level_shifter, with each supply pin as a logic level that is 1 while the supply
// is present. OUT follows IN after the rated delay, goes x while VDDH is off, and holds its state while
// VDDL is off. Every pin change opens a request, and a request lands only if no later one has opened
// within the delay.
`timescale 1ns/1ps

module level_shifter (
    input IN,
    output OUT,
    input VDDL,
    input VDDH,
    input VSS
);

    parameter DELAY = 500;

    reg state = 1'bx;
    reg target = 1'bx;
    integer request = 0;
    integer landed = 0;

    assign OUT = state;

    // Requests
    // The block evaluates once before its first wait, so the levels that a testbench sets at time 0
    // are seen whichever process runs first.
    // An input pulse shorter than DELAY is lost (inertial), since the next request supersedes it.
    // With VDDL off nothing is scheduled and an edge still in flight is dropped, so OUT holds.
    // When VDDH returns with VDDL still off, OUT stays x until VDDL is back, as the latch has no
    // defined state.
    // IN at x or z with VDDL on, or VDDL itself at x or z, makes OUT x after the delay.
    always begin
        request = request + 1;
        if (VDDH !== 1'b1 || VSS !== 1'b0)
            state = 1'bx;
        else if (VDDL !== 1'b0) begin
            target = (VDDL === 1'b1 && (IN === 1'b0 || IN === 1'b1)) ? IN : 1'bx;
            landed <= #(DELAY) request;
        end
        @(IN or VDDL or VDDH or VSS);
    end

    // Landing
    always @(landed)
        if (landed == request)
            state = target;

endmodule
