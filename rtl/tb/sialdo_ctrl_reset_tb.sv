// Reset test of the sequencer, from unknown inputs.
`timescale 1ns / 1ps

module sialdo_ctrl_reset_tb;

  logic clk;
  logic en;
  logic vgood;
  logic cmp;
  logic ready;
  logic strobe;
  logic cal;
  logic ss_done;
  logic [4:0] trim;

  sialdo_ctrl dut (
      .clk(clk),
      .en(en),
      .vgood(vgood),
      .cmp(cmp),
      .ready(ready),
      .strobe(strobe),
      .cal(cal),
      .ss_done(ss_done),
      .trim(trim)
  );

  int unknowns;

  function automatic int unknown_bits(input logic [8:0] bits);
    int count;
    count = 0;
    foreach (bits[i]) if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic two_clocks();
    repeat (2) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
  endtask

  initial begin
    unknowns = 0;

    // EVERY INPUT UNKNOWN
    clk = 1'bx;
    en = 1'bx;
    vgood = 1'bx;
    cmp = 1'bx;
    #100;

    // EN LOW FOR TWO CLOCKS
    clk = 1'b0;
    en = 1'b0;
    two_clocks();
    unknowns += unknown_bits({ready, strobe, cal, ss_done, trim});

    // VGOOD LOW FOR TWO CLOCKS, EN UNKNOWN
    en = 1'bx;
    #100;
    vgood = 1'b0;
    two_clocks();
    unknowns += unknown_bits({ready, strobe, cal, ss_done, trim});

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
