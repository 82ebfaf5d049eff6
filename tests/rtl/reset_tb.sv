// Reset of the sequencer from uninitialised flops

`timescale 1ns / 1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b1;
  logic [2:0] sel = 3'd2;
  logic       tx_req = 1'b0;
  logic [7:0] pre, boost, iso, dis, hold, rx;
  logic       ready, armed, bias_pd;

  arkos_sequencer dut (.*);

  always #10 clk = ~clk;

  // output bits seen at x or z since reset was asserted
  logic [50:0] unknown = '0;

  task automatic sample;
    logic [50:0] outputs;
    outputs = {pre, boost, iso, dis, hold, rx, ready, armed, bias_pd};
    for (int i = 0; i < 51; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    int unknown_before;
    #1 unknown_before = $countbits({pre, boost, iso, dis, hold, rx, ready, armed, bias_pd}, 1'bx, 1'bz);

    // asserted before the first clock edge, checked before it
    #2 rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(negedge clk);
      sample();
    end

    // released, in power-down
    rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk);
      sample();
    end

    // wake and a transmit
    pd = 1'b0;
    repeat (60) begin
      @(negedge clk);
      sample();
    end
    tx_req = 1'b1;
    repeat (20) begin
      @(negedge clk);
      sample();
    end
    tx_req = 1'b0;
    repeat (80) begin
      @(negedge clk);
      sample();
    end

    $display("%0d of 51 outputs unknown before reset", unknown_before);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
