// Divider count probe

module divider_count_probe (
  input logic        fref,
  input logic [15:0] count
);

  int    handle = 0;
  string path;

  // Open the count log when one is asked for
  initial
    if ($value$plusargs("count_log=%s", path)) begin
      handle = $fopen(path, "w");
      if (handle == 0) $fatal(1, "probe: cannot write %s", path);
    end

  // Write the count in the fref domain after every rising edge
  always @(posedge fref)
    if (handle != 0) $fwrite(handle, "C %.6f %0d\n", $realtime, count);

endmodule

bind bogle_digital divider_count_probe count_probe (.fref(fref), .count(divider_count));
