// One edge or one pulse on the behavioural model's IN, printing every change of OUT
// vvp tb.vvp +from=0 +width=20 gives a 20 ns high pulse; +width=0 gives a single edge.
`timescale 1ns/1ps

module tb_model_edge;

    reg in = 1'b0;
    reg vddl = 1'b1;
    reg vddh = 1'b1;
    reg vss = 1'b0;
    wire out;
    reg watching = 1'b0;
    integer from;
    real width;
    realtime start;

    level_shifter block (.IN(in), .OUT(out), .VDDL(vddl), .VDDH(vddh), .VSS(vss));

    always @(out)
        if (watching)
            $display("change %.3f %b", $realtime - start, out);

    initial begin
        if (!$value$plusargs("from=%d", from) || !$value$plusargs("width=%f", width)) begin
            $display("error: give +from=0 or 1 and +width=NS");
            $finish_and_return(2);
        end
        in = from;
        // 100 us settles the model from time 0 whatever its window up to that.
        #100000;
        start = $realtime;
        $display("start %b", out);
        watching = 1'b1;
        in = !from;
        if (width > 0) begin
            #(width) in = from;
        end
        #100000;
        $display("end %b", out);
        $finish_and_return(0);
    end

endmodule
