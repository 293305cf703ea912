// tb_activity: the controller's gate-level netlist (the flow's final netlist, its cells read
// from the kit's Liberty functions by Yosys: flow/run_flow.sh) through rx's calibration and
// data, for the logic's switching activity; dumps activity.vcd into the flow's folder (+vcd=PATH) over the data part
// (cycles 32 to 64, 320 to 650 ns; rx's power_mw averages 320 to 640 ns) for OpenSTA's power
// report.
// Stimulus as in the rx bench (benches/rx.sp): CLK 100 MHz rising at 0, 10, 20 ns..., EN
// rising at 7 ns. Comparator model: cmp changes 0.3 ns after each CLK fall; while CAL is
// high it is 1 when the trim code is below 32.4 (a zero-level 0.4 LSB above the null at code
// 32: the search ends at 32, as rx's does at typical), while CAL is low it is the window's
// data bit, rx's 32 bits (benches/rx_stimulus.inc) in cycles 32 to 63, 0 around them.
// Prints gate_trim_code (at 300 ns), gate_t_valid_ns (EN to VALID) and gate_dout_errors
// (DOUT 5 ns after each register edge against the window's bit, VALID low counting as an
// error, from the decision at VALID's rise on: window 26's, an empty one, read at 275 ns
// after VALID's rise at the 27th CLK edge (architecture, Timing; design review H1), then
// the empty windows 27 to 31 and the 32 data bits).
`timescale 1ns/1ps
module tb_activity;
    localparam logic [31:0] BITS = 32'b11011110110001101001011101110011;  // bit 31 is cycle 32's
    logic clk = 1'b1, en, cmp = 1'b0;
    wire [5:0] trim;
    wire cal, valid, dout;
    autir_cal dut (.clk(clk), .en(en), .cmp(cmp), .trim(trim), .cal(cal), .valid(valid), .dout(dout));

    always #5 clk = ~clk;
    // EN low from the start as in rx; the zero-delay model's registers see their reset only
    // on an edge, so EN starts high for the first nanosecond (CLK high, no edge meanwhile)
    initial begin
        en = 1'b1;
        #1 en = 1'b0;
        #6 en = 1'b1;
    end

    function automatic logic bit_of(input integer cycle);
        bit_of = (cycle >= 32 && cycle < 64) ? BITS[31 - (cycle - 32)] : 1'b0;
    endfunction

    integer cycle;
    always @(negedge clk) begin
        cycle = $rtoi($realtime / 10.0);
        #0.3 cmp = cal ? (trim <= 6'd32) : bit_of(cycle);
    end

    real t_valid;
    initial t_valid = -1.0;
    always @(posedge valid) if (t_valid < 0) t_valid = $realtime;

    integer w, errors;
    logic [5:0] code_300;
    string vcd_path;
    initial begin
        #300 code_300 = trim;
        // the run's folder gives the file: +vcd=PATH (flow/run_flow.sh)
        if (!$value$plusargs("vcd=%s", vcd_path)) vcd_path = "build/flow/activity.vcd";
        #20 $dumpfile(vcd_path);
        $dumpvars(0, dut);
    end
    initial begin
        errors = 0;
        for (w = 26; w < 64; w = w + 1) begin
            #(((w + 1) * 10 + 5) - $realtime);
            if (valid !== 1'b1 || dout !== bit_of(w)) errors = errors + 1;
        end
        #(650 - $realtime);
        $display("gate_trim_code = %0d", code_300);
        $display("gate_t_valid_ns = %0.3f", t_valid - 7.0);
        $display("gate_dout_errors = %0d", errors);
        $finish;
    end
endmodule
