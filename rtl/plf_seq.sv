// Wake-up sequencer that releases power-down, holds precharge for count + 1 clock cycles with a preset over its first half, then raises ready.
module plf_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wake,
  input  logic [7:0] count,
  output logic       pd,
  output logic       pd_n,
  output logic       pre,
  output logic       pre_n,
  output logic       preset,
  output logic       preset_n,
  output logic       ready
);

  // A low wake clears every flip-flop at once, so the filter powers down even when the
  // clock has stopped together with wake. Only the release goes through the synchroniser.
  logic clear_n;
  assign clear_n = rst_n & wake;

  logic       wake_meta;
  logic       wake_sync;
  logic       active;
  logic       precharge;
  logic       done;
  logic       first_half;
  logic [6:0] half;
  logic [7:0] remaining;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      wake_sync <= wake_meta;
    end
  end

  // PRECHARGE COUNTER
  // The preset holds while more than half of count is left, so count 32 gives 16 of the 33
  // precharge cycles. half keeps count's value at the release, as remaining does.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      active     <= 1'b0;
      precharge  <= 1'b0;
      first_half <= 1'b0;
      done       <= 1'b0;
      half       <= 7'd0;
      remaining  <= 8'd0;
    end else if (wake_sync && !active) begin
      active     <= 1'b1;
      precharge  <= 1'b1;
      first_half <= count != 8'd0;
      half       <= count[7:1];
      remaining  <= count;
    end else if (precharge) begin
      if (remaining == 8'd0) begin
        precharge <= 1'b0;
        done      <= 1'b1;
      end else begin
        remaining <= remaining - 8'd1;
        if (remaining - 8'd1 == {1'b0, half}) first_half <= 1'b0;
      end
    end
  end

  // OUTPUTS
  assign pd    = ~active;
  assign pd_n  = active;
  assign pre   = precharge;
  assign pre_n = ~precharge;
  assign preset   = first_half;
  assign preset_n = ~first_half;
  assign ready = done;

endmodule
