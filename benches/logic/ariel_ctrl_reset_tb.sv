`timescale 1ns / 1ps

module ariel_ctrl_reset_tb;

    localparam real Period = 20.0;
    localparam int  Seed = 104729;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       request;
    logic [7:0] wake_cycles;
    logic [7:0] listen_cycles;
    logic       out;
    logic       en;
    logic       clear;
    logic       fire;
    logic       busy;
    logic       done;
    logic       hit;

    ariel_ctrl dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .request      (request),
        .wake_cycles  (wake_cycles),
        .listen_cycles(listen_cycles),
        .out          (out),
        .en           (en),
        .clear        (clear),
        .fire         (fire),
        .busy         (busy),
        .done         (done),
        .hit          (hit)
    );

    always #(Period / 2) clk = ~clk;

    integer seed = Seed;
    int     unknown_outputs = 0;
    int     unknown_before_reset = 0;
    int     samples = 0;
    bit     checking = 1'b0;

    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic int count_unknown();
        logic [5:0] outputs;
        int         unknown;
        outputs = {en, clear, fire, busy, done, hit};
        unknown = 0;
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i])) unknown++;
        return unknown;
    endfunction

    task automatic check(input string where);
        int unknown;
        unknown = count_unknown();
        samples++;
        if (unknown != 0) begin
            if (unknown_outputs == 0)
                $display("unknown output at %0t ns (%s): en clear fire busy done hit = %b%b%b%b%b%b",
                         $realtime, where, en, clear, fire, busy, done, hit);
            unknown_outputs += unknown;
        end
    endtask

    always @(negedge clk) if (checking) check("mid-cycle");

    // channel: out rises a random time after the trigger and drops with clear or en
    always @(posedge fire) begin
        if (en && rst_n && pick(0, 1) == 1) out <= #(pick(1, 300) + 0.5) 1'b1;
    end

    always @(posedge clear or negedge en) out <= #2 1'b0;

    task automatic step();
        @(posedge clk);
        #2;
    endtask

    task automatic reset_with_unknown_inputs(input int length);
        request       = 1'bx;
        wake_cycles   = 8'bx;
        listen_cycles = 8'bx;
        #1 rst_n = 1'b0;
        #0.5 check("at reset");
        repeat (length) @(posedge clk);
        #1;
        request       = 1'b0;
        wake_cycles   = 8'd0;
        listen_cycles = 8'd0;
        out           = 1'b0;
        #10 rst_n = 1'b1;
        step();
    endtask

    initial begin
        // every input and every flop starts unknown
        #5 unknown_before_reset = count_unknown();
        #2 rst_n = 1'b0;
        #0.5 check("at reset");
        checking = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        request       = 1'b0;
        wake_cycles   = 8'd0;
        listen_cycles = 8'd0;
        out           = 1'b0;
        #10 rst_n = 1'b1;
        step();

        // shots, with reset asserted again at random points and inputs unknown while it is held
        repeat (3000) begin
            request       = (pick(0, 9) < 3);
            wake_cycles   = pick(0, 40);
            listen_cycles = pick(0, 40);
            step();
            if (pick(0, 49) == 0) reset_with_unknown_inputs(pick(0, 3));
        end
        request = 1'b0;
        repeat (300) step();

        $display("unknown outputs before the first reset: %0d of 6", unknown_before_reset);
        $display("samples after reset: %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
