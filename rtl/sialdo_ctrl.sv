// Enable sequencer and 5-bit SAR offset search of the sialdo regulator.
`timescale 1ns / 1ps

module sialdo_ctrl #(
    parameter int SYNC_CLOCKS = 2,       // EN synchroniser depth
    parameter int BIAS_CLOCKS = 30,      // bias settling with CAL high
    parameter int VGOOD_CLOCKS = 80,     // VGOOD high before the search, so a VIN ramp has ended
    parameter int BIT_CLOCKS = 12,       // 11 settling clocks and one STROBE clock a bit
    parameter int RAMP_CLOCKS = 40,      // soft start
    parameter int SETTLE_CLOCKS = 20,    // from SSDONE to READY
    parameter bit KEEP_ON_HIGH = 1'b1,   // cmp high means S1B is low, so the trial bit stays
    parameter int FINAL_STEP = 1,        // codes added after the search
    parameter int SLEW_CLOCKS = 4000     // longest wait for VIN to stop rising, 400 us
) (
    input  logic       clk,
    input  logic       en,
    input  logic       vgood,            // VIN and VREF valid, from the lock-out
    input  logic       fault,            // unfiltered lock-out fault, at least two clocks long
    input  logic       cmp,
    input  logic       pgood,            // VFB near its level
    input  logic       slew,             // VIN rising, from the lock-out's slew detector
    output logic       ready,
    output logic       strobe,
    output logic       cal,
    output logic       ss_done,
    output logic [4:0] trim
);

  typedef enum logic [2:0] {
    IDLE,
    BIAS,
    SEARCH,
    RAMP,
    SETTLE,
    DONE,
    RECOVER
  } state_t;

  localparam int COUNT_BITS = 7;
  localparam int WAIT_BITS = $clog2(SLEW_CLOCKS + 1);
  localparam logic [4:0] MID_CODE = 5'b10000;

  // EN SYNCHRONISER
  // EN or VGOOD low resets everything at once; the release is taken through two flops.
  logic run;
  logic [SYNC_CLOCKS-1:0] en_sync;
  logic enabled;

  assign run = en & vgood;

  always_ff @(posedge clk or negedge run) begin
    if (!run) en_sync <= '0;
    else en_sync <= {en_sync[SYNC_CLOCKS-2:0], 1'b1};
  end

  assign enabled = en_sync[SYNC_CLOCKS-1];

  // VGOOD AGE
  // A shift register rather than a binary counter: VGOOD can be high from power-up and never
  // reset it, and a shift register still fills with ones within VGOOD_CLOCKS from any state,
  // where a binary counter would stay unknown in simulation. EN does not clear it, so time
  // with VIN valid before EN counts.
  logic [VGOOD_CLOCKS-1:0] vgood_age;
  logic vgood_settled;

  always_ff @(posedge clk or negedge vgood) begin
    if (!vgood) vgood_age <= '0;
    else vgood_age <= {vgood_age[VGOOD_CLOCKS-2:0], 1'b1};
  end

  assign vgood_settled = vgood_age[VGOOD_CLOCKS-1];

  // INPUT SAMPLES
  // FAULT and PGOOD are asynchronous. One flop each is enough at 10 MHz, as for cmp, and it
  // keeps every state flop on the same sample.
  logic fault_seen;
  logic [1:0] pgood_seen;                // [0] the last sample, [1] the one before

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      fault_seen <= 1'b0;
      pgood_seen <= 2'b11;
    end else begin
      fault_seen <= fault;
      pgood_seen <= {pgood_seen[0], pgood};
    end
  end

  // VIN SLEW
  // A rising VIN reaches the first stage's mirror through the Miller and feedforward caps and
  // reads as offset, so the search neither starts nor goes on while SLEW is high. Ripple
  // can hold SLEW high for good, so after SLEW_CLOCKS of waiting, longer than any ramp above
  // the detector's threshold takes, it is ignored until the next enable.
  state_t state;
  logic slew_seen;
  logic [WAIT_BITS-1:0] slew_wait;
  logic slew_spent;
  logic slew_hold;

  assign slew_spent = (slew_wait == WAIT_BITS'(SLEW_CLOCKS));
  assign slew_hold = slew_seen & ~slew_spent;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      slew_seen <= 1'b0;
      slew_wait <= '0;
    end else begin
      slew_seen <= slew;
      if (slew_hold && (state == BIAS || state == SEARCH)) slew_wait <= slew_wait + 1'b1;
    end
  end

  // SEQUENCER AND SAR
  logic [COUNT_BITS-1:0] count;
  logic [2:0] bit_index;
  logic [4:0] trial;
  logic [4:0] last_code;
  logic [5:0] raised_code;

  // The search ends on the last code below balance, and the regulated balance lies above
  // the calibrated one, so the code is raised by FINAL_STEP, short of 31.
  assign last_code = (cmp == KEEP_ON_HIGH) ? trim : (trim & ~5'b00001);
  assign raised_code = {1'b0, last_code} + 6'(FINAL_STEP);

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 3'd4;
      trim      <= MID_CODE;
      trial     <= MID_CODE;
      cal       <= 1'b0;
      strobe    <= 1'b0;
      ss_done   <= 1'b0;
      ready     <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (enabled) begin
            state <= BIAS;
            cal   <= 1'b1;
            count <= '0;
          end
        end

        // A fault holds the bias phase at its start. Once BIAS_CLOCKS have passed, the search
        // still waits for VGOOD to have been high VGOOD_CLOCKS and for VIN to stop rising.
        BIAS: begin
          if (fault_seen) begin
            count <= '0;
          end else if (count == COUNT_BITS'(BIAS_CLOCKS - 1)) begin
            if (vgood_settled && !slew_hold) begin
              state     <= SEARCH;
              count     <= '0;
              bit_index <= 3'd4;
              trial     <= MID_CODE;
              trim      <= MID_CODE;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        // A dip of VIN collapses S1A and S1B, and a rise shifts them, so a fault or SLEW
        // anywhere in the search restarts it.
        SEARCH: begin
          if (fault_seen || slew_hold) begin
            state     <= BIAS;
            count     <= '0;
            bit_index <= 3'd4;
            trial     <= MID_CODE;
            trim      <= MID_CODE;
            strobe    <= 1'b0;
          end else begin
            strobe <= (count == COUNT_BITS'(BIT_CLOCKS - 2));
            if (count == COUNT_BITS'(BIT_CLOCKS - 1)) begin
              // cmp was sampled at the end of the STROBE clock
              count <= '0;
              if (bit_index == 3'd0) begin
                trim  <= raised_code[5] ? 5'd31 : raised_code[4:0];
                state <= RAMP;
                cal   <= 1'b0;
              end else begin
                trim      <= ((cmp == KEEP_ON_HIGH) ? trim : (trim & ~trial)) | (trial >> 1);
                trial     <= trial >> 1;
                bit_index <= bit_index - 1'b1;
              end
            end else begin
              count <= count + 1'b1;
            end
          end
        end

        RAMP: begin
          if (count == COUNT_BITS'(RAMP_CLOCKS - 1)) begin
            state   <= SETTLE;
            count   <= '0;
            ss_done <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        SETTLE: begin
          if (count == COUNT_BITS'(SETTLE_CLOCKS - 1)) begin
            state <= DONE;
            ready <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        // Two low samples of PGOOD take the output back to the soft-start node, and the
        // ramp and settle phases run again with the trim kept.
        DONE: begin
          if (pgood_seen == 2'b00) begin
            state   <= RECOVER;
            ready   <= 1'b0;
            ss_done <= 1'b0;
          end
        end

        RECOVER: begin
          if (pgood_seen[0]) begin
            state <= RAMP;
            count <= '0;
          end
        end

        default: state <= DONE;
      endcase
    end
  end

endmodule
