// Counter bank for the clock tree study

module cts_bank #(
    parameter LANES = 32,
    parameter WIDTH = 12
) (
    input  wire       clk,
    input  wire       load,
    input  wire [7:0] seed,
    output reg  [7:0] parity
);
    reg [LANES*WIDTH-1:0] count;
    integer lane;
    integer group;

    // step each lane by its own odd stride plus the carry of the lane before it, or reload it
    // from the seed
    always @(posedge clk) begin
        for (lane = 0; lane < LANES; lane = lane + 1) begin
            if (load)
                count[lane*WIDTH +: WIDTH] <= {seed[lane % 8], seed, lane[2:0]} ^ lane;
            else
                count[lane*WIDTH +: WIDTH] <= count[lane*WIDTH +: WIDTH] + (2 * lane + 1)
                    + count[((lane + LANES - 1) % LANES)*WIDTH + WIDTH-1];
        end
    end

    // fold the top bits of four lanes into each output bit
    always @(posedge clk) begin
        for (group = 0; group < 8; group = group + 1) begin
            parity[group] <= count[group*WIDTH + WIDTH-1] ^ count[(group+8)*WIDTH + WIDTH-1]
                ^ count[(group+16)*WIDTH + WIDTH-1] ^ count[(group+24)*WIDTH + WIDTH-1];
        end
    end
endmodule
