// bg_cal: 6-bit SAR calibration of the bandgap OTA's offset trim.
// VDDD domain, 1 MHz clock.
//
// Sequence
//   rst_n low (asynchronous): cal = pre = cmp_clk = 0, trim = 100000, done = flag = 0.
//   rst_n high is released through two flops; ok is synchronised through two flops.
//   N_WAIT clocks after the synchronised ok is seen high: cal = 1, then 2 clocks.
//   Six steps, MSB first, K = 3 clocks each; t0 = the step's rising edge, T = 1 clock:
//     t0         trial bit set, pre = 1
//     t0 + T     pre = 0
//     t0 + 5T/2  cmp_clk = 1                  (falling edge; the comparator decides)
//     t0 + 3T    cmp sampled: bit kept if cmp = 0, cleared if cmp = 1 (code too high);
//                cmp_clk = 0; next step's trial bit and pre
//   so out is preset for 1 clock and integrates for 1.5 clocks before cmp_clk rises.
//   After the sixth decision cal = 0; N_SETTLE clocks later done = 1, flag = 1 if the
//   code ended at 000000 or 111111 (offset beyond reach), and the clock is gated off.
//   A new rst_n low restarts from mid-code. If the synchronised ok falls at any time before
//   done, the search is abandoned: trim = 100000, cal = pre = cmp_clk = 0, and the sequence
//   starts again from waiting for ok.
//
// cmp is the comparator's latched output, launched by cmp_clk (derived from this clock)
// and sampled half a clock later, so it needs no synchroniser; the comparator has 0.5 us
// to resolve.
//
// Clock stopped mid-search: pre or cmp_clk can stay high, cal stays 1 (loop open, vn
// drifting on its hold capacitor) and trim keeps a partial code until the clock returns
// or rst_n is pulsed. No guard here; a watchdog on an independent time base (e.g. a slow
// RC oscillator forcing cal = 0) would be the place for it.

module bg_cal #(
  parameter int N_WAIT   = 16,  // clocks from synchronised ok to cal = 1 (>= 1)
  parameter int N_SETTLE = 16   // clocks from cal = 0 to done = 1 (>= 1)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       ok,
  output logic [5:0] trim,
  output logic       cal,
  output logic       pre,
  output logic       cmp_clk,
  output logic       done,
  output logic       flag
);

  localparam int NMAX = (N_WAIT > N_SETTLE) ? N_WAIT : N_SETTLE;
  localparam int CW   = (NMAX > 2) ? $clog2(NMAX) : 1;  // counter also counts the 2 cal clocks

  typedef enum logic [2:0] {
    S_IDLE,    // waiting for the synchronised ok
    S_WAIT,    // N_WAIT clocks
    S_CAL,     // cal = 1, 2 clocks before the first step
    S_STEP,    // six SAR steps
    S_SETTLE,  // cal = 0, N_SETTLE clocks
    S_DONE     // clock gated off
  } state_t;

  // Clock gate: latch transparent while clk is low, so the enable changes only while
  // gclk is low and gclk never glitches. Enable drops once done = 1; rst_n clears done
  // asynchronously and the clock comes back at the next low phase.
  logic en_l;
  logic gclk;

  always_latch
    if (!clk) en_l = ~done;

  assign gclk = clk & en_l;

  // Reset: asserts asynchronously, releases on the second rising edge.
  logic [1:0] rst_q;
  logic       rst_s_n;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};

  assign rst_s_n = rst_q[1];

  // ok synchroniser.
  logic [1:0] ok_q;

  always_ff @(posedge gclk or negedge rst_s_n)
    if (!rst_s_n) ok_q <= 2'b00;
    else          ok_q <= {ok_q[0], ok};

  // SAR state. pre is high in a step's first clock, mid in its second, cc_p in its third; the
  // falling-edge copy cc_n starts cmp_clk half a clock into the third. cmp_clk is an AND of
  // one rising-edge and one falling-edge flop, which never change at the same time, so it is
  // glitch-free; pre comes straight from a flop.
  state_t        st;
  logic [CW-1:0] cnt;
  logic [5:0]    m;       // one-hot: bit under trial
  logic          mid, cc_p;
  logic          cc_n;

  always_ff @(posedge gclk or negedge rst_s_n)
    if (!rst_s_n) begin
      st    <= S_IDLE;
      cnt   <= '0;
      m     <= 6'b100000;
      trim  <= 6'b100000;
      cal   <= 1'b0;
      pre   <= 1'b0;
      mid   <= 1'b0;
      cc_p  <= 1'b0;
      done  <= 1'b0;
      flag  <= 1'b0;
    end else if (st != S_IDLE && st != S_DONE && !ok_q[1]) begin
      // ok fell before done (a supply dipped or the core restarted): back to mid-code, loop
      // closed, and wait for ok again
      st    <= S_IDLE;
      cnt   <= '0;
      m     <= 6'b100000;
      trim  <= 6'b100000;
      cal   <= 1'b0;
      pre   <= 1'b0;
      mid   <= 1'b0;
      cc_p  <= 1'b0;
    end else begin
      case (st)
        S_IDLE:
          if (ok_q[1]) begin
            st  <= S_WAIT;
            cnt <= '0;
          end
        S_WAIT:
          if (cnt == CW'(N_WAIT - 1)) begin
            st  <= S_CAL;
            cnt <= '0;
            cal <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        S_CAL:
          if (cnt == CW'(1)) begin
            st    <= S_STEP;
            trim  <= trim | m;    // MSB trial (already set by reset)
            pre   <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        S_STEP:
          if (pre) begin          // end of the step's first clock
            pre <= 1'b0;
            mid <= 1'b1;
          end else if (mid) begin // end of its second
            mid  <= 1'b0;
            cc_p <= 1'b1;
          end else begin          // end of the step: decide
            cc_p <= 1'b0;
            if (m[0]) begin
              trim <= cmp ? (trim & ~m) : trim;
              st   <= S_SETTLE;
              cnt  <= '0;
              cal  <= 1'b0;
            end else begin
              trim  <= (cmp ? (trim & ~m) : trim) | (m >> 1);
              m     <= m >> 1;
              pre   <= 1'b1;
            end
          end
        S_SETTLE:
          if (cnt == CW'(N_SETTLE - 1)) begin
            st   <= S_DONE;
            done <= 1'b1;
            flag <= (trim == 6'b000000) || (trim == 6'b111111);
          end else begin
            cnt <= cnt + 1'b1;
          end
        default: ;                // S_DONE: hold (clock gated)
      endcase
    end

  always_ff @(negedge gclk or negedge rst_s_n)
    if (!rst_s_n) begin
      cc_n <= 1'b0;
    end else begin
      cc_n <= cc_p;
    end

  assign cmp_clk = cc_p & cc_n;

endmodule
