// Band select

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

    localparam int WAIT_PERIODS   = 64;
    localparam int SETTLE_PERIODS = 4;
    localparam int WINDOW_PERIODS = 64;
    localparam int READ_PERIODS   = 4;
    localparam int ALIGN_PERIODS  = 2;
    localparam int KEEP_BELOW     = 66;
    localparam int CONFIRM_LOW    = 60;
    localparam int CONFIRM_HIGH   = 67;
    localparam int MAX_SEARCHES   = 3;

    typedef enum logic [2:0] {
        WAIT, SETTLE, COUNT, READ, ALIGN, LOCKED, FAILED
    } state_t;

    state_t     state;
    logic [6:0] timer;
    logic [1:0] bit_index;
    logic       confirming;
    logic [1:0] searches;
    logic [3:0] kept;
    logic [4:0] ratio_q;
    logic       range_q;
    logic       window;
    logic       count_clear;
    logic       hold_request;
    logic [7:0] count;
    logic       config_changed;

    assign config_changed = (ratio != ratio_q) || (range != range_q);

    // search sequencer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAIT;
            timer        <= '0;
            bit_index    <= 2'd3;
            confirming   <= 1'b0;
            searches     <= '0;
            kept         <= '0;
            band         <= '0;
            ratio_q      <= '0;
            range_q      <= 1'b0;
            window       <= 1'b0;
            count_clear  <= 1'b1;
            align        <= 1'b0;
            hold_request <= 1'b1;
            done         <= 1'b0;
            error        <= 1'b0;
        end else if (config_changed) begin
            // restart the whole search on a new ratio or range
            state        <= WAIT;
            timer        <= '0;
            bit_index    <= 2'd3;
            confirming   <= 1'b0;
            searches     <= '0;
            kept         <= '0;
            band         <= '0;
            ratio_q      <= ratio;
            range_q      <= range;
            window       <= 1'b0;
            count_clear  <= 1'b1;
            align        <= 1'b0;
            hold_request <= 1'b1;
            done         <= 1'b0;
            error        <= 1'b0;
        end else begin
            timer <= timer + 7'd1;
            case (state)
                // let C1 charge and the VCO start
                WAIT: begin
                    if (timer == 7'(WAIT_PERIODS - 1)) begin
                        timer <= '0;
                        band  <= 4'b1000;
                        state <= SETTLE;
                    end
                end

                // settle on the trial code, counter cleared
                SETTLE: begin
                    count_clear <= 1'b1;
                    if (timer == 7'(SETTLE_PERIODS - 1)) begin
                        timer       <= '0;
                        count_clear <= 1'b0;
                        window      <= 1'b1;
                        state       <= COUNT;
                    end
                end

                // count divided edges
                COUNT: begin
                    if (timer == 7'(WINDOW_PERIODS - 1)) begin
                        timer  <= '0;
                        window <= 1'b0;
                        state  <= READ;
                    end
                end

                // read the count once it is static
                READ: begin
                    if (timer == 7'(READ_PERIODS - 1)) begin
                        timer <= '0;
                        if (confirming) begin
                            if (count >= 8'(CONFIRM_LOW) && count <= 8'(CONFIRM_HIGH)) begin
                                align <= 1'b1;
                                state <= ALIGN;
                            end else if (searches == 2'(MAX_SEARCHES - 1)) begin
                                error <= 1'b1;
                                state <= FAILED;
                            end else begin
                                searches   <= searches + 2'd1;
                                confirming <= 1'b0;
                                bit_index  <= 2'd3;
                                kept       <= '0;
                                band       <= 4'b1000;
                                state      <= SETTLE;
                            end
                        end else begin
                            logic [3:0] decided;
                            decided = (count < 8'(KEEP_BELOW)) ? band : (band & ~(4'b0001 << bit_index));
                            kept <= decided;
                            if (bit_index == 2'd0) begin
                                band       <= decided;
                                confirming <= 1'b1;
                            end else begin
                                band      <= decided | (4'b0001 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                            end
                            state <= SETTLE;
                        end
                    end
                end

                // reset the divider, then release the loop
                ALIGN: begin
                    if (timer == 7'(ALIGN_PERIODS - 1)) begin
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
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) hold <= 1'b1;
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
