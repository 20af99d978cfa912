// Reset test of felt_scan with felt_ctrl inside: every input unknown, then rst_n asserted.
`timescale 1ns / 1ps

module felt_scan_reset_tb;

    logic             clk, rst_n, start, single, cmp;
    logic [3:0]       mask;
    logic [1:0]       channel;
    logic [5:0]       nramp;
    logic [3:0]       on, park, err_open, err_short, fault_mask;
    logic [3:0][23:0] count;
    logic             scan_done, busy, rst, sel;
    logic [1:0]       dly;

    felt_scan dut (.*);

    // UNKNOWN OUTPUTS
    // An output counts once, however many of its bits are X or Z, at however many checks.
    localparam int OUTPUTS = 11;
    bit [OUTPUTS-1:0] unknown = '0;

    task automatic look(input string when);
        string name, value;
        bit    bad;
        for (int k = 0; k < OUTPUTS; k++) begin
            case (k)
                0: begin name = "on";         value = $sformatf("%b", on);         bad = $isunknown(on);         end
                1: begin name = "park";       value = $sformatf("%b", park);       bad = $isunknown(park);       end
                2: begin name = "count";      value = $sformatf("%h", count);      bad = $isunknown(count);      end
                3: begin name = "err_open";   value = $sformatf("%b", err_open);   bad = $isunknown(err_open);   end
                4: begin name = "err_short";  value = $sformatf("%b", err_short);  bad = $isunknown(err_short);  end
                5: begin name = "fault_mask"; value = $sformatf("%b", fault_mask); bad = $isunknown(fault_mask); end
                6: begin name = "scan_done";  value = $sformatf("%b", scan_done);  bad = $isunknown(scan_done);  end
                7: begin name = "busy";       value = $sformatf("%b", busy);       bad = $isunknown(busy);       end
                8: begin name = "rst";        value = $sformatf("%b", rst);        bad = $isunknown(rst);        end
                9: begin name = "sel";        value = $sformatf("%b", sel);        bad = $isunknown(sel);        end
                default: begin name = "dly";  value = $sformatf("%b", dly);        bad = $isunknown(dly);        end
            endcase
            if (bad) begin
                unknown[k] = 1'b1;
                $display("UNKNOWN: %s is %s %s", name, value, when);
            end
        end
    endtask

    initial begin
        // INPUTS UNKNOWN
        clk     = 1'bx;
        rst_n   = 1'bx;
        start   = 1'bx;
        mask    = 'x;
        single  = 1'bx;
        channel = 'x;
        nramp   = 'x;
        cmp     = 1'bx;
        #10;

        // RESET WITH THE CLOCK UNKNOWN
        rst_n = 1'b0;
        #10 look("after rst_n fell, the clock unknown");

        // CLOCK EDGES IN RESET
        clk = 1'b0;
        repeat (8) #10 clk = ~clk;
        #5 look("after 4 clocks in reset");

        $display("summary outputs=%0d unknown_outputs=%0d", OUTPUTS, $countones(unknown));
        $finish;
    end

endmodule
