// Ring-cycle counter over reference windows
module freqmon (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        ck8,
    input  logic        ck8_rst_n,
    input  logic [ 3:0] q,
    input  logic        restart,
    input  logic [ 8:0] window,
    output logic [15:0] count,
    output logic        valid
);

  localparam int COARSE = 13;

  // Coarse counts of ck8, Gray coded
  logic [COARSE-1:0] rise_bin, rise_next, rise_gray, fall_gray;

  assign rise_next = rise_bin + 1'b1;

  always_ff @(posedge ck8 or negedge ck8_rst_n) begin
    if (!ck8_rst_n) begin
      rise_bin <= '0;
      rise_gray <= '0;
    end else begin
      rise_bin <= rise_next;
      rise_gray <= rise_next ^ (rise_next >> 1);
    end
  end

  // The falling edge keeps a copy that is stable while ck8 is high
  always_ff @(negedge ck8 or negedge ck8_rst_n) begin
    if (!ck8_rst_n) fall_gray <= '0;
    else fall_gray <= rise_gray;
  end

  // Sample both counts and the prescaler state at the same edge
  logic [3:0] q_ref;
  logic [COARSE-1:0] rise_ref, fall_ref;

  puttick_sync #(.WIDTH(4)) u_q_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (q),
      .q    (q_ref)
  );

  puttick_sync #(.WIDTH(COARSE)) u_rise_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (rise_gray),
      .q    (rise_ref)
  );

  puttick_sync #(.WIDTH(COARSE)) u_fall_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (fall_gray),
      .q    (fall_ref)
  );

  function automatic logic [COARSE-1:0] gray_to_binary(input logic [COARSE-1:0] gray);
    logic [COARSE-1:0] binary;
    binary[COARSE-1] = gray[COARSE-1];
    for (int i = COARSE - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // Decode the Johnson state; q0 and q2 carry their bits inverted
  logic [3:0] johnson;
  logic [2:0] ones, fine;

  assign johnson = {q_ref[3], ~q_ref[2], q_ref[1], ~q_ref[0]};
  assign ones = 3'(johnson[0]) + 3'(johnson[1]) + 3'(johnson[2]) + 3'(johnson[3]);
  assign fine = johnson[3] ? 3'(4'd8 - 4'(ones)) : ones;

  // In the first half of the ck8 cycle the rising count has been stable for
  // four ring cycles, in the second half the falling copy has.
  logic [COARSE-1:0] coarse;
  logic [15:0] cycles_now;

  assign coarse = fine[2] ? gray_to_binary(fall_ref) : gray_to_binary(rise_ref);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) cycles_now <= '0;
    else cycles_now <= {coarse, fine};
  end

  // Window of reference cycles
  logic [15:0] cycles_start;
  logic [ 8:0] elapsed;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      cycles_start <= '0;
      elapsed <= '0;
      count <= '0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (restart) begin
        cycles_start <= cycles_now;
        elapsed <= 9'd1;
      end else if (elapsed == window) begin
        count <= cycles_now - cycles_start;
        valid <= 1'b1;
        cycles_start <= cycles_now;
        elapsed <= 9'd1;
      end else if (elapsed != 0) begin
        elapsed <= elapsed + 1'b1;
      end
    end
  end

endmodule
