// Bundle crossing by request and acknowledge toggles
module puttick_handshake #(
    parameter int WIDTH = 8
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

  logic [WIDTH-1:0] held;
  logic req, ack, req_seen;
  logic req_dst, ack_src;

  // Send the newest value once the last one is acknowledged
  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n) begin
      held <= '0;
      req <= 1'b0;
    end else if (ack_src == req && src_data != held) begin
      held <= src_data;
      req <= ~req;
    end
  end

  puttick_sync u_req_sync (
      .clk  (dst_clk),
      .rst_n(dst_rst_n),
      .d    (req),
      .q    (req_dst)
  );

  // Take the held value, which stays put until the acknowledge returns
  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n) begin
      dst_data <= '0;
      req_seen <= 1'b0;
      ack <= 1'b0;
    end else if (req_dst != req_seen) begin
      dst_data <= held;
      req_seen <= req_dst;
      ack <= req_dst;
    end
  end

  puttick_sync u_ack_sync (
      .clk  (src_clk),
      .rst_n(src_rst_n),
      .d    (ack),
      .q    (ack_src)
  );

endmodule
