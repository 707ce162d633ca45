// Band select

`timescale 1ns / 1ps

module band_select (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic [4:0] ratio,
    input  logic       range,
    output logic [3:0] band,
    output logic       hold,
    output logic       align,
    output logic       done,
    output logic       error
);

    localparam int WAIT_PERIODS    = 256;
    localparam int SETTLE_PERIODS  = 4;
    localparam int WINDOW_PERIODS  = 64;
    localparam int COMPARE_PERIODS = 128;
    localparam int READ_PERIODS    = 4;
    localparam int ALIGN_PERIODS   = 2;
    localparam int KEEP_BELOW      = 64;
    localparam int CONFIRM_LOW     = 60;
    localparam int CONFIRM_HIGH    = 68;
    localparam int MAX_SEARCHES    = 3;

    typedef enum logic [2:0] {
        WAIT, SETTLE, COUNT, READ, ALIGN, LOCKED, FAILED
    } state_t;

    // trial bits, then the two codes around the target, then the confirming count
    typedef enum logic [1:0] {
        TRIAL, LOWER, UPPER, CONFIRM
    } step_t;

    state_t     state;
    step_t      step;
    logic [7:0] timer;
    logic [1:0] bit_index;
    logic [1:0] searches;
    logic [4:0] ratio_q;
    logic       range_q;
    logic       restart;
    logic       search_rst_n;
    logic       window;
    logic       count_clear;
    logic       hold_request;
    logic [7:0] count;
    logic [7:0] lower_count;
    logic [7:0] window_last;

    assign window_last = (step == LOWER || step == UPPER) ? 8'(COMPARE_PERIODS - 1) : 8'(WINDOW_PERIODS - 1);

    function automatic logic [7:0] distance(input logic [7:0] value);
        return (value >= 8'(COMPARE_PERIODS)) ? value - 8'(COMPARE_PERIODS) : 8'(COMPARE_PERIODS) - value;
    endfunction

    // restart the search on a new ratio or range
    // The request is registered, so the sequencer's reset below comes glitch-free from a flip-flop.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ratio_q <= '0;
            range_q <= 1'b0;
            restart <= 1'b0;
        end else begin
            ratio_q <= ratio;
            range_q <= range;
            restart <= (ratio != ratio_q) || (range != range_q);
        end
    end

    assign search_rst_n = rst_n && !restart;

    // search sequencer
    always_ff @(posedge clk_ref or negedge search_rst_n) begin
        if (!search_rst_n) begin
            state        <= WAIT;
            step         <= TRIAL;
            timer        <= '0;
            bit_index    <= 2'd3;
            searches     <= '0;
            band         <= '0;
            lower_count  <= '0;
            window       <= 1'b0;
            count_clear  <= 1'b1;
            align        <= 1'b0;
            hold_request <= 1'b1;
            done         <= 1'b0;
            error        <= 1'b0;
        end else begin
            timer <= timer + 8'd1;
            case (state)
                // let C1 charge and the VCO start
                WAIT: begin
                    if (timer == 8'(WAIT_PERIODS - 1)) begin
                        timer <= '0;
                        band  <= 4'b1000;
                        state <= SETTLE;
                    end
                end

                // settle on the trial code, counter cleared
                SETTLE: begin
                    count_clear <= 1'b1;
                    if (timer == 8'(SETTLE_PERIODS - 1)) begin
                        timer       <= '0;
                        count_clear <= 1'b0;
                        window      <= 1'b1;
                        state       <= COUNT;
                    end
                end

                // count divided edges
                COUNT: begin
                    if (timer == window_last) begin
                        timer  <= '0;
                        window <= 1'b0;
                        state  <= READ;
                    end
                end

                // read the count once it is static
                READ: begin
                    if (timer == 8'(READ_PERIODS - 1)) begin
                        timer <= '0;
                        state <= SETTLE;
                        case (step)
                            TRIAL: begin
                                logic [3:0] decided;
                                decided = (count < 8'(KEEP_BELOW)) ? band : (band & ~(4'b0001 << bit_index));
                                if (bit_index == 2'd0) begin
                                    band <= decided;
                                    step <= LOWER;
                                end else begin
                                    band      <= decided | (4'b0001 << (bit_index - 2'd1));
                                    bit_index <= bit_index - 2'd1;
                                end
                            end

                            LOWER: begin
                                lower_count <= count;
                                if (band == 4'hf) begin
                                    step <= CONFIRM;
                                end else begin
                                    band <= band + 4'd1;
                                    step <= UPPER;
                                end
                            end

                            // keep the upper code only if it is strictly nearer the target
                            UPPER: begin
                                if (distance(count) >= distance(lower_count)) band <= band - 4'd1;
                                step <= CONFIRM;
                            end

                            CONFIRM: begin
                                if (count >= 8'(CONFIRM_LOW) && count <= 8'(CONFIRM_HIGH)) begin
                                    align <= 1'b1;
                                    state <= ALIGN;
                                end else if (searches == 2'(MAX_SEARCHES - 1)) begin
                                    error <= 1'b1;
                                    state <= FAILED;
                                end else begin
                                    searches  <= searches + 2'd1;
                                    step      <= TRIAL;
                                    bit_index <= 2'd3;
                                    band      <= 4'b1000;
                                end
                            end
                        endcase
                    end
                end

                // reset the divider, then release the loop
                ALIGN: begin
                    if (timer == 8'(ALIGN_PERIODS - 1)) begin
                        align        <= 1'b0;
                        hold_request <= 1'b0;
                        state        <= LOCKED;
                    end
                end

                LOCKED: begin
                    timer <= '0;
                    done  <= ~hold;
                end

                FAILED: begin
                    timer <= '0;
                end

                default: state <= WAIT;
            endcase
        end
    end

    // hold changes on the falling edge, half a period after align
    always_ff @(negedge clk_ref or negedge search_rst_n) begin
        if (!search_rst_n) hold <= 1'b1;
        else        hold <= hold_request;
    end

    // window into the fb domain
    logic window_meta, window_fb;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            window_meta <= 1'b0;
            window_fb   <= 1'b0;
        end else begin
            window_meta <= window;
            window_fb   <= window_meta;
        end
    end

    // saturating edge counter, cleared from the reference domain
    always_ff @(posedge fb or posedge count_clear) begin
        if (count_clear)                     count <= '0;
        else if (window_fb && count != 8'hff) count <= count + 8'd1;
    end

endmodule
