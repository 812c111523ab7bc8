`timescale 1us / 1ps

module lowkeep_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ret,
    input  logic       mode,
    input  logic [4:0] start,
    input  logic [2:0] margin,
    input  logic [3:0] dwell,
    input  logic [7:0] flip,
    output logic [4:0] code,
    output logic       crst,
    output logic       sclk,
    output logic       sleep,
    output logic       ready,
    output logic       active,
    output logic       suspect,
    output logic       floor
);

  localparam logic [4:0] TOP_CODE = 5'd31;
  localparam logic [3:0] MAJORITY = 4'd5;
  localparam logic [1:0] STEP_LIMIT = 2'd3;

  typedef enum logic [2:0] {
    WAKE,
    AWAKE,
    REFRESH,
    RELEASE,
    DWELLING,
    MONITOR
  } phase_t;

  phase_t phase;
  logic [1:0] ret_sync;
  logic [14:0] ticks;
  logic strobe;
  logic holding;
  logic seen_below;
  logic settling;
  logic [3:0] reference;
  logic [1:0] steps;
  logic sleep_q;
  logic ready_q;
  logic floor_q;

  logic [3:0] count;
  logic [15:0] dwell_span;
  logic [14:0] dwell_last;
  logic [5:0] backed_off;
  logic [4:0] one_up;

  always_comb begin
    count = 4'd0;
    for (int i = 0; i < 8; i++) count = count + {3'd0, flip[i]};
  end

  assign dwell_span = 16'd1 << dwell;
  assign dwell_last = dwell_span[14:0] - 15'd1;
  assign backed_off = {1'b0, code} + {3'd0, margin};
  assign one_up = (code == TOP_CODE) ? TOP_CODE : code + 5'd1;

  // ret falling must turn the header on at once, not at the next tick
  assign sleep = sleep_q & ret;
  assign ready = ready_q & ret;
  assign floor = floor_q & ready;

  // latches evaluate in the low half of a strobe tick, so flip has settled by the next rising edge
  assign sclk = strobe & ~clk;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ret_sync <= 2'b00;
    else ret_sync <= {ret_sync[0], ret};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= WAKE;
      ticks      <= '0;
      code       <= TOP_CODE;
      crst       <= 1'b0;
      strobe     <= 1'b0;
      sleep_q    <= 1'b0;
      ready_q    <= 1'b0;
      floor_q    <= 1'b0;
      active     <= 1'b0;
      suspect    <= 1'b0;
      holding    <= 1'b0;
      seen_below <= 1'b0;
      settling   <= 1'b0;
      reference  <= '0;
      steps      <= '0;
    end else if (!ret_sync[1] && phase != WAKE && phase != AWAKE) begin
      // the header is already on; ACTIVE rises here, on the third rising CLK edge after RET falls
      phase   <= AWAKE;
      active  <= 1'b1;
      crst    <= 1'b0;
      strobe  <= 1'b0;
      sleep_q <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      crst <= 1'b0;
      case (phase)
        WAKE: begin
          ticks <= ticks + 15'd1;
          if (ticks == 15'd1) begin
            phase  <= AWAKE;
            active <= 1'b1;
          end
        end

        AWAKE: begin
          if (ret_sync[1]) begin
            // entry at the programmed code in either mode
            phase      <= REFRESH;
            active     <= 1'b0;
            suspect    <= 1'b0;
            floor_q    <= 1'b0;
            crst       <= 1'b1;
            code       <= start;
            holding    <= mode;
            seen_below <= 1'b0;
            settling   <= 1'b0;
          end
        end

        REFRESH: begin
          // crst falls one tick before the rail does, so the canaries are released at full supply
          phase <= RELEASE;
        end

        RELEASE: begin
          // canaries were rewritten and released with the header on; now lower the rail
          phase   <= DWELLING;
          ticks   <= '0;
          sleep_q <= 1'b1;
          strobe  <= (dwell_last == 15'd0);
        end

        DWELLING: begin
          if (!strobe) begin
            ticks  <= ticks + 15'd1;
            strobe <= (ticks + 15'd1 == dwell_last);
          end else begin
            ticks  <= '0;
            strobe <= (dwell_last == 15'd0);
            if (settling || holding) begin
              if (count >= MAJORITY) begin
                // a first count in hold mode, so the rail may have sat below the trip
                suspect <= suspect | holding;
                restart();
              end else begin
                phase     <= MONITOR;
                ready_q   <= 1'b1;
                reference <= count;
                steps     <= '0;
                strobe    <= 1'b1;
              end
            end else if (count < MAJORITY && code != 5'd0) begin
              seen_below <= 1'b1;
              code       <= code - 5'd1;
            end else if (count < MAJORITY) begin
              // floor settle: the lowest tap lies above the trip, so back off as after a trip
              code     <= backed_off[5] ? TOP_CODE : backed_off[4:0];
              floor_q  <= 1'b1;
              settling <= 1'b1;
              refresh();
            end else if (seen_below) begin
              // trip accepted: back off, then rewrite the canaries before the reference count
              code     <= backed_off[5] ? TOP_CODE : backed_off[4:0];
              settling <= 1'b1;
              refresh();
            end else begin
              // the rail started below the trip, so the cells may have lost data
              suspect <= 1'b1;
              restart();
            end
          end
        end

        MONITOR: begin
          if (count == 4'd8 || (count > reference && steps == STEP_LIMIT - 2'd1)) begin
            suspect <= suspect | (count == 4'd8);
            ready_q <= 1'b0;
            restart();
          end else if (count > reference) begin
            code      <= one_up;
            reference <= count;
            steps     <= steps + 2'd1;
          end
        end

        default: phase <= WAKE;
      endcase
    end
  end

  task automatic refresh();
    phase   <= REFRESH;
    crst    <= 1'b1;
    strobe  <= 1'b0;
    sleep_q <= 1'b0;
  endtask

  task automatic restart();
    code       <= TOP_CODE;
    floor_q    <= 1'b0;
    holding    <= 1'b0;
    seen_below <= 1'b0;
    settling   <= 1'b0;
    refresh();
  endtask

endmodule
