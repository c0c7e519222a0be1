// bg_cal: SAR calibration of the bandgap OTA's offset trim, in the VDDD domain at 1 MHz.
// After rst_n and ok it waits N_WAIT clocks, raises cal and searches the 6-bit code MSB first
// in steps of 3 clocks (preset, integrate, compare), drops cal one clock after the last trim
// update and raises done and flag N_SETTLE clocks later, then gates its own clock. Released
// with keep = 1 while the VDDA side holds a valid code, it raises done (flag = endc) as soon
// as ok is seen, without a search and with cal low. The code register here then stays at
// 100000, because the trim latches on VDDA hold the real code.

module bg_cal #(
  parameter int N_WAIT   = 16,  // >= 1
  parameter int N_SETTLE = 16   // >= 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       ok,
  input  logic       keep,
  input  logic       valid,
  input  logic       endc,
  output logic [5:0] trim,
  output logic       cal,
  output logic       pre,
  output logic       cmp_clk,
  output logic       done,
  output logic       flag
);

  localparam int NMAX = (N_WAIT > N_SETTLE) ? N_WAIT : N_SETTLE;
  localparam int CW   = (NMAX > 2) ? $clog2(NMAX) : 1;

  typedef enum logic [2:0] {
    S_IDLE,    // waiting for ok
    S_WAIT,
    S_CAL,     // cal high, 2 clocks before the first step
    S_STEP,
    S_LAST,    // code final, cal still high
    S_SETTLE,
    S_DONE     // clock gated
  } state_t;

  // Clock gate
  // The latch is transparent while clk is low, so gclk never glitches. rst_n clears done and
  // the clock comes back at the next low phase. A clock stopped mid-search leaves cal high
  // until the clock returns or rst_n is pulsed, with no watchdog here.
  logic en_l;
  logic gclk;

  always_latch
    if (!clk) en_l = ~done;

  assign gclk = clk & en_l;

  // Reset release
  logic [1:0] rst_q;
  logic       rst_s_n;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};

  assign rst_s_n = rst_q[1];

  // Synchronisers
  // keep, valid and endc are caught on the same edges as ok, so the wake decision sees all
  // four from one sample.
  logic [1:0] ok_q, keep_q, valid_q, endc_q;

  always_ff @(posedge gclk or negedge rst_s_n)
    if (!rst_s_n) begin
      ok_q    <= 2'b00;
      keep_q  <= 2'b00;
      valid_q <= 2'b00;
      endc_q  <= 2'b00;
    end else begin
      ok_q    <= {ok_q[0], ok};
      keep_q  <= {keep_q[0], keep};
      valid_q <= {valid_q[0], valid};
      endc_q  <= {endc_q[0], endc};
    end

  // SAR state
  // pre is high in a step's first clock, mid in its second, cc_p in its third. cmp_clk is
  // the AND of cc_p and its falling-edge copy cc_n, which never change together, so it is
  // glitch-free and rises half a clock into the third.
  state_t        st;
  logic [CW-1:0] cnt;
  logic [5:0]    m;       // one-hot trial bit
  logic          mid, cc_p;
  logic          cc_n;
  logic          wake, settled;

  assign wake    = st == S_IDLE && ok_q[1] && keep_q[1] && valid_q[1];
  assign settled = st == S_SETTLE && ok_q[1] && cnt == CW'(N_SETTLE - 1);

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
    end else if (st != S_IDLE && st != S_DONE && !ok_q[1]) begin
      // ok lost before done: back to mid-code, loop closed, wait for ok again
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
          if (wake) begin
            st   <= S_DONE;    // the VDDA latches keep their code
            done <= 1'b1;
          end else if (ok_q[1]) begin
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
            trim  <= trim | m;
            pre   <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        S_STEP:
          if (pre) begin
            pre <= 1'b0;
            mid <= 1'b1;
          end else if (mid) begin
            mid  <= 1'b0;
            cc_p <= 1'b1;
          end else begin
            // decide: a bit is cleared when cmp = 1 (code too high). cmp needs no
            // synchroniser, since it was launched by cmp_clk half a clock ago.
            cc_p <= 1'b0;
            if (m[0]) begin
              trim <= cmp ? (trim & ~m) : trim;
              st   <= S_LAST;
            end else begin
              trim  <= (cmp ? (trim & ~m) : trim) | (m >> 1);
              m     <= m >> 1;
              pre   <= 1'b1;
            end
          end
        S_LAST: begin
          // cal falls a clock after the last trim update, so the two never race to the VDDA latches
          st  <= S_SETTLE;
          cnt <= '0;
          cal <= 1'b0;
        end
        S_SETTLE:
          if (settled) begin
            st   <= S_DONE;
            done <= 1'b1;
          end else begin
            cnt <= cnt + 1'b1;
          end
        default: ;
      endcase
    end

  // flag
  // Cleared on a clock edge in reset, not at once, so that it is steady while done falls:
  // the VDDA side's end-code latch closes as done falls and would catch a falling flag.
  always_ff @(posedge gclk)
    if (!rst_s_n)     flag <= 1'b0;
    else if (wake)    flag <= endc_q[1];
    else if (settled) flag <= (trim == 6'b000000) || (trim == 6'b111111);

  always_ff @(negedge gclk or negedge rst_s_n)
    if (!rst_s_n) cc_n <= 1'b0;
    else          cc_n <= cc_p;

  assign cmp_clk = cc_p & cc_n;

endmodule
