module encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [15:1] THERM,
    output logic [3:0]  DOUT
);

    logic [15:1] captured;
    logic [16:0] padded;
    logic [15:1] voted;
    logic [3:0]  count;

    // capture rank
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) captured <= '0;
        else        captured <= THERM;
    end

    // majority vote
    assign padded = {1'b0, captured, 1'b1};

    always_comb begin
        for (int i = 1; i <= 15; i++) begin
            voted[i] = (padded[i-1] & padded[i]) | (padded[i] & padded[i+1])
                     | (padded[i-1] & padded[i+1]);
        end
    end

    // ones count
    always_comb begin
        count = '0;
        for (int i = 1; i <= 15; i++) count = count + 4'(voted[i]);
    end

    // output rank
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) DOUT <= '0;
        else        DOUT <= count;
    end

endmodule
