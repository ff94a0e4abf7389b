`timescale 1ps / 1ps

// Self-checking bench of tdc_readout against vectors from legtdc.readout's model.
module tb_tdc_readout;
    logic        clk = 1'b0, rst_n = 1'b1, start_ev = 1'b0, stop_ev = 1'b0;
    logic [15:0] qs = '0, qp = '0;
    logic [3:0]  rs = '0, fs = '0, rp = '0, fp = '0;
    logic [8:0]  code;
    logic        valid, ovf;

    logic [15:0] taps;
    logic [4:0]  fine;

    tdc_readout dut (.*);
    tdc_fine_code encoder (.taps(taps), .fine(fine));

    integer clock_phase = 0;
    initial begin
        void'($value$plusargs("clock_phase=%d", clock_phase));
        #(clock_phase);
        forever #5000 clk = ~clk;
    end

    integer failures = 0, fine_cases = 0, conversions = 0;
    integer fd, count, wanted, tolerance, distance;
    string  path;

    // open the vector file named by +NAME=path into fd; a missing one counts as a failure
    function automatic bit open_vectors(string name);
        if (!$value$plusargs({name, "=%s"}, path)) begin
            $display("no +%s vector file", name);
            failures++;
            return 0;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("cannot open %s", path);
            failures++;
            return 0;
        end
        return 1;
    endfunction

    // fine encoder, bubbles within a tolerance
    task automatic check_fine();
        if (!open_vectors("fine")) return;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%h %d %d\n", taps, wanted, tolerance);
            if (count != 3) begin
                $display("garbled line in %s", path);
                failures++;
                break;
            end
            #1;
            distance = (int'(fine) - wanted + 32) % 32;
            if (distance > 16) distance = 32 - distance;
            if (distance > tolerance) begin
                $display("FAIL fine taps=%h code=%0d expected %0d within %0d", taps, fine, wanted, tolerance);
                failures++;
            end
            fine_cases++;
        end
        $fclose(fd);
    endtask

    // one event pulse with its bank contents a clock-to-output delay later
    task automatic fire_start(input longint at, input logic [15:0] bank, input logic [3:0] r, input logic [3:0] f);
        if (at < 0) return;
        #(at - $time);
        start_ev = 1'b1;
        #300 qs = bank; rs = r; fs = f;
        #4700 start_ev = 1'b0;
    endtask

    task automatic fire_stop(input longint at, input logic [15:0] bank, input logic [3:0] r, input logic [3:0] f);
        if (at < 0) return;
        #(at - $time);
        stop_ev = 1'b1;
        #300 qp = bank; rp = r; fp = f;
        #4700 stop_ev = 1'b0;
    endtask

    // whole conversions, times in ps
    longint      check_at, start_at, extra_at, stop_at;
    logic [15:0] qs_v, qp_v;
    logic [3:0]  rs_v, fs_v, rp_v, fp_v;
    integer      code_v, valid_v, ovf_v;

    // every result comes with its own VALID rising edge
    logic valid_rose = 1'b0;
    always @(posedge valid) valid_rose = 1'b1;

    task automatic check_conversions();
        if (!open_vectors("conv")) return;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%d %d %d %d %h %h %h %h %h %h %d %d %d\n", check_at, start_at, extra_at, stop_at,
                            qs_v, qp_v, rs_v, fs_v, rp_v, fp_v, code_v, valid_v, ovf_v);
            if (count != 13) begin
                $display("garbled line in %s", path);
                failures++;
                break;
            end
            valid_rose = 1'b0;
            fork
                fire_start(start_at, qs_v, rs_v, fs_v);
                fire_start(extra_at, qs_v, rs_v, fs_v);
                fire_stop(stop_at, qp_v, rp_v, fp_v);
            join
            #(check_at - $time);
            if (valid !== valid_v[0] || ovf !== ovf_v[0] || (code_v >= 0 && code !== code_v[8:0])
                    || (valid_v[0] && !valid_rose)) begin
                $display("FAIL conversion at %0d ps: start %0d stop %0d gave code %0d valid %b ovf %b rose %b, expected %0d %0d %0d",
                         check_at, start_at, stop_at, code, valid, ovf, valid_rose, code_v, valid_v, ovf_v);
                failures++;
            end
            conversions++;
        end
        $fclose(fd);
    endtask

    // A reset that starts low has no falling edge for the event flags.
    initial begin
        #1 rst_n = 1'b0;
        check_fine();
        #20000 rst_n = 1'b1;
        check_conversions();
        $display("fine_cases = %0d", fine_cases);
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
