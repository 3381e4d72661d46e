// This is the start-up trim search of the autotrim comparator. While rst_n is low
// the DAC sits at mid code and cal holds both comparator inputs on thr. After release
// the search waits 10 cycles for the front end to settle, then tries each code bit from the MSB
// down and keep it when the synchronised comparator output is still high five cycles
// after the bit was set. After the last bit cal falls and done follows two cycles
// later, 40 cycles from release.

module autotrim_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       out,
    output logic [5:0] code,
    output logic       cal,
    output logic       done
);

    // The first decision lands on the 13th edge after release: two edges in the
    // release synchroniser, ten counted down here, then the decision edge.
    localparam logic [3:0] FIRST_WAIT = 4'd10;
    localparam logic [3:0] TRIAL_WAIT = 4'd4;
    localparam logic [3:0] FINISH_WAIT = 4'd1;

    logic [1:0] release_sync;
    logic [1:0] out_sync;
    logic [5:0] trial;
    logic [3:0] timer;
    logic       running;
    logic       decide;

    // Reset release synchroniser
    // The search flops hold their reset values until release_sync[1] rises. A release
    // close to a clock edge then cannot leave them half updated.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1] && !done;

    // Comparator output synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) out_sync <= 2'b00;
        else out_sync <= {out_sync[0], out};
    end

    assign decide = running && timer == 4'd0;

    // Search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 6'b100000;
            trial <= 6'b100000;
            timer <= FIRST_WAIT;
            cal   <= 1'b1;
            done  <= 1'b0;
        end else if (running) begin
            if (!decide) begin
                timer <= timer - 4'd1;
            end else if (cal) begin
                code  <= (out_sync[1] ? code : code & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    cal   <= 1'b0;
                    timer <= FINISH_WAIT;
                end else begin
                    timer <= TRIAL_WAIT;
                end
            end else begin
                done <= 1'b1;
            end
        end
    end

endmodule
