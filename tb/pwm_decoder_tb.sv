// PWM decoder testbench
`timescale 1ps / 1ps

module pwm_decoder_tb;

    localparam int KIND_BIT = 0, KIND_DCLK = 1, KIND_RESET = 2, KIND_CHECK = 3, KIND_END = 9;

    logic       BIT = 1'b0;
    logic       DCLK = 1'b0;
    logic       RST_N = 1'b1;
    logic [7:0] DATA;
    logic       VALID;
    logic       ERR;

    pwm_decoder dut (.BIT(BIT), .DCLK(DCLK), .RST_N(RST_N), .DATA(DATA), .VALID(VALID), .ERR(ERR));

    string      path;
    integer     handle;
    integer     fields;
    logic [63:0] when;
    integer     kind, first, second, third, fourth;
    integer     checks = 0;
    integer     failures = 0;
    integer     unknown_outputs = 0;
    bit         finished = 0;

    // Count every output bit that is neither 0 nor 1
    function automatic integer unknown_bits();
        integer count = 0;
        for (int i = 0; i < 8; i++) if ($isunknown(DATA[i])) count++;
        if ($isunknown(VALID)) count++;
        if ($isunknown(ERR)) count++;
        return count;
    endfunction

    task automatic compare(input integer edge_count, input integer data, input integer valid, input integer err);
        integer unknown;
        checks++;
        unknown = unknown_bits();
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("UNKNOWN at %0.3f ns after edge %0d: DATA %b VALID %b ERR %b", $realtime / 1000.0,
                     edge_count, DATA, VALID, ERR);
        if (DATA !== data[7:0] || VALID !== valid[0] || ERR !== err[0]) begin
            failures++;
            $display("FAIL at %0.3f ns after edge %0d: DATA %h VALID %b ERR %b, expected DATA %h VALID %0d ERR %0d",
                     $realtime / 1000.0, edge_count, DATA, VALID, ERR, data[7:0], valid, err);
        end
    endtask

    initial begin
        if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events file given");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);

        // Play the events in order
        while (!finished) begin
            fields = $fscanf(handle, "%d %d %d %d %d %d\n", when, kind, first, second, third, fourth);
            if (fields != 6) $fatal(1, "event file ends without its end mark, or holds a garbled line");
            if (when < $time) $fatal(1, "event at %0d ps is earlier than the previous one", when);
            #(when - $time);
            case (kind)
                KIND_BIT:   BIT = first[0];
                KIND_DCLK:  DCLK = first[0];
                KIND_RESET: RST_N = first[0];
                KIND_CHECK: compare(first, second, third, fourth);
                KIND_END:   finished = 1;
                default: $fatal(1, "unknown event kind %0d", kind);
            endcase
        end
        $fclose(handle);

        $display("bench finished after %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
