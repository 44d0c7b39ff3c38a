// cssar control logic

module cs_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sample,
  input  logic       coef,
  input  logic       cmp,
  output logic       sel_pos,
  output logic       sel_neg,
  output logic [7:0] trk,
  output logic [7:0] grp_off,
  output logic [9:0] dacp,
  output logic [9:0] dacn,
  output logic       top_rst,
  output logic       top_short,
  output logic       cmp_clk,
  output logic       rail_clk,
  output logic       rail_rst,
  output logic [9:0] code,
  output logic       valid,
  output logic       busy,
  output logic [2:0] slot,
  output logic       overrun
);

  // Bit order of dacp and dacn: C5 C4 C3 C2 C1 C0 l3 l2 l1 l0.
  // The start state has the MSB set. During acquisition P holds C2, C0 and l1
  // at VREF and N holds C1 and l3..l0 at ground, which cancels the groups'
  // own offset and adds half a code step, while both bridge nodes stay above
  // ground for every code.
  localparam logic [9:0] START_P = 10'b1000000000;
  localparam logic [9:0] ACQ_P   = 10'b1001010010;
  localparam logic [9:0] ACQ_N   = 10'b0111010000;

  localparam int STARTUP_CYCLES = 32;

  // sequencer phases
  typedef enum logic [1:0] {IDLE, ARMED, TRACK, CONVERT} phase_t;

  phase_t      phase;
  logic [7:0]  startup_count;
  logic        ready;
  logic        polarity;
  logic [3:0]  step;
  logic [9:0]  sar;
  logic [3:0]  bit_index;
  logic        converting;
  logic        cmp_enable;
  logic        converted;
  logic        select;
  logic        short_on;

  wire accept = sample && !busy;

  // start-up wait for the hold rails
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      startup_count <= '0;
      ready         <= 1'b0;
    end else if (!ready) begin
      startup_count <= startup_count + 8'd1;
      ready         <= (startup_count == 8'(STARTUP_CYCLES - 1));
    end
  end

  // hold-rail clock, a quarter of clk, switching on rising edges only
  // Its edges then never meet the comparator decisions on the falling edges.
  logic [1:0] rail_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rail_count <= '0;
    else        rail_count <= rail_count + 2'd1;
  end

  assign rail_clk = rail_count[1];

  // Hold vneg at ground until the first clock edge after reset, because the
  // unclocked rails would float up with leakage and open the held switches.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rail_rst <= 1'b1;
    else        rail_rst <= 1'b0;
  end

  // strobes, slots and conversion steps
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      polarity   <= 1'b0;
      slot       <= '0;
      trk        <= '0;
      grp_off    <= '0;
      step       <= '0;
      sar        <= START_P;
      bit_index  <= '0;
      converting <= 1'b0;
      cmp_enable <= 1'b0;
      top_rst    <= 1'b1;
      code       <= '0;
      valid      <= 1'b0;
      overrun    <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (sample && busy)
        overrun <= 1'b1;

      case (phase)
        IDLE: begin
          if (accept) begin
            phase         <= ARMED;
            polarity      <= coef;
            grp_off[slot] <= 1'b1;
          end
        end

        ARMED: begin
          phase     <= TRACK;
          trk[slot] <= 1'b1;
        end

        TRACK: begin
          trk[slot] <= 1'b0;
          slot      <= slot + 3'd1;
          if (slot == 3'd7) begin
            phase <= CONVERT;
            step  <= 4'd1;
          end else begin
            phase <= IDLE;
          end
        end

        CONVERT: begin
          step <= step + 4'd1;
          case (step)
            // release the top plates; the short opens half a cycle later
            4'd1: begin
              top_rst <= 1'b0;
            end

            // redistribute: every node to the start state
            4'd2: begin
              grp_off    <= '0;
              sar        <= START_P;
              bit_index  <= 4'd9;
              converting <= 1'b1;
              cmp_enable <= 1'b1;
            end

            // copy the result and return to acquisition
            4'd12: begin
              code       <= {sar[9:1], !cmp};
              valid      <= 1'b1;
              top_rst    <= 1'b1;
              converting <= 1'b0;
              cmp_enable <= 1'b0;
              phase      <= IDLE;
              step       <= '0;
            end

            // one bit a cycle; cmp is high when topp is above topn
            default: begin
              sar[bit_index] <= !cmp;
              if (bit_index != 0)
                sar[bit_index - 1] <= 1'b1;
              bit_index <= bit_index - 4'd1;
            end
          endcase
        end

        default: phase <= IDLE;
      endcase
    end
  end

  // The selector closes half a cycle before tracking and opens half a cycle
  // after the hold edge, so the group switch is always the one that samples.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      select <= 1'b0;
    else
      select <= (phase == ARMED) || (phase == TRACK);
  end

  // The short opens on the falling edge after the reset switches, and the
  // nodes return to acquisition on the falling edge after the reset closes.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      short_on  <= 1'b1;
      converted <= 1'b0;
    end else begin
      short_on  <= top_rst;
      converted <= converting;
    end
  end

  assign sel_pos   = select && polarity;
  assign sel_neg   = select && !polarity;
  assign top_short = short_on;
  assign dacp      = (converting || converted) ? sar : ACQ_P;
  assign dacn      = (converting || converted) ? ~sar : ACQ_N;

  // Gating on the low phase is glitch-free because cmp_enable changes
  // only just after a rising edge.
  assign cmp_clk = cmp_enable && !clk;

  assign busy = !ready || (phase != IDLE);

endmodule
