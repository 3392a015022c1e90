// Lock detector
module lockdet
  import puttick_pkg::*;
(
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        enable,
    input  logic        inphase,
    input  logic [ 4:0] n,
    input  logic [15:0] count,
    input  logic        count_valid,
    output logic        lock
);

  logic inphase_ref;

  puttick_sync u_inphase_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (inphase),
      .q    (inphase_ref)
  );

  // Successive in-phase cycles, and the last two counts against 32*N
  logic [6:0] run;
  logic [1:0] good;
  logic [15:0] target;
  logic count_good;

  assign target = 16'(n) << 5;
  assign count_good = (count <= target + 16'd1) && (count + 16'd1 >= target);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      run <= '0;
      good <= '0;
      lock <= 1'b0;
    end else if (!enable) begin
      run <= '0;
      good <= '0;
      lock <= 1'b0;
    end else begin
      if (!inphase_ref) run <= '0;
      else if (run != 7'(INPHASE_RUN)) run <= run + 1'b1;
      if (count_valid) good <= {good[0], count_good};
      lock <= (run == 7'(INPHASE_RUN)) && (good == 2'b11);
    end
  end

endmodule
