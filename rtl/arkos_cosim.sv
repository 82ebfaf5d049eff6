// d_cosim top of the sequencer for ngspice

`timescale 1ns / 1ps

// The vectors count up from the left, so node k of a d_cosim list is bit k here.
// The outputs are split in two because the Icarus shim of ngspice 45 handles
// at most 32 bits per port (a wider port hangs the simulation).
module arkos_cosim (
  input  logic [0:6]  inputs,      // clk rst_n pd sel_0 sel_1 sel_2 tx_req
  output logic [0:31] switch_out,  // pre_0..7 boost_0..7 iso_0..7 dis_0..7
  output logic [0:18] leg_out      // hold_0..7 rx_0..7 ready armed bias_pd
);

  logic [7:0] pre, boost, iso, dis, hold, rx;
  logic       ready, armed, bias_pd;

  arkos_sequencer sequencer (
    .clk     (inputs[0]),
    .rst_n   (inputs[1]),
    .pd      (inputs[2]),
    .sel     ({inputs[5], inputs[4], inputs[3]}),
    .tx_req  (inputs[6]),
    .pre     (pre),
    .boost   (boost),
    .iso     (iso),
    .dis     (dis),
    .hold    (hold),
    .rx      (rx),
    .ready   (ready),
    .armed   (armed),
    .bias_pd (bias_pd)
  );

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      switch_out[i]      = pre[i];
      switch_out[8 + i]  = boost[i];
      switch_out[16 + i] = iso[i];
      switch_out[24 + i] = dis[i];
      leg_out[i]         = hold[i];
      leg_out[8 + i]     = rx[i];
    end
    leg_out[16] = ready;
    leg_out[17] = armed;
    leg_out[18] = bias_pd;
  end

endmodule
