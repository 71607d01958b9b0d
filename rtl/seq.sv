module seq #(
    parameter int BIAS_CYCLES = 16,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic clk,
    input  logic rstn,
    output logic bias_en,
    output logic int_rst,
    output logic clk_en,
    output logic ready
);

    localparam int LAST = BIAS_CYCLES + SETTLE_CYCLES - 1;
    localparam int WIDTH = $clog2(LAST + 1);

    logic             en_meta;
    logic             released;
    logic [WIDTH-1:0] count;

    // en synchroniser; its second flop is bias_en, so OFF lasts two cycles
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            en_meta <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            bias_en <= en_meta;
        end
    end

    // cycles since BIAS began, held once ready
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            count <= '0;
        end else if (bias_en && !ready) begin
            count <= count + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            released <= 1'b0;
            ready    <= 1'b0;
        end else begin
            // set again at every edge once due, so a state lost after wake-up
            // returns within one clock instead of holding the integrators in reset
            if (bias_en && count >= WIDTH'(BIAS_CYCLES - 1)) released <= 1'b1;
            if (bias_en && count >= WIDTH'(LAST)) ready <= 1'b1;
        end
    end

    assign int_rst = !released;
    assign clk_en  = bias_en;

endmodule
