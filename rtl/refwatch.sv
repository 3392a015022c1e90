// Reference watchdog on ck8
module refwatch (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       ck8,
    input  logic       ck8_rst_n,
    input  logic [4:0] n,
    output logic       ref_dead
);

  localparam int RETURN_EDGES = 8;

  // Toggle on every reference edge
  logic toggle;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) toggle <= 1'b0;
    else toggle <= ~toggle;
  end

  logic toggle_ck8, toggle_last;
  logic [4:0] n_ck8;

  puttick_sync u_toggle_sync (
      .clk  (ck8),
      .rst_n(ck8_rst_n),
      .d    (toggle),
      .q    (toggle_ck8)
  );

  // N is static while the loop runs
  puttick_sync #(.WIDTH(5)) u_n_sync (
      .clk  (ck8),
      .rst_n(ck8_rst_n),
      .d    (n),
      .q    (n_ck8)
  );

  // Eight reference periods at the target are N cycles of ck8
  logic [5:0] idle;
  logic [3:0] seen;
  logic edge_seen;

  assign edge_seen = toggle_ck8 != toggle_last;

  always_ff @(posedge ck8 or negedge ck8_rst_n) begin
    if (!ck8_rst_n) begin
      toggle_last <= 1'b0;
      idle <= '0;
      seen <= '0;
      ref_dead <= 1'b0;
    end else begin
      toggle_last <= toggle_ck8;
      if (edge_seen) idle <= '0;
      else if (idle != 6'h3f) idle <= idle + 1'b1;

      // Hold the flag until the sequencer has seen it, then release on a steady reference
      if (!ref_dead) begin
        seen <= '0;
        if (!edge_seen && idle + 1'b1 >= 6'(n_ck8) && n_ck8 != 0) ref_dead <= 1'b1;
      end else if (edge_seen) begin
        if (seen == 4'(RETURN_EDGES - 1)) ref_dead <= 1'b0;
        seen <= seen + 1'b1;
      end
    end
  end

endmodule
