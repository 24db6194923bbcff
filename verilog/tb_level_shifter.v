// Self-checking testbench for the behavioural level_shifter, on the convert and collapse sequences
`timescale 1ns/1ps

module tb_level_shifter;

    reg convert_in = 1'b0;
    reg convert_vddl = 1'b1;
    reg convert_vddh = 1'b1;
    wire convert_out;

    reg collapse_vddl = 1'b1;
    reg collapse_vddh = 1'b1;
    wire low_out;
    wire high_out;

    reg vss = 1'b0;

    level_shifter convert (.IN(convert_in), .OUT(convert_out), .VDDL(convert_vddl), .VDDH(convert_vddh), .VSS(vss));

    // The rated driver of the high block runs on VDDL, so its output falls with VDDL.
    level_shifter low (.IN(1'b0), .OUT(low_out), .VDDL(collapse_vddl), .VDDH(collapse_vddh), .VSS(vss));
    level_shifter high (.IN(collapse_vddl), .OUT(high_out), .VDDL(collapse_vddl), .VDDH(collapse_vddh), .VSS(vss));

    // Checks
    integer checks = 0;
    integer failures = 0;

    task check;
        input ok;
        input [8*64:1] name;
        begin
            checks = checks + 1;
            if (!ok)
                failures = failures + 1;
            $display("%s %t  %0s", ok ? "pass" : "FAIL", $realtime, name);
        end
    endtask

    // Collapse window
    reg watching = 1'b0;
    reg low_moved = 1'b0;
    reg high_moved = 1'b0;

    always @(low_out)
        if (watching)
            low_moved = 1'b1;

    always @(high_out)
        if (watching)
            high_moved = 1'b1;

    integer half;

    initial begin
        $timeformat(-6, 3, " us", 12);
        fork
            // Convert sequence
            // IN rises at period/10 and toggles every 5 us, and OUT is read 1 ns before each
            // half-period ends, as in benches/convert.spice.
            begin
                #1000;
                for (half = 1; half <= 4; half = half + 1) begin
                    convert_in = half % 2;
                    if (half == 1) begin
                        #100 check(convert_out === 1'bx, "convert: OUT unknown while the edge is in flight");
                        #4899;
                    end else
                        #4999;
                    check(convert_out === convert_in, "convert: OUT on the rail that IN asks for");
                    #1;
                end
                convert_vddh = 1'b0;
                #500 check(convert_out === 1'bx, "VDDH off: OUT unknown");
                // OUT is read at the powerup_settle limit of 2 us after VDDH is back.
                #500 convert_vddh = 1'b1;
                #2000 check(convert_out === 1'b0, "VDDH back: OUT low as IN asks");
                convert_in = 1'b1;
                #100 convert_in = 1'b0;
                #450 check(convert_out === 1'bx, "100 ns pulse on IN: OUT unknown, not lost");
                #2000 check(convert_out === 1'b0, "after the pulse: OUT low again");
                convert_in = 1'bx;
                #600 check(convert_out === 1'bx, "IN unknown: OUT unknown");
            end

            // Collapse sequence
            // VDDL is off from the start of its fall at 20 us, and OUT is judged from 21 us to
            // 1021 us, as in benches/collapse.spice.
            begin
                #20000 collapse_vddl = 1'b0;
                #1000 watching = 1'b1;
                #1000000 watching = 1'b0;
                check(!low_moved && low_out === 1'b0, "collapse: low block held low");
                check(!high_moved && high_out === 1'b1, "collapse: high block held high");
                collapse_vddh = 1'b0;
                #1000 collapse_vddh = 1'b1;
                #1000 check(high_out === 1'bx, "VDDH back with VDDL off: OUT unknown");
                collapse_vddl = 1'b1;
                #2000 check(low_out === 1'b0 && high_out === 1'b1, "VDDL back: both blocks follow IN");
            end
        join

        // Verdict
        // vvp exits 0 after $finish, so we end with $finish_and_return, Icarus's own task, which
        // also sets the exit code.
        if (failures == 0)
            $display("PASS");
        else
            $display("FAIL: %0d of %0d checks failed", failures, checks);
        $finish_and_return(failures != 0);
    end

endmodule
