// Sequencer of the eight ARKOS channels. A state machine steps the selected channel
// through receive, transmit entry, release and recovery one clock at a time, while the
// other seven channels stay unselected, and a registered decode drives every output.
// In power-down the clock of everything except the pd synchroniser is gated off.

module arkos_sequencer #(
  parameter int RING_CLOCKS = 50
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic [2:0] sel,
  input  logic       tx_req,
  output logic [7:0] pre,
  output logic [7:0] boost,
  output logic [7:0] iso,
  output logic [7:0] dis,
  output logic [7:0] hold,
  output logic [7:0] rx,
  output logic       ready,
  output logic       armed,
  output logic       bias_pd
);

  localparam int WAKE_CLOCKS = 40;
  localparam int RECHARGE_CLOCKS = 20;
  localparam int RELEASE_CLOCKS = 2;
  localparam int ARM_CLOCKS = 2;
  localparam int TIMEOUT_CLOCKS = 512;
  localparam int TIMER_BITS = $clog2(RING_CLOCKS > TIMEOUT_CLOCKS ? RING_CLOCKS : TIMEOUT_CLOCKS);

  typedef enum logic [3:0] {
    POWERDOWN,
    WAKE,
    RX_HOLD,
    RECEIVE,
    RX_OFF,
    HOLD_UP,
    PRE_OFF,
    TRANSMIT,
    RELEASE,
    RECOVER
  } state_t;

  state_t                  state, next;
  logic [TIMER_BITS-1:0]   timer;
  logic [2:0]              channel;
  logic [2:0]              sel_sampled;
  logic                    charged;
  logic                    request;
  logic [1:0]              reset_sync;
  logic                    reset_n;
  logic [1:0]              pd_sync;
  logic                    pd_level;
  logic [2:0]              tx_sync;
  logic                    tx_level;
  logic                    tx_rise;
  logic                    clock_enable;
  logic                    gated_clk;

  // pd synchroniser on the free-running clock, and the clock gate
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) pd_sync <= 2'b11;
    else          pd_sync <= {pd_sync[0], pd};

  // The clock stops only once the outputs have taken the power-down levels,
  // which they do one clock after the state, with bias_pd.
  assign clock_enable = !(reset_n && pd_sync[1] && state == POWERDOWN && bias_pd);

  arkos_clock_gate clock_gate (
    .clk       (clk),
    .enable    (clock_enable),
    .gated_clk (gated_clk)
  );

  // Reset synchroniser. It sits behind the gate, which reset itself opens.
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // The gated clock lags clk, so pd crosses into its domain through one flop.
  // A race there costs at most a clock, where one through the state logic
  // could split the state.
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      pd_level    <= 1'b1;
      tx_sync     <= 3'b000;
      sel_sampled <= 3'd0;
    end else begin
      pd_level    <= pd_sync[1];
      tx_sync     <= {tx_sync[1:0], tx_req};
      sel_sampled <= sel;
    end

  assign tx_level = tx_sync[1];
  assign tx_rise  = tx_sync[1] && !tx_sync[2];

  // next state
  always_comb begin
    next = state;
    case (state)
      POWERDOWN: if (!pd_level) next = WAKE;
      WAKE:      if (pd_level) next = POWERDOWN;
                 else if (charged) next = RX_HOLD;
      RX_HOLD:   if (pd_level) next = POWERDOWN;
                 else next = RECEIVE;
      RECEIVE:   if (pd_level || sel_sampled != channel || request) next = RX_OFF;
      RX_OFF:    if (pd_level) next = POWERDOWN;
                 else next = HOLD_UP;
      HOLD_UP:   if (pd_level) next = POWERDOWN;
                 else if (request && sel_sampled == channel) next = PRE_OFF;
                 else next = RX_HOLD;
      PRE_OFF:   if (pd_level) next = POWERDOWN;
                 else next = TRANSMIT;
      TRANSMIT:  if (pd_level || !tx_level || timer == TIMER_BITS'(TIMEOUT_CLOCKS - 1)) next = RELEASE;
      RELEASE:   if (timer == TIMER_BITS'(RELEASE_CLOCKS - 1)) begin
                   if (pd_level) next = POWERDOWN;
                   else next = RECOVER;
                 end
      RECOVER:   if (pd_level) next = POWERDOWN;
                 else if (timer == TIMER_BITS'(RING_CLOCKS - 1)) next = RX_HOLD;
      default:   next = POWERDOWN;
    endcase
  end

  // state, timer and flags
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      state   <= POWERDOWN;
      timer   <= '0;
      channel <= 3'd0;
      charged <= 1'b0;
      request <= 1'b0;
    end else begin
      state <= next;

      // The timer keeps running from RECOVER into receive, so the recharge
      // is timed from pre rising even when RING_CLOCKS is the shorter wait.
      if (next != state && (next == WAKE || next == TRANSMIT || next == RELEASE || next == RECOVER))
        timer <= '0;
      else
        timer <= timer + 1'b1;

      if (next == RX_HOLD && state != RX_HOLD)
        channel <= sel_sampled;

      if (next == RELEASE || next == POWERDOWN)
        charged <= 1'b0;
      else if (state == WAKE ? timer == TIMER_BITS'(WAKE_CLOCKS - 1)
                             : state != POWERDOWN && timer == TIMER_BITS'(RECHARGE_CLOCKS - 1))
        charged <= 1'b1;

      if (pd_level || !tx_level || next == PRE_OFF)
        request <= 1'b0;
      else if (tx_rise && charged && state != PRE_OFF && state != TRANSMIT)
        request <= 1'b1;
    end

  // registered channel levels
  logic [7:0] selected;
  logic       powered, hold_low, pre_low, iso_low;

  assign selected = 8'b1 << channel;
  assign powered  = state != POWERDOWN;
  assign hold_low = state == RX_HOLD || state == RECEIVE || state == RX_OFF;
  assign pre_low  = state == PRE_OFF || state == TRANSMIT || state == RELEASE;
  assign iso_low  = state == TRANSMIT || state == RELEASE;

  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) begin
      pre     <= '0;
      boost   <= '0;
      iso     <= '0;
      dis     <= '1;
      hold    <= '1;
      rx      <= '0;
      ready   <= 1'b0;
      armed   <= 1'b0;
      bias_pd <= 1'b1;
    end else begin
      pre     <= powered ? ~(selected & {8{pre_low}}) : '0;
      boost   <= selected & {8{state == TRANSMIT}};
      iso     <= powered ? ~(selected & {8{iso_low}}) : '0;
      dis     <= powered ? selected & {8{state == RELEASE}} : '1;
      hold    <= ~(selected & {8{hold_low}});
      rx      <= selected & {8{state == RECEIVE}};
      ready   <= charged;
      armed   <= state == TRANSMIT && timer >= TIMER_BITS'(ARM_CLOCKS);
      bias_pd <= !powered;
    end

endmodule
