`timescale 1ns / 1ps

// Test-mode frequency counter of Pelif.
//
// The comparator output osc is brought into the clk domain by two flops, and
// a third flop finds its rising edges. A start pulse clears the result and arms
// the counter, which then counts clk cycles from the next rising edge of osc to
// the 16th rising edge after it and holds that count with done asserted until
// the next start. Once counting has begun, the count saturates at 4095 and the
// measurement then ends with done asserted, so a very slow oscillator reads as
// full scale. With no rising edge of osc after start (osc held low or high),
// the counter stays armed: done stays low and count reads 0, so the tester
// needs its own time-out.

module pelif_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc,
    output logic [11:0] count,
    output logic        done
);

  localparam int PERIODS = 16;
  localparam logic [11:0] FULL_SCALE = '1;

  typedef enum logic [1:0] {
    IDLE,
    ARMED,
    COUNTING
  } state_t;

  // osc synchroniser and edge detector
  logic osc_meta, osc_sync, osc_last;
  logic osc_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      osc_meta <= 1'b0;
      osc_sync <= 1'b0;
      osc_last <= 1'b0;
    end else begin
      osc_meta <= osc;
      osc_sync <= osc_meta;
      osc_last <= osc_sync;
    end
  end

  assign osc_rise = osc_sync && !osc_last;

  // measurement
  state_t state;
  logic [3:0] periods;
  logic last_period, full;

  assign last_period = osc_rise && (periods == 4'(PERIODS - 1));
  assign full = (count == FULL_SCALE - 1'b1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      periods <= '0;
      count   <= '0;
      done    <= 1'b0;
    end else if (start) begin
      state   <= ARMED;
      periods <= '0;
      count   <= '0;
      done    <= 1'b0;
    end else begin
      case (state)
        ARMED:
          if (osc_rise) state <= COUNTING;

        COUNTING: begin
          count <= count + 1'b1;
          if (osc_rise) periods <= periods + 1'b1;
          if (last_period || full) begin
            state <= IDLE;
            done  <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
