// Reset test of felt_ctrl: every input unknown, then rst_n asserted.
`timescale 1ns / 1ps

module felt_reset_tb;

    logic        clk, rst_n, start, cmp;
    logic [5:0]  nramp;
    logic        rst, sel, done, busy, err_open, err_short;
    logic [1:0]  dly;
    logic [23:0] count;

    felt_ctrl dut (.*);

    // UNKNOWN OUTPUTS
    // An output counts once, however many of its bits are X or Z, at however many checks.
    bit [7:0] unknown = '0;

    task automatic look(input string when);
        string name, value;
        bit    bad;
        for (int k = 0; k < 8; k++) begin
            case (k)
                0: begin name = "rst";       value = $sformatf("%b", rst);       bad = $isunknown(rst);       end
                1: begin name = "sel";       value = $sformatf("%b", sel);       bad = $isunknown(sel);       end
                2: begin name = "dly";       value = $sformatf("%b", dly);       bad = $isunknown(dly);       end
                3: begin name = "count";     value = $sformatf("%h", count);     bad = $isunknown(count);     end
                4: begin name = "done";      value = $sformatf("%b", done);      bad = $isunknown(done);      end
                5: begin name = "busy";      value = $sformatf("%b", busy);      bad = $isunknown(busy);      end
                6: begin name = "err_open";  value = $sformatf("%b", err_open);  bad = $isunknown(err_open);  end
                default: begin name = "err_short"; value = $sformatf("%b", err_short); bad = $isunknown(err_short); end
            endcase
            if (bad) begin
                unknown[k] = 1'b1;
                $display("UNKNOWN: %s is %s %s", name, value, when);
            end
        end
    endtask

    initial begin
        // INPUTS UNKNOWN
        clk   = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        nramp = 'x;
        cmp   = 1'bx;
        #10;

        // RESET WITH THE CLOCK UNKNOWN
        rst_n = 1'b0;
        #10 look("after rst_n fell, the clock unknown");

        // CLOCK EDGES IN RESET
        clk = 1'b0;
        repeat (8) #10 clk = ~clk;
        #5 look("after 4 clocks in reset");

        $display("summary outputs=8 unknown_outputs=%0d", $countones(unknown));
        $finish;
    end

endmodule
