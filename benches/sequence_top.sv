`timescale 1ns/1ps

module sequence_top (
  input  wire [0:0] sense,
  output wire [5:0] drive
);

  // 1.2 us of wake covers the channel's 0.8 to 1.0 us, and 0.4 us of listening from the trigger holds
  // the echo and the channel's edge
  localparam logic [7:0] WAKE_CYCLES = 8'd60;
  localparam logic [7:0] LISTEN_CYCLES = 8'd20;
  localparam int SHOTS = 2;
  localparam int IDLE_CYCLES = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic request;
  logic en, clear, fire, busy, done, hit;
  int shots;
  int idle;

  // sensor clock, 50 MHz, made here rather than by an xspice source: d_cosim advances icarus at every
  // accepted analog step, so this clock adds no events, where a bridged one would queue two a period
  always #10 clk = ~clk;

  // reset released between clock edges
  initial #25 rst_n = 1'b1;

  // requests
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      request <= 1'b0;
      shots <= 0;
      idle <= 0;
    end else begin
      request <= 1'b0;
      if (busy || request)
        idle <= 0;
      else if (shots < SHOTS) begin
        if (idle == IDLE_CYCLES) begin
          request <= 1'b1;
          shots <= shots + 1;
          idle <= 0;
        end else
          idle <= idle + 1;
      end
    end

  ariel_ctrl controller (
    .clk(clk),
    .rst_n(rst_n),
    .request(request),
    .wake_cycles(WAKE_CYCLES),
    .listen_cycles(LISTEN_CYCLES),
    .out(sense[0]),
    .en(en),
    .clear(clear),
    .fire(fire),
    .busy(busy),
    .done(done),
    .hit(hit)
  );

  assign drive = {en, clear, fire, busy, done, hit};

endmodule
