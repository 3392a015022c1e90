// Shared constants of the logic
package puttick_pkg;

  // Counting windows in reference cycles
  localparam int SEARCH_WINDOW = 16;
  localparam int GAIN_WINDOW = 32;
  localparam int MONITOR_WINDOW = 256;

  // Sequencer timing in reference cycles
  localparam int PRESET_CYCLES = 160;
  localparam int SETTLE_CYCLES = 8;
  localparam int GAIN_SETTLE_CYCLES = 32;
  localparam int SAMPLE_LAG = 3;
  localparam int LOCK_CYCLES = 384;

  // Pump code arithmetic
  localparam int K0_X16 = 1235;
  localparam int CODE_MIN = 1;
  localparam int CODE_MAX = 31;

  // Lock detector
  localparam int INPHASE_RUN = 64;

  // Failure codes
  localparam logic [2:0] FAIL_NONE = 3'd0;
  localparam logic [2:0] FAIL_ABOVE = 3'd1;
  localparam logic [2:0] FAIL_BELOW = 3'd2;
  localparam logic [2:0] FAIL_CLAMP = 3'd3;
  localparam logic [2:0] FAIL_NO_LOCK = 3'd4;

  // Preset selection
  localparam logic [1:0] PSEL_LO = 2'd0;
  localparam logic [1:0] PSEL_MID = 2'd1;
  localparam logic [1:0] PSEL_HI = 2'd2;

  // Preset taps, eight a preset span, from one span below vpre_lo. Tap 8 is vpre_lo,
  // tap 12 vpre_mid and tap 16 vpre_hi.
  localparam int TAP_STEPS = 8;
  localparam int TAP_COUNT = 16;
  localparam logic [3:0] MID_TAP = 4'd12;

  // Sequencer states, as the status register reads them
  typedef enum logic [3:0] {
    S_PRESET = 4'd0,
    S_SEARCH_SETTLE = 4'd1,
    S_SEARCH_COUNT = 4'd2,
    S_GAIN_SETTLE = 4'd3,
    S_GAIN_COUNT = 4'd4,
    S_DIVIDE = 4'd5,
    S_RELEASE = 4'd6,
    S_LOCK_WAIT = 4'd7,
    S_LOCKED = 4'd8,
    S_FAIL = 4'd9,
    S_NO_REF = 4'd10,
    S_CHOOSE = 4'd11,
    S_CODE = 4'd12,
    S_TAP = 4'd13
  } state_t;

  // What a search count measures
  typedef enum logic {
    M_BINARY = 1'b0,
    M_BAND = 1'b1
  } measure_t;

endpackage
