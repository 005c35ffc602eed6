// ----------------------------------------------------------------------------
// dogwood_seq.sv
// Wake-up sequencer with trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module dogwood_seq (
    input  logic [2:0] in,
    output logic [11:0] out
);

    // Vector ports, because Verilator's cosim wrapper reorders scalar ports.
    logic clock, power_down, bit_in;
    assign clock      = in[0];
    assign power_down = in[1];
    assign bit_in     = in[2];

    localparam logic [1:0] WAKE   = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] DONE   = 2'd2;

    localparam int WAKE_CLOCKS   = 32;
    localparam int SETTLE_CLOCKS = 4;
    localparam int COUNT_CLOCKS  = 16;
    localparam int KEEP_ABOVE    = 8;

    logic [1:0] state;
    logic [4:0] step;
    logic [4:0] ones;
    logic [8:0] trial;
    logic [8:0] trim;
    logic       cal, dacen, ready;

    // Ones over the window, this clock's sample included
    logic [4:0] total;
    logic       keep;
    assign total = ones + {4'd0, bit_in};
    assign keep  = total > 5'(KEEP_ABOVE);

    // PD is an asynchronous reset, so the outputs fall back without a clock.
    always_ff @(posedge clock or posedge power_down) begin
        if (power_down) begin
            state <= WAKE;
            step  <= '0;
            ones  <= '0;
            trial <= 9'b1_0000_0000;
            trim  <= 9'd256;
            cal   <= 1'b1;
            dacen <= 1'b0;
            ready <= 1'b0;
        end else begin
            case (state)

                // Bias start-up
                WAKE: begin
                    step <= step + 5'd1;
                    if (step == 5'(WAKE_CLOCKS - 1)) begin
                        state <= SEARCH;
                        step  <= '0;
                    end
                end

                // One trim bit every 20 clocks, most significant first
                SEARCH: begin
                    step <= step + 5'd1;
                    if (step >= 5'(SETTLE_CLOCKS))
                        ones <= total;
                    if (step == 5'(SETTLE_CLOCKS + COUNT_CLOCKS - 1)) begin
                        step  <= '0;
                        ones  <= '0;
                        trial <= trial >> 1;
                        trim  <= (keep ? trim : trim & ~trial) | (trial >> 1);
                        if (trial[0]) begin
                            state <= DONE;
                            cal   <= 1'b0;
                            dacen <= 1'b1;
                            ready <= 1'b1;
                        end
                    end
                end

                // Converting, held until PD
                default: ;

            endcase
        end
    end

    assign out = {ready, dacen, cal, trim};

endmodule
