// Lock and loss-of-lock detector

module bogle_lock_detect #(
  parameter int COUNT_WIDTH = 16,
  parameter int WINDOW_CYCLES = 256,
  parameter int LOCK_WINDOWS = 4,
  parameter int LOCK_TOLERANCE = 1,
  parameter int LOSS_TOLERANCE = 2
) (
  input  logic                   fref,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic [COUNT_WIDTH-1:0] divider_count,
  output logic                   locked,
  output logic                   loss_of_lock
);

  localparam int CYCLE_BITS = $clog2(WINDOW_CYCLES);
  localparam int GOOD_BITS = $clog2(LOCK_WINDOWS + 1);
  localparam logic [CYCLE_BITS-1:0] LAST_CYCLE = CYCLE_BITS'(WINDOW_CYCLES - 1);

  logic [CYCLE_BITS-1:0]         cycle;
  logic [COUNT_WIDTH-1:0]        window_start;
  logic [COUNT_WIDTH-1:0]        window_edges;
  logic signed [COUNT_WIDTH:0]   difference;
  logic [COUNT_WIDTH:0]          magnitude;
  logic [GOOD_BITS-1:0]          good_windows;
  logic                          window_end;

  // Compare the divider edges of one window with its reference cycles
  assign window_end = cycle == LAST_CYCLE;
  assign window_edges = divider_count - window_start;
  assign difference = $signed({1'b0, window_edges}) - $signed((COUNT_WIDTH + 1)'(WINDOW_CYCLES));
  assign magnitude = difference < 0 ? (COUNT_WIDTH + 1)'(-difference) : (COUNT_WIDTH + 1)'(difference);

  always_ff @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      cycle        <= '0;
      window_start <= '0;
      good_windows <= '0;
      locked       <= 1'b0;
      loss_of_lock <= 1'b0;
    end else if (!enable) begin
      cycle        <= '0;
      window_start <= divider_count;
      good_windows <= '0;
      locked       <= 1'b0;
      loss_of_lock <= 1'b0;
    end else begin
      cycle        <= cycle + 1'b1;
      loss_of_lock <= 1'b0;
      if (window_end) begin
        window_start <= divider_count;

        // Drop lock on a large error, keep it through a window off by the hysteresis
        if (locked) begin
          if (magnitude > (COUNT_WIDTH + 1)'(LOSS_TOLERANCE)) begin
            locked       <= 1'b0;
            loss_of_lock <= 1'b1;
            good_windows <= '0;
          end
        end else if (magnitude > (COUNT_WIDTH + 1)'(LOCK_TOLERANCE)) begin
          good_windows <= '0;
        end else if (good_windows == GOOD_BITS'(LOCK_WINDOWS - 1)) begin
          good_windows <= GOOD_BITS'(LOCK_WINDOWS);
          locked       <= 1'b1;
        end else begin
          good_windows <= good_windows + 1'b1;
        end
      end
    end

endmodule
