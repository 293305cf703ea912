// autir_cal: offset calibration controller of the AUTIR receiver.
//
// After EN it waits a fixed time for bias, then runs a successive-approximation
// search of the 6-bit trim DAC over empty windows until the integrated zero-level
// nulls at the comparator, drops CAL, and raises VALID once the first window with the
// threshold's charge has been decided; from then on DOUT is the decision of window n,
// registered at the CLK rising edge after it.
//
// Timing (AUTIR architecture, Timing). A code set at a CLK rising edge acts on that
// cycle's window; the comparator latches at the falling edge and holds CMP, which
// this logic reads at the next rising edge. The comparator's threshold plate takes its
// charge during the dump that ends the cycle before the window, so a window has the
// threshold only when CAL was already low in the cycle before it. Edges counted from EN
// rising, E1 the first rising edge of the gated CLK (if EN rises while the pin CLK is
// high, the pin gate's output rises with EN; the first flop may miss that edge, which
// costs at most the same one cycle of phase):
//   E1, E2      reset synchroniser; the state machine runs from E3
//   E2 .. E12   bias wait, 10 cycles, trim = 32, CAL high
//   E12 .. E25  13 search windows (codes set at E12 .. E24, read at E13 .. E25):
//                 bits 5, 4, 3, 2           one window each
//                 redundancy (code - 2) + 4 majority of three
//                 bit 1, bit 0              majority of three each
//   E25         final code, CAL low (half-LSB cell off from window E25 on)
//   E26         window E25's decision dropped: its threshold plate was charged in
//               the dump of cycle E24, while CAL was still high, so it decided at the
//               bare zero-level (design review H1); DOUT stays low
//   E27         VALID high; DOUT = decision of window E26, the first with the
//               threshold on and the half-LSB cell off (an empty window)
// VALID rises at the 27th CLK rising edge after EN: 260 ns plus the CLK phase at
// EN (0 to 10 ns) plus clock-to-output, against the 300 ns row. Every DOUT sampled
// while VALID is high is a decision of a window with the threshold on and the
// half-LSB cell off.
//
// Redundancy (a design-review fix: one noisy coarse decision otherwise leaves
// 1.5 LSB): after bit 2 the kept code C (a multiple of 4) is lowered to
// max(C - 2, 0) and the 4-LSB step is repeated by majority of three, so the fine
// steps search [C - 2, C + 6) and a coarse decision made wrong within about 2 LSB
// of its boundary is recovered. Trial codes are clamped to 63.
//
// CAL is high from reset through the whole search (threshold off, half-LSB rounding
// cell on); DOUT is low until VALID. EN low resets everything asynchronously.
`timescale 1ns/1ps

module autir_cal (
    input  logic       clk,    // gated 100 MHz CLK (EN AND CLK at the pin)
    input  logic       en,     // asynchronous enable, high = on
    input  logic       cmp,    // comparator's held decision: 1 = level above zero
    output logic [5:0] trim,   // trim DAC code, 32 = zero trim
    output logic       cal,    // high during the search
    output logic       valid,  // high once calibration is done
    output logic       dout    // decision of the previous window while VALID
);

    localparam logic [1:0] S_WAIT = 2'd0,  // bias wait
                           S_SAR  = 2'd1,  // search windows
                           S_LAST = 2'd2,  // final code, CAL low, two cycles
                           S_RUN  = 2'd3;  // VALID, DOUT follows CMP

    // Reset: EN low clears every flop asynchronously; the two-flop synchroniser
    // releases the state machine at the second CLK edge after EN rises (the flops
    // stay in synchronous reset until then, so EN's asynchronous rise is harmless).
    // The release is written as the 'if' branch so that a synchroniser still
    // unknown at start (a simulator that never saw EN fall) reads as reset.
    logic [1:0] sync;
    always_ff @(posedge clk or negedge en)
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    wire run = sync[1];

    logic [1:0] state;
    logic [3:0] cnt;    // wait cycles 0..9, search window 0..12, then 13, 14 in S_LAST
    logic [5:0] acc;    // code kept so far
    logic [1:0] ones;   // '1' decisions so far in a majority group

    // Search schedule by window index: step added to the kept code for the trial.
    // Windows 0..3: bits 5..2; 4..6: redundancy (+4); 7..9: bit 1; 10..12: bit 0.
    function automatic logic [5:0] step_of(input logic [3:0] w);
        case (w)
            4'd0:                 step_of = 6'd32;
            4'd1:                 step_of = 6'd16;
            4'd2:                 step_of = 6'd8;
            4'd3, 4'd4, 4'd5, 4'd6: step_of = 6'd4;
            4'd7, 4'd8, 4'd9:     step_of = 6'd2;
            default:              step_of = 6'd1;
        endcase
    endfunction

    // Trial code, clamped to 63.
    function automatic logic [5:0] trial(input logic [5:0] base, input logic [5:0] step);
        logic [6:0] s;
        s = {1'b0, base} + {1'b0, step};
        trial = s[6] ? 6'd63 : s[5:0];
    endfunction

    // Decision for the window that just ended (read at this edge).
    wire single   = (cnt <= 4'd3);
    wire last3    = (cnt == 4'd6) || (cnt == 4'd9) || (cnt == 4'd12);
    wire majority = (ones + {1'b0, cmp}) >= 2'd2;
    wire keep     = single ? cmp : majority;
    wire [5:0] kept   = keep ? trim : acc;
    // After bit 2 the kept code is lowered by 2 (not below 0) for the redundancy step.
    wire [5:0] base   = (cnt == 4'd3) ? ((kept >= 6'd2) ? kept - 6'd2 : 6'd0) : kept;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state <= S_WAIT;
            cnt   <= 4'd0;
            acc   <= 6'd0;
            ones  <= 2'd0;
            trim  <= 6'd32;
            cal   <= 1'b1;
            valid <= 1'b0;
            dout  <= 1'b0;
        end else if (run) begin
            case (state)
                S_WAIT: begin
                    // trim stays 32: the first search window (bit 5) sees code 32
                    if (cnt == 4'd9) begin
                        state <= S_SAR;
                        cnt   <= 4'd0;
                    end else begin
                        cnt <= cnt + 4'd1;
                    end
                end
                S_SAR: begin
                    if (single || last3) begin
                        // a decision is complete: keep or drop the trial, set the next
                        acc  <= base;
                        ones <= 2'd0;
                        if (cnt == 4'd12) begin
                            trim  <= base;
                            cal   <= 1'b0;
                            state <= S_LAST;
                        end else begin
                            trim <= trial(base, step_of(cnt + 4'd1));
                        end
                    end else begin
                        // first or second window of a majority group: count, code held
                        ones <= ones + {1'b0, cmp};
                    end
                    cnt <= cnt + 4'd1;
                end
                S_LAST: begin
                    // cnt 13 (E26): window E25 had no threshold; its decision is dropped.
                    // cnt 14 (E27): window E26 had the threshold: VALID, DOUT follows CMP.
                    if (cnt == 4'd14) begin
                        valid <= 1'b1;
                        dout  <= cmp;
                        state <= S_RUN;
                    end else begin
                        cnt <= cnt + 4'd1;
                    end
                end
                default: begin  // S_RUN
                    dout <= cmp;
                end
            endcase
        end else begin
            // synchronous reset until the synchroniser releases
            state <= S_WAIT;
            cnt   <= 4'd0;
            acc   <= 6'd0;
            ones  <= 2'd0;
            trim  <= 6'd32;
            cal   <= 1'b1;
            valid <= 1'b0;
            dout  <= 1'b0;
        end
    end

endmodule
