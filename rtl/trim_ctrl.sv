// Production offset trim of the filter by successive approximation on the comparator's sign, run once with the
// comparator's inputs straight and once swapped, so that the comparator's own offset cancels in the mean of the
// two codes. On start we raise cal, so that the input capacitors sample vcm, wait N0 periods and search the six
// bits with one decision every N periods. The rounded mean (A + B + 1) >> 1 of the two searches is latched as
// trim_code and drives the DAC while cal drops and done rises, unless a fused code is valid.
`timescale 1ns / 1ps
module trim_ctrl #(
    parameter int N0 = 32,   // periods from cal rising to the first decision window's start
    parameter int N  = 32,   // periods per decision (the filter's settling after a code step)
    parameter int VOTES = 9  // strobes a decision in the window's last periods, odd and at most N - 1
) (
    input  logic       clk,
    input  logic       rst_n,        // asynchronous reset, active low
    input  logic       start,        // a rising edge starts a trim
    input  logic       cmp_out,      // comparator decision, held between strobes
    input  logic       fuse_valid,   // the fuses hold a code
    input  logic [5:0] fuse_code,
    output logic       cal,
    output logic       swap,
    output logic       cmp_clk,      // strobe enable for the current period, which the macro strobes in ph1
    output logic [5:0] code,         // to the trim DAC (t5..t0)
    output logic [5:0] trim_code,    // the latched result, for the tester to read and fuse
    output logic       done
);
    typedef enum logic [1:0] {IDLE, WAIT0, SEARCH} state_t;
    state_t     state;
    logic [7:0] count;     // periods within the wait or the decision window
    logic [2:0] bit_ix;    // the bit under trial, 5 down to 0
    logic [5:0] sar;       // bits decided so far, with the trial bit set
    logic [5:0] code_a;    // result of the straight pass
    logic       start_d;
    logic       window_end;
    logic       strobed;   // the period that ends now had a strobe
    logic [7:0] ones;      // strobes of this window that said the output is high
    logic [7:0] ones_now;
    logic       keep;      // the majority of this window's strobes

    assign window_end = (count == 8'(N - 1));
    assign strobed    = (count >= 8'(N - VOTES));
    assign ones_now   = ones + 8'(strobed && cmp_out);
    // The majority of VOTES strobes divides the comparator's noise by about sqrt(2 VOTES / pi). A code above 32
    // drives the output down, so a high output (cmp_out = 1 with straight inputs) keeps the trial bit, and the
    // swapped inputs invert the decision.
    assign keep       = (ones_now > 8'(VOTES / 2)) ^ swap;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_ix    <= 3'd5;
            sar       <= 6'd32;
            code_a    <= 6'd32;
            trim_code <= 6'd32;
            cal       <= 1'b0;
            swap      <= 1'b0;
            cmp_clk   <= 1'b0;
            done      <= 1'b0;
            start_d   <= 1'b0;
            ones      <= '0;
        end else begin
            start_d <= start;
            cmp_clk <= 1'b0;
            case (state)
                IDLE: begin
                    if (start && !start_d) begin
                        state  <= WAIT0;
                        cal    <= 1'b1;
                        swap   <= 1'b0;
                        done   <= 1'b0;
                        count  <= '0;
                        bit_ix <= 3'd5;
                        sar    <= 6'd32;
                        ones   <= '0;
                    end
                end
                WAIT0: begin
                    if (count == 8'(N0 - 1)) begin
                        state <= SEARCH;
                        count <= '0;
                        cmp_clk <= (VOTES >= N);
                    end else begin
                        count <= count + 8'd1;
                    end
                end
                SEARCH: begin
                    if (!window_end) begin
                        count   <= count + 8'd1;
                        ones    <= ones_now;
                        cmp_clk <= (count >= 8'(N - VOTES - 1));   // high in the window's last VOTES periods
                    end else begin
                        count <= '0;
                        ones  <= '0;
                        cmp_clk <= (VOTES >= N);
                        if (!keep) sar[bit_ix] <= 1'b0;
                        if (bit_ix != 3'd0) begin
                            sar[bit_ix - 3'd1] <= 1'b1;
                            bit_ix <= bit_ix - 3'd1;
                        end else if (!swap) begin
                            code_a <= keep ? sar : (sar & ~6'd1);
                            swap   <= 1'b1;
                            bit_ix <= 3'd5;
                            sar    <= 6'd32;
                        end else begin
                            trim_code <= 6'(({1'b0, code_a} + {1'b0, (keep ? sar : (sar & ~6'd1))} + 7'd1) >> 1);
                            cal   <= 1'b0;
                            swap  <= 1'b0;
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // The DAC takes the trial code during a search and the latched result after it, unless a fused code is valid.
    always_comb begin
        if (fuse_valid)            code = fuse_code;
        else if (state == SEARCH)  code = sar;
        else                       code = trim_code;
    end
endmodule
