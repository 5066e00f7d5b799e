// Phase decoder testbench
`timescale 1ps/1ps

module tb_phase_decoder;

  logic               fref = 1'b0;
  logic               rst_n = 1'b1;
  logic [7:0]         q = 8'h0F;
  logic [7:0]         word;
  logic [2:0]         phase;
  logic signed [15:0] unwrapped;
  logic               valid;

  bogle_phase_decoder dut (
    .fref(fref),
    .rst_n(rst_n),
    .q(q),
    .word(word),
    .phase(phase),
    .unwrapped(unwrapped),
    .valid(valid)
  );

  always #1250 fref = ~fref;

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic logic [7:0] clean_word(input int p);
    logic [7:0] code;
    code = 8'h0F;
    for (int i = 0; i < p; i++) code = {code[6:0], code[7]};
    return code;
  endfunction

  // Hold a word long enough to pass the synchroniser and the decoder
  task automatic hold(input logic [7:0] value);
    @(negedge fref);
    q = value;
    repeat (4) @(posedge fref);
    #10;
  endtask

  function automatic int circular_distance(input int a, input int b);
    int d;
    d = (a - b + 8) % 8;
    return d > 4 ? 8 - d : d;
  endfunction

  // Decode every clean word
  task automatic check_clean();
    int errors;
    errors = 0;
    for (int p = 0; p < 8; p++) begin
      hold(clean_word(p));
      if (phase != 3'(p) || unwrapped[2:0] != 3'(p)) begin
        errors++;
        $display("  word %08b decoded %0d, expected %0d", clean_word(p), phase, p);
      end
    end
    report(errors == 0, "decoder_clean_words", $sformatf("%0d of 8 words wrong", errors));
  endtask

  // Decode every single-bit bubble to a nearest clean code, the earlier one on a tie
  task automatic check_bubbles();
    int          errors;
    int          exact;
    int          ties;
    logic [7:0]  bubbled;
    int          distance [8];
    int          best;
    int          count;
    errors = 0;
    exact = 0;
    ties = 0;
    for (int p = 0; p < 8; p++) begin
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        bubbled = clean_word(p) ^ (8'h01 << bit_index);
        best = 9;
        for (int c = 0; c < 8; c++) begin
          distance[c] = $countones(bubbled ^ clean_word(c));
          if (distance[c] < best) best = distance[c];
        end
        count = 0;
        for (int c = 0; c < 8; c++) if (distance[c] == best) count++;
        hold(bubbled);
        if (distance[phase] != best || circular_distance(int'(phase), p) > 1 ||
            (count == 1 && phase != 3'(p)) ||
            (count == 2 && distance[(int'(phase) + 1) % 8] != best)) begin
          errors++;
          $display("  word %08b from phase %0d decoded %0d", bubbled, p, phase);
        end
        if (count == 1) exact++;
        else ties++;
      end
    end
    report(errors == 0, "decoder_single_bubbles",
           $sformatf("%0d of 64 words wrong (%0d with one nearest code, %0d on a tie)",
                     errors, exact, ties));
  endtask

  // Walk the phase and compare the unwrapped count
  task automatic check_walk(input string name, input int start, input int step, input int steps);
    int expected;
    int begin_value;
    int errors;
    int p;
    hold(clean_word(start));
    begin_value = int'(unwrapped);
    expected = begin_value;
    errors = 0;
    p = start;
    for (int k = 0; k < steps; k++) begin
      p = ((p + step) % 8 + 8) % 8;
      expected += step;
      @(negedge fref);
      q = clean_word(p);
      @(posedge fref);
    end
    repeat (4) @(posedge fref);
    #10;
    if (int'(unwrapped) != expected || phase != 3'(p)) errors++;
    report(errors == 0, name, $sformatf("unwrapped %0d to %0d, expected %0d, phase %0d",
                                        begin_value, unwrapped, expected, phase));
  endtask

  // Measure the latency from the subsampler word to the phase
  task automatic check_latency();
    int edges;
    hold(clean_word(2));
    @(negedge fref);
    q = clean_word(3);
    edges = 0;
    while (phase != 3'd3 && edges < 10) begin
      @(posedge fref);
      #10;
      edges++;
    end
    report(edges == 3, "decoder_latency",
           $sformatf("phase follows the word after %0d reference edges (two-flop synchroniser and decoder)",
                     edges));
  endtask

  initial begin
    $display("tb_phase_decoder: subsampler decoding cases");
    rst_n = 1'b0;
    #3000;
    rst_n = 1'b1;
    repeat (4) @(posedge fref);
    #10;
    report(valid && phase == 3'd0 && unwrapped == 16'sd0, "decoder_after_reset",
           $sformatf("valid %0d, phase %0d, unwrapped %0d", valid, phase, unwrapped));
    check_clean();
    check_bubbles();
    check_walk("decoder_unwrap_up_through_7_to_0", 5, 1, 5);
    check_walk("decoder_unwrap_down_through_0_to_7", 2, -1, 5);
    check_walk("decoder_unwrap_up_long", 0, 1, 100);
    check_walk("decoder_unwrap_down_long", 3, -1, 100);
    check_walk("decoder_unwrap_steps_of_3", 6, 3, 40);
    check_walk("decoder_unwrap_steps_of_minus_3", 1, -3, 40);
    check_latency();
    $finish;
  end

endmodule
