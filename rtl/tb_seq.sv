`timescale 1ns / 1ps

module tb_seq;

    localparam real PERIOD = 1666.67;
    localparam int BIAS_CYCLES = 16;
    localparam int SETTLE_CYCLES = 8;
    localparam int SYNC_CYCLES = 2;
    localparam int WAKE = SYNC_CYCLES + BIAS_CYCLES + SETTLE_CYCLES;
    localparam int RANDOM_SEGMENTS = 3000;
    int seed = 1729;

    typedef enum logic [1:0] {OFF, BIAS, SETTLE, READY} state_t;

    logic clk = 1'b0;
    logic rstn = 1'b0;
    logic bias_en, int_rst, clk_en, ready;

    seq dut (
        .clk(clk), .rstn(rstn),
        .bias_en(bias_en), .int_rst(int_rst), .clk_en(clk_en), .ready(ready)
    );

    always #(PERIOD / 2) clk = !clk;

    // reference: rising clock edges counted since en went high
    int edges = 0;
    state_t state;

    always @(posedge clk or negedge rstn) begin
        if (!rstn) edges <= 0;
        else if (edges < WAKE) edges <= edges + 1;
    end

    always_comb begin
        if (!rstn || edges < SYNC_CYCLES) state = OFF;
        else if (edges < SYNC_CYCLES + BIAS_CYCLES) state = BIAS;
        else if (edges < WAKE) state = SETTLE;
        else state = READY;
    end

    function automatic logic [3:0] expected(state_t s);
        // bias_en, int_rst, clk_en, ready
        case (s)
            OFF:    return 4'b0100;
            BIAS:   return 4'b1110;
            SETTLE: return 4'b1010;
            default: return 4'b1011;
        endcase
    endfunction

    // comparison
    int failures = 0;
    int checks = 0;

    task automatic check(string where);
        logic [3:0] got, want;
        got = {bias_en, int_rst, clk_en, ready};
        want = expected(state);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0.2f ns (%s): state %s, outputs %b, expected %b",
                         $realtime, where, state.name(), got, want);
        end
    endtask

    always @(negedge clk) check("cycle");
    always @(rstn) #0.5 check("en edge");

    // coverage: en pulses seen in each state, and times READY was reached
    int pulses[4];
    int readies = 0;
    int rises = 0;

    always @(negedge rstn) pulses[state]++;
    always @(posedge rstn) rises++;
    always @(posedge ready) readies++;

    // en edges only at an offset from the last rising clock edge, at least 1 ns from either clock edge
    localparam real MID = 0.4 * PERIOD;
    real offset = 0.0;

    task automatic move_to(int cycles, real at);
        if (cycles == 0 && at <= offset + 1.0) cycles = 1;
        if (cycles == 0) begin
            #(at - offset);
        end else begin
            repeat (cycles) @(posedge clk);
            #(at);
        end
        offset = at;
    endtask

    task automatic set_en(int cycles, real at, logic level);
        move_to(cycles, at);
        rstn = level;
    endtask

    function automatic int unsigned draw();
        return $urandom(seed);
    endfunction

    function automatic real random_offset();
        real at;
        do at = 1.0 + (PERIOD - 2.0) * (draw() % 100000) / 100000.0;
        while (at > PERIOD / 2 - 1.0 && at < PERIOD / 2 + 1.0);
        return at;
    endfunction

    // reset test: a second instance with no initialisation, en low, clock first stopped then running
    logic reset_clk = 1'b0;
    logic reset_en;
    logic [3:0] reset_out;
    logic [3:0] unknown = '0;
    int x_outputs;
    logic reset_done = 1'b0;

    seq reset_dut (
        .clk(reset_clk), .rstn(reset_en),
        .bias_en(reset_out[3]), .int_rst(reset_out[2]), .clk_en(reset_out[1]), .ready(reset_out[0])
    );

    task automatic scan_unknown();
        foreach (reset_out[i]) if ($isunknown(reset_out[i])) unknown[i] = 1'b1;
    endtask

    initial begin
        #1 reset_en = 1'b0;
        #10 scan_unknown();
        repeat (3) begin
            #(PERIOD / 2) reset_clk = 1'b1;
            #(PERIOD / 2) reset_clk = 1'b0;
            scan_unknown();
        end
        #(PERIOD / 4) reset_en = 1'b1;
        repeat (WAKE + 4) begin
            #(PERIOD / 2) reset_clk = 1'b1;
            #(PERIOD / 2) reset_clk = 1'b0;
            scan_unknown();
        end
        reset_done = 1'b1;
    end

    always_comb x_outputs = $countones(unknown);

    real rise_offsets[6] = '{1.0, PERIOD / 4, PERIOD / 2 - 1.5, PERIOD / 2 + 1.5, 3 * PERIOD / 4, PERIOD - 1.0};

    initial begin
        int cycles;

        // en low from the start
        set_en(3, PERIOD / 3, 1'b0);

        // en rising at points across the clock period, then a full wake-up
        foreach (rise_offsets[i]) begin
            set_en(2, rise_offsets[i], 1'b1);
            set_en(WAKE + 3, MID, 1'b0);
        end

        // en pulses in every cycle of the wake-up and in READY: short, across one edge, three cycles
        for (int k = 0; k <= WAKE + 2; k++) begin
            set_en(2, PERIOD / 3, 1'b1);
            set_en(k, MID, 1'b0);
            set_en(0, MID + 20.0, 1'b1);
            set_en(WAKE + 2, MID, 1'b0);
            set_en(2, PERIOD / 3, 1'b1);
            set_en(k, 2 * PERIOD / 3, 1'b0);
            set_en(1, PERIOD / 3, 1'b1);
            set_en(WAKE + 2, MID, 1'b0);
            set_en(2, PERIOD / 3, 1'b1);
            set_en(k, PERIOD - 1.0, 1'b0);
            set_en(3, 1.0, 1'b1);
            set_en(WAKE + 2, MID, 1'b0);
        end

        // random en levels, mostly short, sometimes past READY
        for (int n = 0; n < RANDOM_SEGMENTS; n++) begin
            case (draw() % 4)
                0: cycles = 0;
                1: cycles = 1 + draw() % 4;
                2: cycles = draw() % (WAKE + 2);
                default: cycles = WAKE + draw() % 10;
            endcase
            set_en(cycles, random_offset(), !rstn);
        end
        set_en(WAKE + 3, MID, 1'b1);
        set_en(3, MID, 1'b0);
        repeat (2) @(posedge clk);
        wait (reset_done);

        // a bench that skipped a state or never woke up proves nothing
        foreach (pulses[s]) begin
            if (pulses[s] < 10) begin
                failures++;
                $display("coverage: only %0d en pulses in state %0d", pulses[s], s);
            end
        end
        if (readies < 50) begin
            failures++;
            $display("coverage: READY reached only %0d times", readies);
        end

        $display("seq bench: %0d checks, %0d en rises, %0d wake-ups, en pulses in OFF %0d, BIAS %0d, SETTLE %0d, READY %0d",
                 checks, rises, readies, pulses[OFF], pulses[BIAS], pulses[SETTLE], pulses[READY]);
        $display("failures = %0d", failures);
        $display("x_after_reset = %0d", x_outputs);
        $finish;
    end

endmodule
