// Reset test of the sequencer, from unknown inputs.
`timescale 1ns / 1ps

module sialdo_ctrl_reset_tb;

  logic clk;
  logic en;
  logic vgood;
  logic fault;
  logic cmp;
  logic pgood;
  logic slew;
  logic ready;
  logic strobe;
  logic cal;
  logic ss_done;
  logic [4:0] trim;

  sialdo_ctrl dut (
      .clk(clk),
      .en(en),
      .vgood(vgood),
      .fault(fault),
      .cmp(cmp),
      .pgood(pgood),
      .slew(slew),
      .ready(ready),
      .strobe(strobe),
      .cal(cal),
      .ss_done(ss_done),
      .trim(trim)
  );

  // A second sequencer whose VGOOD is high from time 0 and never falls, as in a deck that
  // starts with VIN valid; only EN resets it.
  logic powered_en;
  logic powered_vgood = 1'b1;
  logic powered_ready;
  logic powered_strobe;
  logic powered_cal;
  logic powered_ss_done;
  logic [4:0] powered_trim;

  sialdo_ctrl powered (
      .clk(clk),
      .en(powered_en),
      .vgood(powered_vgood),
      .fault(fault),
      .cmp(cmp),
      .pgood(pgood),
      .slew(slew),
      .ready(powered_ready),
      .strobe(powered_strobe),
      .cal(powered_cal),
      .ss_done(powered_ss_done),
      .trim(powered_trim)
  );

  int unknowns;

  function automatic int unknown_bits(input logic [8:0] bits);
    int count;
    count = 0;
    foreach (bits[i]) if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic clocks(input int number);
    repeat (number) begin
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
    fault = 1'bx;
    cmp = 1'bx;
    pgood = 1'bx;
    slew = 1'bx;
    powered_en = 1'bx;
    #100;

    // EN LOW FOR TWO CLOCKS
    clk = 1'b0;
    en = 1'b0;
    powered_en = 1'b0;
    clocks(2);
    unknowns += unknown_bits({ready, strobe, cal, ss_done, trim});
    unknowns += unknown_bits({powered_ready, powered_strobe, powered_cal, powered_ss_done, powered_trim});

    // VGOOD LOW FOR TWO CLOCKS, EN UNKNOWN
    en = 1'bx;
    #100;
    vgood = 1'b0;
    clocks(2);
    unknowns += unknown_bits({ready, strobe, cal, ss_done, trim});

    // A WHOLE SEQUENCE AFTER EACH RESET
    // Every count that the sequence waits on must have come out of reset known, so both
    // sequencers reach READY on a known code.
    fault = 1'b0;
    pgood = 1'b1;
    slew = 1'b0;
    cmp = 1'b0;
    en = 1'b1;
    vgood = 1'b1;
    powered_en = 1'b1;
    clocks(300);
    unknowns += unknown_bits({ready, strobe, cal, ss_done, trim});
    unknowns += unknown_bits({powered_ready, powered_strobe, powered_cal, powered_ss_done, powered_trim});
    unknowns += (ready === 1'b1 ? 0 : 1) + (powered_ready === 1'b1 ? 0 : 1);

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
