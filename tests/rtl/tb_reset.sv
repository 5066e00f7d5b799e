// Reset testbench for Icarus
`timescale 1ps/1ps

module tb_reset;

  logic        fdiv = 1'b0;
  logic        fref = 1'b0;
  logic        rst_n;
  logic        fdiv_running = 1'b0;
  logic        fref_running = 1'b0;
  logic [7:0]  q = 8'h3C;

  logic [3:0]  mod;
  logic [19:0] modulator_input;
  logic [7:0]  word;
  logic [2:0]  phase;
  logic [15:0] unwrapped;
  logic        valid;
  logic [15:0] count;
  wire  [5:0]  dout;

  bogle_mash mash (
    .fdiv(fdiv), .rst_n(rst_n), .enable(1'b1),
    .integer_part(4'd9), .fraction(16'h4000), .mod(mod)
  );

  bogle_predistortion predistortion (
    .fdiv(fdiv), .rst_n(rst_n), .bypass(1'b0),
    .setpoint(20'hA4000), .modulator_input(modulator_input)
  );

  bogle_phase_decoder phase_decoder (
    .fref(fref), .rst_n(rst_n), .q(q), .word(word), .phase(phase),
    .unwrapped(unwrapped), .valid(valid)
  );

  bogle_divider_count divider_count (
    .fdiv(fdiv), .fref(fref), .rst_n(rst_n), .count(count)
  );

  loop_logic loop (
    .din({1'b0, rst_n, q, fdiv, fref}),
    .dout(dout)
  );

  always #1250 if (fref_running) fref = ~fref;

  initial begin
    #300;
    forever #1190 if (fdiv_running) fdiv = ~fdiv;
  end

  task automatic report(input bit ok, input string name, input string detail);
    $display("%s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  function automatic string unknown_outputs();
    string list;
    list = "";
    if ($isunknown(mod)) list = {list, " mod"};
    if ($isunknown(modulator_input)) list = {list, " modulator_input"};
    if ($isunknown(word)) list = {list, " word"};
    if ($isunknown(phase)) list = {list, " phase"};
    if ($isunknown(unwrapped)) list = {list, " unwrapped"};
    if ($isunknown(valid)) list = {list, " valid"};
    if ($isunknown(count)) list = {list, " count"};
    if ($isunknown(dout)) list = {list, " dout"};
    return list;
  endfunction

  task automatic check_known(input string name);
    string list;
    list = unknown_outputs();
    if (list == "") report(1'b1, name, "every output known");
    else            report(1'b0, name, {"unknown:", list});
  endtask

  // Watch every output on both clocks for a while
  task automatic check_running(input string name, input int cycles);
    int bad;
    bad = 0;
    repeat (cycles) begin
      @(posedge fref);
      #100;
      if (unknown_outputs() != "") bad++;
    end
    report(bad == 0, name, $sformatf("%0d of %0d reference cycles with an unknown output", bad, cycles));
  endtask

  initial begin
    $display("tb_reset: outputs after reset in four-state simulation");
    #10;
    rst_n = 1'b0;
    #10;
    check_known("reset_asserted_clocks_stopped");
    report(mod == 4'd10 && dout == 6'b001010, "reset_modulus",
           $sformatf("mod %0d and dout %06b in reset", mod, dout));
    #1000;
    rst_n = 1'b1;
    #1000;
    check_known("reset_released_clocks_stopped");
    fref_running = 1'b1;
    check_running("reset_fref_running_fdiv_held", 20);
    fdiv_running = 1'b1;
    check_running("reset_both_clocks_running", 200);
    rst_n = 1'b0;
    #10;
    check_known("reset_asserted_while_running");
    #5000;
    rst_n = 1'b1;
    check_running("reset_second_release", 50);
    $finish;
  end

endmodule
