// Sinc3 decimator

module sinc3_decimator #(
    parameter int RATIO = 16,
    localparam int WIDTH = 2 + 3 * $clog2(RATIO)
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    dout,
    output logic signed [WIDTH-1:0] data,
    output logic                    valid
);

    if (RATIO != 16 && RATIO != 32 && RATIO != 64) begin : bad_ratio
        $error("sinc3_decimator: RATIO must be 16, 32 or 64");
    end

    logic [$clog2(RATIO)-1:0] phase;
    logic                     enable;
    logic signed [1:0]        sample;
    logic signed [WIDTH-1:0]  integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0]  delay1, delay2, delay3;
    logic signed [WIDTH-1:0]  comb1, comb2;

    // Register the bit as +1 or -1. Reset clears it to 0, so the filter starts from an empty history.
    always_ff @(posedge clk) begin
        if (!rst_n) sample <= '0;
        else        sample <= dout ? 2'sd1 : -2'sd1;
    end

    // Count the decimation phase
    assign enable = phase == $clog2(RATIO)'(RATIO - 1);

    always_ff @(posedge clk) begin
        if (!rst_n) phase <= '0;
        else        phase <= phase + 1'b1;
    end

    // Integrate at the bit rate, wrapping modulo 2^WIDTH
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // Differentiate once per output word
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            data   <= '0;
        end else if (enable) begin
            delay1 <= integrator3;
            comb1  <= integrator3 - delay1;
            delay2 <= comb1;
            comb2  <= comb1 - delay2;
            delay3 <= comb2;
            data   <= comb2 - delay3;
        end
    end

    // Strobe each new word
    always_ff @(posedge clk) begin
        if (!rst_n) valid <= 1'b0;
        else        valid <= enable;
    end

endmodule
